# Control logic: R too coarse and too noisy from eight calibration pairs

**Seen.** In the logic bench's seeded period-noise case (`tdc_noise`, 32 runs at 0.2 ps rms and
32 at 0.4 ps rms on every calibration reading, the DCO's speed drawn from 0.985..1.015), seed
2008 at 0.4 ps locked with K = 0.1783, 8.06 % over 0.165, against the 8 % of its check. Its
R_CF read 8.750 against an R of 9. Over the 64 runs R_CF was up to 2.78 % off at 0.2 ps and
4.17 % at 0.4 ps (0.92 % and 1.74 % rms), against R's 1 % share of the K budget.

**Cause.** TDC_NORM took R as the mean difference of eight pairs of readings. The mean could
only take steps of 1/8 LSB, which is 1.4 % at R = 9, so any error at all was outside 1 %.
Without noise both readings of a pair share their rounding, and the difference is exact at a
whole R. Period noise moves one reading of about one pair in fourteen (at 0.2 ps) across a fine
code edge, each time by one LSB either way. That scatter falls only as the square root of the
number of pairs. The noiseless calibration leaves K 2 % to 6.5 % high already (case
`gain_spread`), so an R_CF 2.8 % low was enough to cross 8 %.

**Fix.** R and r are now taken from 16 clean pairs at codes 32 + 64 k, so R's step is 1/16 LSB
(0.7 % at R = 9) and its scatter falls by about the square root of two, at 32 more cycles.
Reading the second tap of each pair twice was rejected, because it averages only one of the two
readings and so does worse for the same cycles. Meeting 1 % in the worst of 32 runs at 0.2 ps
would need about 100 pairs (400 cycles), which the 2 us lock time does not allow. The straddle
replacement now steps 8 N + 4 codes, so that no replacement lands on another pair's code at any
N of 10..16. The sums are one bit wider, and the R bounds 4..16 become 64..256 on the sum of 16
differences.

In the logic bench the worst R_CF error became 1.39 % at 0.2 ps and 3.47 % at 0.4 ps (0.77 %
and 1.32 % rms), and the worst K error 7.09 % and 7.28 %. Every one of the 64 runs calibrated
and locked, the longest in 312 cycles. R's 1 % is met in rms at 0.2 ps but not in every run (7
of 32 runs beyond it), and K passes its 8 % by 0.7 % at the worst run, because most of the
margin goes to the noiseless K bias. tests/rtl/tb_tdc_norm.sv checks the pair codes, the
replacement codes at N = 10, 13 and 16 from the lower and upper halves, and the cycle count.
