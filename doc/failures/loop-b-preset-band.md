# Loop run (b): a preset in a band that the block measurements did not hold

**Seen.** In a development run of the loop bench at tt (commit e32e5e9, schematic) run (b) did not
hold lock: after the 10 ps step the phase error ran on to -37.6 ps by cycle 10 while the code
fell from 183 to 160, and `model_error_pct` read 270% against 20. The running ring at the preset
read 4.0072 GHz (`cal_f_preset_ghz`), 1,800 ppm fast, where a run of the commit before read
4.00037 GHz.

**Cause.** The block measurements tuned the DCO in band 12 (codes 256, 512 and 768), but the
control logic's calibration of the fitted model locked in band 11 at code 183. The model's table
for band 11 is an extrapolation through the measured bands (1/f linear in band), and it was
about 23 codes off there. Run (b) therefore started with a frequency error, not in lock, and the
loop's integrator took the whole run to remove it.

**Fix.** The loop bench reads the running ring at the preset, as it did, and where that is two
codes or more off 4.0 GHz it moves run (b)'s preset by the fine gain once and takes the ring state
and the divider's restart again (`cal_b_preset`, with the first reading as
`cal_f_model_preset_ghz`). Run (a), whose DCO is the model's line, keeps the model's preset. Why
the calibration chose band 11 in that run was not found.
