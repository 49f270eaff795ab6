# Control logic: override registers acted on a running loop

**Seen.** In the logic bench (case `override_start`), the loop was locked from the override
registers (cal_skip = 1, K = 0.12) after a soft reset taken during the first band search, so no
calibration had run since reset. Clearing cal_skip in LOCKED switched the running loop on the
next edge (cycle 119) to the normalisation's reset values: beta and alpha 0, R 8.0 against the
plant's 9, and r 110.0. Lock held only because zero gains freeze the code.

**Cause.** The sequencer chose between the override registers and the normalisation's results
with the live cal_skip bit, and it read the override values live as well.

**Fix.** The sequencer copies cal_skip, D0, R, r, beta and alpha into its own registers on the
edge at which START sets band and code (the band override was already taken there), and the loop
uses only these copies. A write therefore takes effect at the next pass through START (reset,
soft reset, N write, enable or loss of lock). The override registers still read back what was
written, while R_TDC, R_CF, ALPHA, BETA, D0 and G_DCO read the values in use. gear_off is not
held, because it only selects the acquisition gear in the first 32 cycles of ACQUIRE. Case
`override_start` clears cal_skip in LOCKED and checks that R, r, beta and alpha stay unchanged
with lock held for 64 cycles, then soft-resets and checks that the calibration runs and the loop
locks with K within 8% of 0.165. The previous logic misses the unchanged-gains check.
