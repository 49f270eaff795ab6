# Loop: the zero reading was taken with the edges together at their sources

**Seen.** Run (a) settled with div 7.4 ps early at the pfd's inputs at tt (9.8 ps at ss, 7.3 ps at
ff) in the clean-clone CI run of c3286b6, well inside the 15 ps row but larger than the loop's
own error of about one LSB.

**Cause.** The offset that decode removes was the reading of one conversion with ref and div
leaving their sources together. ref reaches the pfd through a BUFx4 and div through a BUFx2, so
div arrived 5.9 ps before ref (tt) and the loop locked to that reading, not to coincidence at the
pfd's inputs, where the static phase error is judged.

**Fix.** The model's calibration takes the offset from the transfer through zero that it is
fitted to: the five conversions of the sweep, interpolated to dt = 0 at the pfd's inputs
(14.9 LSB at tt against the 12 of the sources' zero). The transistor runs take it from the
logic's calibration of the model, run (a) starts its 9 LSB from that zero, and run (b) places its
reference edge on the divider's at the pfd's inputs. In a development run at tt (schematic) run
(b) read e = -0.03 LSB at cycle 0 and run (a) settled to e of 0 and -1 LSB.
