# outbuf bench: filter pilot stopped at the slow-cold crossing

**Seen.** After the band unit went from 4.25 to 5.5 fF, the `outbuf` bench at ss, -40 C,
0.665 V stopped in its first filter pilot on "timestep too small" at 0.17 ns (node
`xdco.xdac.vref`), and the second pilot at 0.17 ns on `xdco.xdac.nb`, so no figure was printed
(`make crossings`, development run, schematic). The same deck with the 4.25 fF unit ran.

**Cause.** The pilots start with every node at 0 V and the supplies on at t = 0, and they run
at the deck's default band and code (12 and 530, the tt start of the earlier band grid). That
start is stiff, and whether it converges depends on the ring's node capacitance, which the
band's switches put on it. At tt, ss and ff the runs converged.

**Fix.** The default band and code go to 9 and 339, the bench's first guess at tt on the new
grid, which the pilots now run at. The slow-cold run then converged and met its rows. A 20 ps
ceiling on the first pilot also converged at slow-cold, but cost 21 CPU-s more at tt (50 against
29 CPU-s), so it was not taken. A second pilot after a failed one does not serve either, because
signoff counts the run as failed once ngspice has printed the error.
