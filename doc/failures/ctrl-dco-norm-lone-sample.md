# DCO_NORM: a lone phase sample at code 256 at N = 10, ff

## Seen
In a sign-off run of 0130bb5 the logic's calibration of the model at ff relocked from N = 16 to
N = 10 into FAIL, in the loop and model benches alike. The search ended on band 56 and TDC_NORM
passed. At code 256 the phase drifted by about 47 LSB a cycle (r = 219 LSB), and the first reading
after the divider's restart was already at 161 LSB (coarse count 20), so the second one saturated
(count 26 against J_SAT = 25). The slope at code 256 had one sample, DCO_NORM had only the slope at
768, which was negative, and it failed. At N = 16 the first reading came at count 4 and five samples
were read. The pass before this run's changes of the fitted delays was luck of the restart phase.

## Cause
A saturated reading moved the divider's edge by one period only when no sample had been taken.
After a lone sample it ended the slope. A shift and its three waiting cycles would not have helped:
four cycles of drift (188 LSB) nearly cancel one period (219 LSB).

## Fix
A saturation right after a lone sample starts that code's measurement again, once: the divider is
restarted, the division that its second waiting cycle loads is one period shorter (or longer, for a
negative reading), and the readings start two cycles later than after a plain restart, when the
shift has reached the TDC. At ff the samples at code 256 then run from -185 to +1 LSB, five of them.
The model parameters of that run are a test input (`tests/cases/calibration/ff_n10_fast_drift.json`,
`tests/test_model_bench.py`), and `tb_dco_norm` has a start at +-150 LSB.
