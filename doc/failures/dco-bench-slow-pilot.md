# dco bench: no figure for a ring that is slow at band 0

**Seen.** With the fixed capacitor of ring node n1 entered as 0.6p in place of 60f, the dco
bench at ss (development run on commit 39b61ea, schematic) printed `tab BAND CODE nan` for all
133 points, then stopped on "TSTOP is invalid" in the en-settling run, and printed no figure.
signoff read the three dco rows as not measured, where a slow ring should have failed
`dco_f_max`.

**Cause.** The pilot point (band 0, code 0) starts from a 0.25 ns period guess and reads four
rising edges of n1 within 4.3 guesses (1.075 ns) after 1.3 ns plus one guess. Below 2.8 GHz,
and up to 3.7 GHz as the ring's phase falls, the fourth edge comes after the end of the run, so
the pilot reads nothing and keeps its guess. The design's band 0 starts at 4.23 GHz at ss (code
0, development run on commit 39b61ea with the band bit 5 fault, which leaves band 0 alone).
Every later point then uses the same window and fails the same way, and the en-settling run
takes its period from a band 32 entry that is still -1.

**Fix.** None in the bench yet. A DCO that is slow at band 0 gives no figure, and signoff reads
that as an unmeasured row rather than a failed one. The circuit fault for the dco bench was
moved to the band bit 5 capacitors, which leave band 0 alone
(`tests/faults/dco_ring_band_cap.patch`).
