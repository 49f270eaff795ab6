# Control logic: TDC_NORM failed when a pair straddled a coarse boundary

**Seen.** In the logic bench, a plant whose calibration period crosses a coarse boundary
between the two readings of one pair (case `tdc_straddle`, the typical DCO scaled so that the
pair's period sits 0.1 ps short of a boundary, and every period 0.2 ps longer from that pair's
second reading on) ended in FAIL after TDC_NORM. With period noise on every calibration reading
and the DCO's speed spread over 0.985..1.015, 3 of 32 seeded runs at 0.2 ps rms and 7 of 32 at
0.4 ps rms had a straddling pair, and each of them would have failed (case `tdc_noise`).

**Cause.** normalise set `bad` when the coarse count j changed between a pair's two readings.
The pairs are spread over about a coarse step on purpose, so one of them often sits within a
few tenths of a picosecond of a boundary. A retake at the same code would sit at the same
boundary and straddle again with odds near one half.

**Fix.** A straddling pair is dropped, and only clean pairs are summed. Its replacement is
taken 8 N + 4 codes further on (up from the lower half of the pairs, down from the upper half),
which moves the period by about 2.7 ps, an eighth of a coarse step at 80 ppm a code. The 4
extra codes keep every replacement off the other pairs' codes at N = 16. Up to four pairs are
replaced, and a fifth straddling pair ends in FAIL. With the 16 pairs that TDC_NORM now reads
(see the note "R too coarse and too noisy from eight calibration pairs") it takes at most 20
pairs in 80 cycles. tests/rtl/tb_tdc_norm.sv forces one to five straddles from either half at
N = 10, 13 and 16 and checks the replacement codes, the cycle count and the FAIL at the fifth.
The logic bench then locked `tdc_straddle` in 288 cycles, with 72 cycles in TDC_NORM, and
calibrated all 64 runs of `tdc_noise`. With the first four pairs straddling
(`tdc_four_straddles`) TDC_NORM took 84 cycles and the loop locked in 301 cycles (1.204 us),
and with five (`tdc_five_straddles`) TDC_NORM ended in FAIL.
