# loop: TDC normalisation fails at tt and ss with every wire load doubled

**Seen.** The `loop` bench at tt with `--at wire=2` (schematic netlists of 39b61ea) stopped before
runs (a) and (b): the logic's calibration of the fitted model ended in FAIL at cycle 177, band 8,
after band search and the 16 slots of TDC_NORM, and the bench printed no `loop` figure. The same
circuits calibrate and lock at wire = 1 at every corner (clean-clone CI run of 06ac0fa).

**Cause.** TDC_NORM measures R as the difference between a tap j+m reading and a `tap_prev` reading
of the same DCO period. The `tap_prev` reading carries one coarse step more of residue, so it needs
a code of up to 2·R + 3 and the Vernier needs 2·R + 3 + 1 stages. The taps carry 1 fF of wire
between the coarse line and the residue select, so doubling it slows the coarse step much more than
the Vernier's LSB, and R grows from 8.29 / 8.98 / 7.89 to 10.83 / 11.89 / 9.85 (tt / ss / ff, `tdc`
bench). At tt and ss, 2·R + 4 (25.7 and 27.8) is then more than the Vernier's 24 stages. In the
failed run the fit read t_res 2.81 ps and R 11.44. By that fitted transfer (a calculation from the
run's trace, not a transistor run) the first slot (code 64, a DCO period of 252.5 ps) leaves a
residue of 9.9 LSB after 7 counts, so the `tap_prev` reading reaches the top stage. The model bench
at ss locked at N = 16 and failed the same way at the relock to N = 10, where four of the eight
slots' `tap_prev` readings reach the top stage. `normalise.sv` takes a reading at or above 24 as bad
and fails the calibration. At this R every period whose residue exceeds 0.84 of a coarse step
saturates the second reading. The eight slots span 6.2 LSB of period, so by the fitted transfer
about 70% of the DCO's frequencies at the chosen band would fail the calibration (an estimate, not a
run).

**Fix.** The front end of 4319ded, changed for the boundary's DNL, has coarse cells with a 5x-length
first inverter, whose own load makes the 1 fF of tap wire a smaller part of the step. With doubled
wires its R is 9.35 and 9.90 at tt and ss (`tdc` bench, development runs of 19ecccf, schematic), 1.3
and 0.2 stages within the Vernier, and the model bench at tt and ss calibrates and meets every row.
The `tdc` bench at ff was not run on it. If R grows further, a Vernier of 30 stages keeps 2·R + 4
within the stages up to R = 13 (the model bench's fit on the circuits of 39b61ea read 12.29 at ss),
but it changes q_f's width through the TDC, the decode, the model and the benches, and its mismatch
and DNL must be run again. A tap load that is less sensitive to its wire (a buffer between each tap
and its 1 fF) would hold R, but it moves the coarse step at wire = 1, on which the range at ff (at
least 480 ps) depends.
