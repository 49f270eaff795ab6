# tdc: mismatch at the lock point's coarse boundary

**Seen.** The `tdc_mc` bench's coarse-boundary deck (schematic, tt, development run of branch
mcboundary, 12 fixed seeds, delvtrand sigma 20 mV/sqrt(fins)) reads the code that holds the
count 0|1 boundary, where the loop locks, with a DNL between -1.36 LSB (seed 5, a code missing)
and +1.04 LSB (seed 3), 0.73 LSB sigma over the seeds. Without mismatch it is 0.012 LSB.
The Vernier's own worst DNL in the same run is 0.252 LSB, so the row's DNL is 1.36 LSB against
0.5.

| seed | next tap adds to res_a (ps) | tap_prev adds to res_b (ps) | DNL (LSB) |
|---|---|---|---|
| none | 20.33 | 20.30 | 0.012 |
| 2 | 17.38 | 19.08 | -0.706 |
| 3 | 20.32 | 17.84 | 1.039 |
| 5 | 20.51 | 23.80 | -1.359 |
| 7 | 17.58 | 19.78 | -0.916 |

**Cause.** Decode weights the count by the R that tap_prev measures through stop's replica cell
(sdly[5] to sdly[6]) and the dummy mux's second switch, while the residue across the boundary
drops by start's cell between tap[5] and tap[6] and the difference of the two mux switches. The
four paths carry independent mismatch. With the draws of one group of devices at a time (the
other devices without mismatch, same seeds), the mux switches (`tdc_sel_sw`, two 1-fin devices in
series discharging the mux node) give 0.74 LSB rms, the coarse cells 0.32 LSB rms and the output
stages, which both readings share, 0.03 LSB.

**Fix.** Not made. The worst of 12 seeds is about twice the rms, so 0.5 LSB needs an rms near
0.25 LSB, which the coarse cells alone (1-fin first inverter) already exceed. Both the switches
and the cells need smaller threshold offsets, or R has to be measured over the same cells and
switches that the lock point's boundary uses.
