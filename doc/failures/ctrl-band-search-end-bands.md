# Control logic: no calibration where 4.0 GHz lies only in band 0 or 63

**Seen.** At the slow-cold crossing (ss, -40 °C, 0.665 V) band 0 runs at 3.994 GHz at code
512 and tops at 4.148 GHz, and band 1 tops at 3.989 GHz, so 4.0 GHz lies in band 0 alone, near
code 532. In the logic bench a plant with those figures (case `end_band_0`) went from BAND
straight to FAIL and never calibrated. Its mirror, the typical DCO sped up until 4.0 GHz lies
in band 63 alone at code 120 (case `end_band_63`), failed the same way.

**Cause.** band_search flagged `fail` whenever its six decisions all read slow (band 0) or
all read fast (band 63), and the sequencer took that flag to FAIL. The search never runs the
band it ends on, so the flag said nothing about whether that band holds the target. The
sequencer also failed at once when DCO_NORM's jump from an end band would leave 0..63, without
a confirmation.

**Fix.** band_search has no failure of its own and can end on band 0 or 63. DCO_NORM judges
that band like any other. A jump stops at band 0 or 63 and is always confirmed once, so FAIL
comes only when D0 is still outside 10..90 % after the confirmation. The logic bench now locks
`end_band_0` in band 0 (D0 536, 246 cycles) and `end_band_63` in band 63 (D0 117, 254 cycles).
`end_band_0_d0_high` (the slow-cold DCO 3.5 % slower, 4.0 GHz at code 1013 of band 0) measures
band 0 twice and ends in FAIL with D0 1000, and `cal_range_miss` ends in FAIL from DCO_NORM on
band 0.
