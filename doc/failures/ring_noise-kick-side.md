# Ring ISF: a kick from ground overstates the pull-up's noise

**Seen.** The first ISF bench took every kick's charge from ground into n1. Its ISF had a DC of
0.65 against an rms of 1.0, and the ring's own devices read L(1 MHz) = -87.9 dBc/Hz at tt,
6.6 dB above the figure of the bench as it now is.

**Cause.** The ring runs from the DAC's current, and vr (0.4 pF) holds charge from cycle to
cycle. Charge that reaches n1 while the pull-up conducts flows back into vr and speeds every later
edge. Charge put into vr alone reads an ISF of 1.05 to 1.44, 1.30 on average (24 kicks, tt),
which matches 2 pi q_max times the DCO's gain to the DAC current (1.30). The pull-up's noise
current moves charge from vr into n1, so it sees the difference of the two ISFs (about 0.2 while
the pull-up conducts), not the kick from ground. Superposition holds: 24 kicks from vr into n1
read the difference of the other two runs, interpolated to their phases, within 0.16. These three
runs started their kicks at 2.6 ns, before the fix in ring_noise-start-drift.md.

**Fix.** Half the kicks take their charge from vss and half from vr, and each device's noise is
weighted by the ISF of its own side; the rest of the node's noise (gate and switch) takes the ISF
from vss.
