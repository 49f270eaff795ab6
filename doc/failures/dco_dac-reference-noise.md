# DCO phase noise set by the DAC's reference branch

**Seen.** The ring-noise estimate at 4.0 GHz (schematic; tt band 9 code 390, ss band 3 code 564)
reads L(1 MHz) = -77.2 dBc/Hz at tt and -77.7 dBc/Hz at ss for the DCO, against the ring's budget
of -84 dBc/Hz. The ring's own devices give -94.5 and -93.2 dBc/Hz. The rest is the DAC's noise
current into vr, 5.5e-11 A/sqrt(Hz) white at tt with a flicker corner of 34 kHz, which the ring
turns into frequency noise at 3.5e12 Hz/A (the fine step of 322.4 kHz over the DAC's mean LSB
current of 92.1 nA). With a first-order 10 MHz stand-in for the loop the DCO term integrates to
2.98 ps at tt and 2.80 ps at ss, where the budget gives it 2.0 ps. The kit's model cards set no
noise parameter, so these figures rest on BSIM-CMG's default noise.

**Cause.** The ring runs from the DAC's current, so every ampere of noise into vr moves the
frequency as a code step does. The DAC's output is a 15-fold copy of its reference branch (Nbase
1920 fins against Nref 128) and vbp carries no filter, so the noise of the diode-connected Nref
and of Rref reaches vr multiplied by 225 in power. At 1 MHz Nref gives 77% of the DAC's noise
power, Rref 13% and Nbase 6% (a `.noise` of the DAC alone at its tt operating point). The fine
legs take their bias from vbp through Nleg, so they carry the same noise.

**Fix.** Not applied yet, and listed in signoff/pending (dco_noise). A low-pass filter between Nref's gate
and the mirror gates (vbp to Nbase and Nleg), with its pole far below the loop bandwidth, removes
the reference's noise where the loop passes DCO noise; a lower mirror ratio at more reference
current is the other way. Either must be checked against the DAC's settling after a code step.
The jitter estimate is rerun with `benches/model/ring_noise.py` after the change.
