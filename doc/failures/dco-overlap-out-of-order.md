# dco bench: a band out of order read as a wide overlap

**Seen.** With the band bit 5 capacitors entered as 13.6f in place of 136f, bands 32 to 63 ran
much faster than designed: at ff (development run of the dco bench, schematic) band 31 spanned
3.15 to 3.43 GHz and band 32 5.99 to 6.51 GHz, with no frequency in common. The bench still
printed `overlap_min_pct = 59.734`, as good as the right design's 59.83.

**Cause.** The overlap of bands b and b+1 was f(b+1, 1023) - f(b, 0), which is the range both
bands cover only while band b+1 lies below band b. A band above the one before it made that
difference large and positive.

**Fix.** `benches/dco_post.py` takes the length of the range that both bands cover, the lower
of the two tops less the higher of the two bottoms, so a band out of order gives a gap. In the
dco runs of signoff's faults check on commit 91ac4cf (schematic, the DAC's Rref before 5.7 kOhm)
the design reads 54.62 / 49.19 / 59.83% at tt / ss / ff, as before, and the design with that
fault -544 / -621 / -492%. With Rref at 5.7 kOhm the fault reads -648% at ss (development run).
`tests/test_dco_post.py` has bands above, partly above and inside the band before them, and a
band bit whose capacitor is nearly gone.
