
## 9 Plots

The plots below were drawn by the project's plot scripts from the runs named in their
captions. The tuning curves and the phase noise come from the model bench in the clean-clone CI
run of 911bf45, whose model rows read as in the run of section 5.

![DCO tuning curves](img/dco_tuning.png)

*DCO tuning curves at tt.* The model's f(band, code) for every third band, with the transistor
points it was fitted to, from the model bench in the clean-clone CI run of 911bf45 (model fitted
to schematic simulations). The range from 2.5 to 4.0 GHz is shaded.

![Lock transient of run (a)](img/loop_a_lock.png)

*Lock transient at tt.* Run (a) of the loop bench in the clean-clone CI run of d494879
(schematic front end with a behavioural DCO and divider). The panels give the decoded phase
error with the ±8 LSB lock window, the phase of `div` against `ref` at the PFD, the fine code
and the DCO period in each reference cycle. The reading at cycle 6 is the misread near zero
listed as `tdc_zero_select` in section 5.4.

![Phase noise by source](img/phase_noise.png)

*Phase noise at 4.0 GHz by source, tt, estimate.* From the model bench in the clean-clone CI
run of 911bf45 (model, with the DCO's noise from `.noise` and the ring's impulse sensitivity
function on the schematic). The total integrates to 1.39 ps rms from 10 kHz to 125 MHz.

The routed layout of the logic is in section 8.
