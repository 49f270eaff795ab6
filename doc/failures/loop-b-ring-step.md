# Loop run (b): the ring does not run at a 5 ps step

**Seen.** Run (b) was given a 5 ps maximum step (50 steps a DCO cycle) once the fine register's
outputs reached the DAC without kit buffers. At tt (development run, schematic, saved states of
one set of block measurements) the run stopped at 1.128 ns with "Timestep too small ... trouble
with node band0", a band input held by its 1 kOhm tie, during the first conversion. The same
run at chgtol 3e-18 ran on but had not reached its first stop (6.49 ns) after 445 CPU-s. With
`method=gear` at 5 ps and chgtol 1e-17 it reached no stop within 845 CPU-s, where the 2 ps
trap run had reached it after about 770 (both on a machine at a load of 12 to 14 on 8 cores).

**Cause.** The kit's BSIM-CMG by OSDI has no voltage limiting, and a long step across a ring or
divider edge sends a Newton iterate to NaN. The node ngspice names is where the step collapsed,
not a kit cell: the fine register's kit buffers were one such place, and without them the band
inputs and the divider's TSPC cells (doc/failures/div-osdi-step.md) remain.

At 3 ps the same piece ran through its first 6.54 ns at tt with 10% fewer points than at 2 ps
(doc/failures/loop-sim-cost.md), but at ff (development run, schematic, its own block
measurements) it stopped at 1.730 ns on band0 in the same way. At ff the divider's restart
measurement, whose fine inputs still come from kit buffers, stopped at 2 ps too, at 4.792 ns on
the buffer of fine0 (xfb0.n_m0_s), and ran at chgtol 3e-18.

**Fix.** None above 2 ps. Run (b) keeps the ring's 2 ps ceiling without the kit buffers on the
fine inputs, and is made again at 1.5 ps if it stops (the divider's own bench needs 1.5 ps at ff).

**At ff, whole run.** The first run (b) at ff (development run of 39b61ea, schematic, its own block
measurements, the machine at a load of about 19) stopped at 2 ps at 11.60 ns,
after two of its twelve readings, with "trouble with node band0" again, and was made again at
1.5 ps. Run (b) then started at 1.5 ps at ff, with 1 ps as a further retry, instead of paying for
a quarter of a run at every sign-off.

**At ff, again at 2 ps.** The stop was not met again on the present circuits. The calibration at ff
now places the ring in band 25 (band0 high), where band 20 (band0 low) held it in that run. Run (b)
was made from one set of the bench's own block measurements at ff (development runs, schematic,
the machine at a load of 6 to 8), with the retry ladder cut at the run's own ceiling, so that any
stop would have ended the run. The runs are listed below. Two of them drove the band inputs
through the model of a register's driver that the fine inputs have (330 Ohm and 10 fF for the
edge, 1.8 kOhm out) instead of the 1 kOhm ties.

| band, preset | band inputs | ceiling | span | result | accepted | rejected | iterations | CPU-s |
|---|---|---|---|---|---|---|---|---|
| 25, 507 | ties | 2 ps | 0 to 12.4 ns | no stop (ended there by hand) | | | | |
| 24, 270 (band0 to band2 low) | ties | 2 ps | three cycles, 18.5 ns | no stop | 15,699 | 5,168 | 69,886 | 1,079 |
| 25, 507 | driver | 2 ps | three cycles, 18.5 ns | no stop | 15,832 | 5,258 | 70,536 | 973 |
| 25, 507 | driver | 1.5 ps | three cycles, 18.5 ns | no stop | 17,257 | 4,408 | 71,655 | 956 |
| 25, 507 | driver | 2 ps | whole run, 46.5 ns | no stop, every reading within 8 LSB | 39,704 | 13,348 | 177,328 | 2,546 |

The two three-cycle runs at band 25 ran side by side. At 2 ps the run took 8% fewer accepted
points than at 1.5 ps, but 19% more rejected ones, the same Newton iterations within 2% and the
same CPU time within 2%. The mean accepted step was 1.17 ps at the 2 ps ceiling and 1.07 ps at
1.5 ps, so the ceiling is no lever on run (b) at ff. Run (b) keeps its 1.5 ps start at ff, which
costs no more than 2 ps and has not stopped, and the band inputs keep their ties, since neither the
stop nor a gain was seen with them.
