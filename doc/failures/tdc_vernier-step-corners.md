# tdc_vernier: step, stage count and cost over the corners

**What failed.** The first cut stepped 2.56 ps at tt, 3.49 ps at ss and 1.96 ps at ff (mean of the
stage crossing times, scratch bench of the Vernier alone), against about 2.3 ps wanted at tt. Its bias came from three
swapped prefix stages on each line and three dummy arbiters, 60 of its 564 transistors, and its fast
line took 354 ps at tt to empty after clr rose, so this line set the length of every clear. The step
of about 5 ps at ss seen in partial tdc runs does not appear in the Vernier alone. The tdc bench takes
its fine step through zero via the PFD, which compresses near-coincident edges (3.83 ps a code against
a 2.62 ps LSB at tt); that ratio on the 3.49 ps step gives about 5 ps, which was not checked in a tdc run.

**Cause.** The slow stage's 15 launch fins against the fast stage's 24 gave a step 11% long. The fast
stage cleared through 8-fin devices into a 42-fin load, about three launch delays a stage.

**Fix.** The fast stage is 24:12 (launch:clear fins) and the slow stage 14:16. The larger clear
devices empty the lines in 260 ps at tt, and the load they add to the fast line is made up by the
slow stage's 14 launch fins. The prefix stages and dummy arbiters are replaced by one head stage on
the fast line (see the note "tdc_vernier: bias from a weaker launch latch"), and the arbiter lost its
qb dummy inverter. The cell now has 460 transistors.

The scratch bench drove res_a and res_b through kit INVx1 and INVx2 cells with 1 fF of wire, loaded
each q_f with 1 fF and a kit inverter input, and ran eight conversions a corner (residues from -1 ps
to 2.2 coarse steps, a clr pulse between them) on the schematic netlist at a 1 ps maximum step. Its
results are listed below, with R = tau_c / t_res for the coarse step of today (20.3, 30.1 and 14.7 ps).

| Corner | tau_s (ps) | tau_f (ps) | t_res, crossings (ps) | t_res, slope (ps) | Bias (LSB) | R | 2R + 4 | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.41 | 5.07 | 2.34 | 2.33 | 3.12 | 8.71 | 21.4 | 115 |
| ss | 10.12 | 6.89 | 3.23 | 3.22 | 3.26 | 9.35 | 22.7 | 121 |
| ff | 5.64 | 3.87 | 1.77 | 1.77 | 3.25 | 8.32 | 20.6 | 105 |

The first cut cost 130 CPU-s in the same tt run (8,737 time points in both). The slow line now ends
195, 267 and 148 ps after res_a (201, 275 and 153 before) and the lines are empty 260, 350 and 200 ps
after clr rises. With doubled wire the step is 2.52 ps at tt and 3.53 ps at ss (one conversion each).

Against a 0.5 ps step, one conversion at the 1 ps step gives t_res 0.01 ps low at tt and 0.02 ps low
at ff, with single stages off by up to 0.07 ps at tt and 0.12 ps at ff. Moving each line device by
+1 sigma (20 mV/sqrt(fins)) in every stage in turn changes t_res by up to 0.07 ps, so the step of a
stage has a sigma of 0.11 ps (0.05 LSB) at tt.

**Open.** The step spreads as a single-flavour line does (ss/tt 1.38), less than the coarse step
(1.48), so R is largest at ss. A coarse step 10% longer at ss (33.1 ps) gives R = 10.3 and needs
24.6 stages, one more than the 24 here; at tt and ff the 10% is covered (23.2 and 22.3). The coarse
step at ss is already above its 28 ps budget, where R would be 8.7.
