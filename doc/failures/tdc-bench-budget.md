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

The ten conversions of that bench are listed in the table below. The bench now keeps six of
them (see "Six conversions" below).

| conversion | dt at the pfd's inputs | use |
|---|---|---|
| 0 to 4 | 0, -10, -5, 5, 10 ps | gain_zero_ratio, flat_max_lsb, fine_step_ps, offset_code |
| 5, 6 | either side of the boundary one count above dt = 0 | R1 pair: residue near 0.05 and 0.95 of a step |
| 7 | as the pair's lower count, tap_prev high | ratio_r, lsb_ps, prev_code_max |
| 8 | count 34, residue near half a step | range_ps, coarse_step_ps (taps 4 to 30, all before stop) |
| 9 | div first by 1.5 coarse steps at the flops | lead_ok (lead low) |

The figures were defined as follows. lsb_ps is the replica cell that tap_prev adds, in ps at the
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

The stage steps agree within 0.4%, well inside the 4% that gain_zero_ratio is judged to. The
ceiling is now 5 ps (doc/failures/tdc-coarse-stopped-line-sag.md). Against the 20 ps runs of the
clean-clone CI run it moved fine_step_ps by under 0.2%, gain_zero_ratio by under 0.001 and
flat_max_lsb by under 0.01 LSB (tt, ss, and tt with doubled wires), for about 12% more time points.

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

**Since then.** The stop at ff came from the stopped coarse line (doc/failures/tdc-coarse-stopped-line-sag.md)
and is avoided by the 5 ps ceiling. The post script's missing-edge bound took the range
conversion at ss for a missing edge (doc/failures/tdc-bench-range-edge.md).

**Where the points go.** A scratch run of the deck at tt (20 ps ceiling, the clean-clone CI
netlists) wrote every node of conversion 1 (dt = -10 ps). Its 2,120 accepted points are split as
in the table below. Over the whole scratch run, 27% of all points were rejected.

| after the ref edge (ns) | activity | accepted points | mean step (ps) |
|---|---|---|---|
| 0 to 0.3 | input buffers, pfd, coarse line and selector until res_a | 301 | 1.0 |
| 0.3 to 0.7 | Vernier conversion | 772 | 0.52 |
| 0.7 to 1.95 | quiet | 63 | 19.8 |
| 1.95 to 2.2 | ref and div fall through the input buffers and the pfd | 110 | 2.3 |
| 2.2 to 2.6 | clear, the Vernier's lines reset | 791 | 0.51 |
| 2.6 to 4.0 | quiet | 83 | 16.9 |

The Vernier's conversion and reset take 1,563 of the 2,120 points. Every conversion serves a
figure (table above), and the rest of a cycle is already at the ceiling, so no cut of the bench
alone comes near 6 CPU-minutes. That needs the front end's own conversion near its budget of
15 CPU-s, about 250 points, which is a change of the circuit (chiefly the Vernier's conversion
and clear), not of the bench.

**Runs with the 5 ps ceiling.** The runs below are `signoff sim signoff/pll.toml tdc --corner C
--at wire=W` (schematic, the front end of the clean-clone CI run), beside the 20 ps runs of that
CI run. CPU seconds depend on the load of the shared machine, so the time points are the better
measure of cost.

| corner | CPU-s, 20 ps | points, 20 ps | CPU-s, 5 ps | points, 5 ps (accepted) | fine_step_ps | range_ps |
|---|---|---|---|---|---|---|
| tt | 2,085 | 30,596 | 1,921 | 34,437 (26,079) | 2.36 | 690 |
| ss | 1,769 | 25,836 | 1,720 | 29,098 (22,580) | 3.19 | 1,007 |
| ff | stopped at 12.86 ns | 12,861 | 2,161 | 37,243 (28,174) | 1.79 | 504 |
| tt, wire 2 | 2,000 | 29,662 | 1,928 | 33,185 (25,313) | 2.53 | 972 |
| ss, wire 2 | 1,711 | 24,909 | 1,502 | 27,533 (21,416) | 3.54 | not read |
| ff, wire 2 | 2,190 | 33,183 | 2,118 | 37,297 (27,987) | 1.88 | 664 |

The deck now prints the accepted points of each conversion (tdcpoints). With the 5 ps ceiling a
conversion takes 2,540 to 2,630 accepted points at tt, 2,220 to 2,330 at ss and 2,720 to 2,820
at ff, and the range conversion 15 to 20% more. A scratch run at ff with a 10 ps ceiling also ran
past the fall of conversion 3 (13,409 points to 13.6 ns against 14,398 at 5 ps), but it was not
run through all ten conversions or at the other corners.

**Six conversions.** The bench runs six times in CI (tt, ss and ff, and again at each corner with
wire = 2 for the stretch row), so it now keeps only the conversions its rows and margins read.
The five near-zero conversions (dt = 0, -10, -5, 5 and 10 ps) are made in the model bench alone,
which prints gain_zero_ratio (the slope of its sweep against the normalised LSB) and
flat_max_lsb (the widest code between neighbouring conversions of its sweep, in that LSB). The
deck's conversions are listed in the table below.

| conversion | dt at the pfd's inputs | use |
|---|---|---|
| 0 | 0 | fine_step_ps, offset_code, pfd_delay_ps, placement of the others |
| 1, 2 | either side of the boundary one count above dt = 0 | R1 pair |
| 3 | as the pair's lower count, tap_prev high | ratio_r, lsb_ps, prev_code_max |
| 4 | count 34, residue near half a step | range_ps, range_settled, coarse_step_ps |
| 5 | div first by 1.5 coarse steps at the flops | lead_ok (lead low) |

fine_step_ps is now the Vernier's LSB from conversion 0 alone, the mean delay difference of the
23 stages between arbiter 0 and the last arbiter, as `tdc_mc` takes its LSB. On the log of the
ten-conversion deck at tt it reads 2.358 ps against 2.359 ps as 1/slope through zero. The
tap_prev-low residue behind R now comes from the pair's member with the tap_prev conversion's
count, moved by the difference of stop - start at the TDC. With doubled wires the member at
tap_prev's dt reads its count one short and its residue one step long (r1_res_high_frac 1.07),
and R is still decided.

The runs below are `signoff sim signoff/pll.toml tdc --corner C` (schematic, the front end of
commit 7f9eda7), made on a machine loaded to about 13 on 8 cores, beside a run of the
ten-conversion deck at tt under the same load (byte-identical deck and netlists). CPU seconds
there were about twice those of the clean-clone CI run, so the accepted points are the measure
of cost.

| corner | deck | CPU-s | points (accepted) | iterations |
|---|---|---|---|---|
| tt | ten conversions, same load | 4,166 | 34,437 (26,079) | 100,811 |
| tt | six conversions | 2,986 | 20,987 (15,827) | 61,839 |
| tt, wire 2 | six conversions | 2,403 | 20,312 (15,373) | 59,346 |
| ff | six conversions | 3,008 | 22,918 (17,225) | 67,508 |
| ff, wire 2 | six conversions | 2,501 | 22,859 (17,106) | 67,210 |

Against the 5 ps runs above the accepted points fall by 39% at tt (26,079 to 15,827), tt with
doubled wires (25,313 to 15,373), ff (28,174 to 17,225) and ff with doubled wires (27,987 to
17,106). A conversion still takes 2,580 to 2,610 accepted points at tt and 2,720 to 2,820 at ff,
the range conversion 3,080 and 3,330.
The figures at tt moved by placement alone: conversion 2 lies 0.007 ps earlier than old
conversion 6, and prev_code_max reads 19 for 20 (residue 39.43 ps for 39.50).
