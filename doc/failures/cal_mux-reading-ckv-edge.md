# cal_mux: the calibration readings stop at ff on a behavioural ckv edge

**Seen.** At ff both calibration-mux readings of the block measurements (tap_prev low and high)
stopped at 0.387 ns with "Timestep too small ... trouble with node cal", at chgtol 1e-17 and at
3e-18, and were made again at a fixed 1 ps step. With cal held by an ideal source instead of its
1 kOhm tie, the same deck stopped at the same instant on "r_arm", so the node named was not the
cause.

**Cause.** ckv came from a behavioural source, a tanh of the sine of a phase integrated from
f(code). ngspice places no time point on a B-source's edge, so while ckv was high the step grew
to the 20 ps ceiling, and the step saved just before the stop (16 ps, 0.3707 to 0.3869 ns) carried
the source from 0.735 V to 0.02 V at once. The kit buffer on ckv then took its whole falling edge
in one step, and the OSDI model did not converge at any smaller step after it. At tt and ss the
same long steps happened to converge.

**Fix.** ckv is a PWL clock with the same edges: rising at whole periods of f(code) from t = 0,
a linear edge with the DCO's 15 ps from 10 to 90%, through the 100 Ohm source and kit buffer that
the other inputs have. The breakpoints of a PWL source cut the step at every corner of an edge.
The window in which ckv runs now also closes 2.5 periods after arm, once the stop edge has
passed, because the later edges only cost time points.

The readings before and after are given in the following table (development runs, schematic,
the front end's saved state of one set of block measurements at each corner, ckv at 4.0 GHz, CPU
seconds of each ngspice run, the failed ones included). The continuous code is the Vernier's
position from its lags, and R and r are formed as the block measurements form them.

| corner | version | CPU-s, tap_prev low / high | fine code | position (LSB) | R | r (LSB) |
|---|---|---|---|---|---|---|
| tt | behavioural ckv | 55.6 / 52.9 | 5 / 14 | 6.332 / 14.764 | 8.432 | 107.52 |
| tt | PWL ckv | 54.6 / 60.0 | 6 / 14 | 6.389 / 14.814 | 8.425 | 107.49 |
| ss | behavioural ckv | 46.5 / 47.6 | 10 / 19 | 11.153 / 19.682 | 8.529 | 79.38 |
| ss | PWL ckv | 57.0 / 49.5 | 10 / 19 | 11.213 / 19.743 | 8.531 | 79.46 |
| ff | behavioural ckv, third setting | 99.7 / 125.4 | 11 / 20 | 12.158 / 20.722 | 8.563 | 140.61 |
| ff | PWL ckv | 77.8 / 72.7 | 11 / 20 | 11.913 / 20.374 | 8.461 | 138.82 |
| ff | PWL ckv, 1 ps ceiling, chgtol 1e-18 | 154 / 140 | 11 / 20 | 12.099 / 20.515 | 8.416 | 138.33 |

The coarse count was the same in every run (12, 8 and 15). At tt and ss the readings moved by
0.06 LSB or less and r by 0.1%, within the error of the 20 ps ceiling itself. At ff the new
reading of r is 0.35% from the fine-step run, against 1.6% for the 1 ps step at the default
chgtol that the old ladder ended on, and the two readings cost 150 CPU-s instead of 225. (The
fine-step run at ff ran ckv to the end of the transient, which moved the position by 0.002 LSB
against the closed window.)
