# tdc bench: 45 CPU-minutes a corner against a budget of 6

**Seen.** The first tdc bench ran 20 conversions, each its own transient with a supply ramp and a
fixed 1 ps step, and needed about 45 CPU-minutes a corner (doc/failures/tdc-bench-timestep.md).
It judged the transfer through zero from integer codes at 2 ps steps, which can't resolve a flat
step of 1.2 LSB.

**Fix.** The bench is one transient of ten conversions at the reference rate, 4 ns apart, with the
clear pulse 2.2 to 2.5 ns after each ref edge as in the loop and one supply ramp at the start. The
div edges of the later conversions are placed while the transient is stopped, from what the
earlier conversions read (`alter` of the div source's PWL). The transfer near the operating point
comes from crossing times: stop - start at the TDC, res_b - res_a, and the lag between the
Vernier's two lines at every node from the launch to the last arbiter, which gives every stage's
step and a continuous Vernier position in every conversion. The arithmetic is in
`angletick/tdc_transfer.py`.

The conversions are listed in the table below.

| conversion | dt at the pfd's inputs | use |
|---|---|---|
| 0 to 4 | 0, -10, -5, 5, 10 ps | gain_zero_ratio, flat_max_lsb, fine_step_ps, offset_code |
| 5, 6 | either side of the boundary one count above dt = 0 | R1 pair: residue near 0.05 and 0.95 of a step |
| 7 | as the pair's lower count, tap_prev high | ratio_r, lsb_ps, prev_code_max |
| 8 | count 34, residue near half a step | range_ps, coarse_step_ps (taps 4 to 30, all before stop) |
| 9 | div first by 1.5 coarse steps at the flops | lead_ok (lead low) |

The figures are defined as follows. lsb_ps is the replica cell that tap_prev adds, in ps at the
Vernier's inputs over the codes it adds, so it is the Vernier's step at large residues, the one
the normalisation sees. The tap_prev-low residue it is taken against comes from the nearest
conversion with the same count, moved along the sweep's slope, so that one misread conversion
does not decide R. gain_zero_ratio is the slope of count(q_c)·R plus the Vernier position
against dt over conversions 0 to 4, times lsb_ps. flat_max_lsb is the largest stage step among
the codes the sweep passes, over the local slope of the residue against dt, in lsb_ps.

**Dropped from R1.** The second boundary pair, the 250 ps and 400 ps conversions and tap_prev at a
residue near 0.05 were dropped, because every conversion costs about 250 CPU-s with the present
front end and the budget must first hold the five that decide the gain through zero. One pair is
kept, placed from conversion 0 and corrected from the first member's own reading. Monotonicity
is judged over all nine tap_prev-low conversions. A coarse slip is judged from stop - start less
the count's steps less the residue, which departs by about one step when res_a leaves from the
wrong tap (r1_slip_steps).

**Time step.** chgtol 1e-17 with a 20 ps ceiling through the conversions, 1e-18 through the ramp.
It was checked against a run of the first two conversions at chgtol 1e-18 with a 1 ps ceiling
(scratch deck, same netlists, tt). The comparison is at dt = -10 ps, in the table below.

| quantity | 1 ps, 1e-18 | bench step | difference |
|---|---|---|---|
| stop - start at the TDC (ps) | 24.339 | 24.379 | +0.040 |
| res_b - res_a (ps) | 4.223 | 4.220 | -0.003 |
| Vernier position (codes) | 4.9859 | 4.9882 | +0.0023 |
| stage steps, arbiters 0 to 3 (ps) | 2.542 to 2.551 | 2.541 to 2.552 | under 0.01 |

The stage steps agree within 0.4%, well inside the 4% that gain_zero_ratio is judged to.

**Cost.** Not met. The runs below are `signoff sim signoff/pll.toml tdc --corner tt,ss --at
wire=1.0` (schematic, the front end as of that run), on the shared machine.

| corner | CPU-s | time points | rejected |
|---|---|---|---|
| tt | 2,605 | 35,269 | 9,613 |
| ss | 2,228 | 29,844 | 7,680 |

That is about 3,500 points and 250 CPU-s for each 4 ns cycle at about 75 ms a point, of which the
conversion's edges and the clear pulse take nearly all. With the front end's points at the budget
of one conversion (15 CPU-s at tt, 21 at ss), the ten conversions and the ramp fit the bench's 6
CPU-minutes. Fewer conversions would not: five are the least that decide the gain through zero.

**Found in these runs.** At ss, conversion 5 (dt = 39.1 ps, about 0.09 of a coarse step above
the count 2|3 boundary) read count 2 with a residue of 8.3 ps. At the same dt, conversion 7
(tap_prev high) read count 3, and conversion 6 (4.6 ps later) read count 3 with a residue of
7.7 ps, so conversion 5 lost the last tap and its residue left about 24 ps late. That is a coarse
slip of 0.81 step (r1_slip_steps), the R1 failure. At tt the pair read residues of 0.10 and 0.90
of a step with no slip (0.04).

**Fixed after these runs.** At ss the range conversion's placeholder div edge (600 ps) came
before the stop at which its edge is placed, so that conversion read count 22 and no range. The
placeholder is now 1,500 ps. The tap line is now read at tap 20, and the check that the new
edge lies ahead of the stop allows 5 ps (it fired at tt with the edge 20 ps ahead). Every
crossing is searched from the conversion's ref edge, because at ss the Vernier's last nodes were
still settling from the first clear 0.12 ns before it.

**Open.** At ff the bench stops at 12.859 ns, 0.56 ns into conversion 3 (dt = 5 ps), on
"Timestep too small". It did so in the run `--corner ff --at wire=1.0` with chgtol 1e-17 and in a
scratch run with 1e-18 throughout, at the same instant, so the step setting is not the cause (not
traced further; both runs had the Vernier with its new head stage). A tt run on the next front end
read no tap 14 in conversion 0, because the coarse line now stops once stop has sampled it. The
deck now takes the step it places with from the replica cells (sdly[0] to sdly[6]) and times the
range conversion's stop from tap 0. That reads 15.3 ps at ff in the scratch run, but no run with
these changes has yet reached its figures.
