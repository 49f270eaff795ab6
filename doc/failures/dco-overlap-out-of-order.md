# dco bench: a band out of order read as a wide overlap

**Seen.** With the band bit 5 capacitors entered as 13.6f in place of 136f, bands 32 to 63 ran
much faster than designed. At ff (development run of the dco bench on commit 39b61ea,
schematic) band 31 spanned 3.15 to 3.43 GHz and band 32 5.99 to 6.51 GHz, with no frequency in
common, yet the bench printed `overlap_min_pct = 59.734`, as good as the right design's 59.83.

**Cause.** The overlap of bands b and b+1 was f(b+1, 1023) - f(b, 0), which is the range both
bands cover only while band b+1 lies below band b. A band above the one before it made that
difference large and positive.

**Fix.** `benches/dco_post.py` takes the length of the range that both bands cover, the lower
of the two tops less the higher of the two bottoms, so a band out of order gives a gap. In
development runs of the dco bench on commit 50bd5cc (schematic) the design reads 54.29 / 47.93 /
59.56% at tt / ss / ff and the design with that fault -555 / -648 / -503%. `tests/test_dco_post.py`
has bands above, partly above and inside the band before them, and a band bit whose capacitor is
nearly gone.
