# DCO points read before the ring had settled

**Seen.** In a development run of the loop bench at tt (schematic) the model, calibrated by the
logic to preset code 390 in band 9, and run (b) on transistors parted after the 10 ps reference
step: by cycle 10 the transistors' div - ref was +3.5 ps and the model's -0.1 ps, a model error of
27% against the 20% row. Already in cycle 1, before any code change, the transistors' divider
edge had moved 0.6 ps against the model's.

**Cause.** The divider's restart measurement at the preset read the ring at 3.99944 GHz, 140 ppm
below the 4.0 GHz that the model's DCO line gives at code 390. That line came from DCO points
read over three periods from 1.2 ns after a supply ramp. An 8 ns run of the same point (band 9,
code 256) shows the period growing from 251.91 ps at 1.3 ns to 252.77 ps at 1.8 ns and 252.79 ps
from 2.3 ns on, flat to within 20 ppm up to 8 ns, with vr settled from 1.8 ns: the early window
read about 120 ppm fast, so the line put D0 about 1.7 codes low, and the transistors drifted
0.56 ps a reference cycle from the model.

**Fix.** Every DCO point is read over three periods from 2.2 ns (`benches/blocks.py`,
`dco_point`); a point at 4 GHz costs about 30% more.
