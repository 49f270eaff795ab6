# Control logic: band jump of one step when only one slope was read

**Seen.** In the logic bench with the DCO 8 % slow from the end of the band search (case
`dco_minus_8`), DCO_NORM at band 9 read a slope only at code 768 (cycles 183 to 202). The
band moved by exactly one, to band 8, the confirm was still out of range and the sequencer
ended in FAIL at cycle 230. Band 6 or 7 was needed.

**Cause.** With one slope, normalise returned a jump of one band in its direction and no D0.
With two slopes, D0 outside 10..90 % was turned into bands at 512 codes a band, while the DCO
has about 300 to 360 codes a band near 4 GHz.

**Fix.** A lone slope now gets its partner from a nominal g of 80 ppm a code, using
s1 - s2 = 512 N g r with the measured r, so D0 is extrapolated as with two slopes. Bands are
counted as round(|D0 - 512| / (22 N)), at least one. The figure of 22 codes a band per unit
of N is the DCO table's band step of about 7.1 ps of period divided by 80 ppm of a 4 ns
reference period (352 codes at N = 16), and it holds within 5 % over the table. A D0
from a lone slope always moves the band, because g was not measured there. The sequencer
stops a jump at band 0 or 63 and fails only when the band cannot move or the confirm is
still out of range. tests/rtl/tb_dco_norm.sv checks jumps of three bands from a lone slope
on either side and from two slopes, and no jump at D0 = 600. The previous logic gave one or
two bands there. The logic bench then locked `dco_minus_8` at band 6, code 335.
