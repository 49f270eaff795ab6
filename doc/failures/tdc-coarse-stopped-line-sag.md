# tdc: at ff the stopped coarse line's taps sag and fall, and the transient stopped

**Seen.** The tdc bench at ff stopped on "Timestep too small" at 12.859 ns, 0.56 ns after the ref
edge of conversion 3 (dt = 5 ps, count 1), with chgtol 1e-17 and with 1e-18 alike. A scratch run
of the same deck, writing every node from 12.55 ns, showed the coarse line's segment of cells 8 to
15 after the line had stopped (run fell at about ref + 0.27 ns). The segment's footer node (seg1)
floated up to 0.32 V, and the first-stage outputs (mid) of cells 8 to 11, whose pull-downs are
on, followed it. Taps 8 to 10, which the edge had passed, and tap 11, which had just reached
0.67 V, sagged to 0.61 V by ref + 0.39 ns and to 0.48 V by ref + 0.54 ns. Cell 12 had been
caught half-way (its mid stayed at 0.33 V), so tap 12 crept up from 0 V to the same level. All
five taps then fell together, and the step at the 20 ps ceiling could not follow that fall.

**Cause.** When the footers turn off, a passed cell's first stage is held low only through the
footer node it shares with the rest of its segment, and that node floats. The cell that was
switching at that moment shares its charge with the node, and every passed cell of the segment
then sits at a mid-rail input. The design note of the line stop expects a passed cell to keep its
state, which does not hold at ff. In the bench run the count (1) and the residue tap (6) lay
outside the sagging segment, so the reading was not hurt. A residue tap inside it, or the mux
stacks and latch inputs on those taps, would see 0.5 V levels for up to 2 ns.

**Fix (bench).** The bench's ceiling is 5 ps instead of 20 ps. Three scratch runs of the same deck at ff ran
from 0 to 13.6 ns without a stop: with the 5 ps ceiling throughout (14,398 time points), and with
the 20 ps ceiling but the step held under 1 ps (by a 200 GHz sine on a private node) from 12.76
to 13.06 ns (13,632) or from 12.45 to 13.3 ns (14,214). The ceiling is the one that needs no
knowledge of where a fall comes. A retry of the run after the stop does not
serve, because any ngspice error voids a sign-off run. With the 5 ps ceiling, `signoff sim
signoff/pll.toml tdc --corner ff --at wire=1.0` (schematic) ran all ten conversions and read
fine_step_ps 1.79, gain_zero_ratio 0.996, flat_max_lsb 1.04 and range_ps 504 in 2,161 CPU-s.

**Fix (circuit, not done).** `tdc_coarse` should keep the passed cells' first stages low once the
line stops, for example by stopping the edge at the input of the next segment and leaving the
footers of the segments it has entered on. This is for the owner of `tdc_coarse` to decide.
