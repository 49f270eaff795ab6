# Control logic: an N write did not stop a running calibration

**Seen.** In the logic bench, an N = 12 write taken at cycle 68 while band_search was reading
the TDC sent the sequencer through START and back to BAND at cycle 73, but the search carried
on with N = 16 and ended at band 15 (cycle 129), where N = 12 needs band 20. DCO_NORM then
moved to band 19 and the confirm ended in FAIL at cycle 220 (case `registers`). In case
`d0_90_n10` the override codes and N = 10 were written during the search, and the old search
went on pulsing div_rst after the sequencer had moved on (cycle 45 in ACQUIRE, cycles 70 and
114 in LOCKED). Each restart read a saturated e of 369 LSB, the code railed at 1023 and lock
was lost at cycle 73.

**Cause.** band_search and normalise looked at their start inputs only in IDLE, and nothing
sent them back to IDLE. Their strobes (div_rst, cal, arm_cycle, tap_prev, shorten, lengthen)
reached the pins whatever the sequencer's state.

**Fix.** The sequencer now aborts band_search outside BAND and normalise outside TDC_NORM,
DCO_NORM and ALIGN, and aborts both on the edge that takes an N write, a soft reset or a
disable. An aborted engine returns to IDLE with cal, arm_cycle and tap_prev low, and
band_search takes a start in any step. The engines' outputs are gated by the states that own
them (div_rst from band_search only in BAND, div_rst, shorten and lengthen from normalise only
in DCO_NORM, cal, arm_cycle and tap_prev only in TDC_NORM). tests/rtl/tb_ctrl_restart.sv writes
N = 12 in the middle of a search and expects a whole new search from band 32 (case `search`)
and, with the override codes, only the sequencer's own two divider restarts (case `skip`).
Both fail on the previous logic. The logic bench then passed `registers` and `d0_90_n10`.
