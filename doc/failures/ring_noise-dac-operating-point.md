# Ring noise: the DAC finds no operating point at ff

**Seen.** At ff (0.735 V, -40 C) the model bench stopped in its ring-noise deck with "Transient
op failed, timestep too small". That deck held the DAC and the frozen ring together, with
`.option gminsteps=0`. Every one of its 44 operating points (the DAC's noise, three DAC codes and
40 ring instants) failed plain Newton and source stepping with NaN on every node, then failed the
transient operating point. The deck alone took about 590 CPU-s. At tt and ss source stepping
found every point.

**Cause.** The DAC, not the ring. With the DAC taken out, plain Newton finds all 40 ring instants
at tt, ss and ff in 6 iterations each, and dynamic gmin stepping on the ring alone is clean (tt
and ff). The DAC alone gives NaN within the first Newton iteration from 0 V at ff, because the
kit's BSIM-CMG by OSDI has no voltage limiting (see "div bench: runs stopped with 'timestep too
small' at steps of 3 ps and more"). Its bit cells alone, with their bias held, converge in sets
of up to three and fail in sets of five. `rshunt` (1e9 to 1e12 ohm), `gshunt` (1e-12 and
1e-10 S) and a larger `itl1` changed nothing. Dynamic gmin stepping finds the point but passes
through "singular matrix" on a bit switch's inner node, which the bench reads as a failure.
Because both circuits shared one matrix, each of the 40 ring instants solved the DAC again.

**Fix.** The ring and the DAC get decks of their own. The ring's deck holds only the ring. The
DAC deck holds one DAC at the locked code and one at each end code (0 and 1023), every output
held at the ring's mean vr through its own sense source, so one operating point gives the noise
and all three currents. A 3 ns power-up transient of the same circuit from 0 V gives a
`.nodeset` for every DAC node, and the operating point then converges in a few Newton
iterations. The power-up must run past 2.1 ns, when the inner nodes of the switched-off cells
reach vdd at ff. A seed from a 1 ns power-up, 0.4 V off on those nodes, failed as before.

The table below lists the estimate before and after the change. Each row is one run of the
bench's ring_noise on the schematic netlist (cells.spice of the model bench's runs at that
corner), with f_guess 4 GHz. CPU is in seconds for all ngspice runs of the estimate, and L(1 MHz)
is in dBc/Hz.

| Corner | Band | Code | CPU before | CPU after | L total before | L total after | L ring after | L DAC after |
|--------|-----:|-----:|-----------:|----------:|---------------:|--------------:|-------------:|------------:|
| tt     |    9 |  390 |       46.4 |      39.5 |        -77.172 |       -77.173 |      -94.507 |     -77.254 |
| ss     |    3 |  564 |       45.5 |      37.9 |        -77.695 |       -77.695 |      -93.229 |     -77.819 |
| ff     |   20 |  296 |      632.9 |      40.4 |         failed |       -77.740 |      -96.911 |     -77.792 |

The ring's figure is unchanged at tt and ss, and the DAC's moves by less than 0.001 dB. The ISF
transient takes 35 to 38 CPU-s of every run after the change, the ring's `.noise` 0.8 s and the
DAC's two decks 1.6 s. The same deck's CPU varies by about 10% from run to run on this machine.
