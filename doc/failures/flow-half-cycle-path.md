# Flow: the half-cycle path misses setup by about 2 ns at the slow corner

**Seen.** The TDC register (`loop_core`, ref falling) feeds decode and the PI filter, whose
result is registered in the integrator and the fine code on ref rising, 2 ns later. At the slow
corner with the 5% derate that path needs about 4.0 ns in the best synthesis found, so its
setup slack is about -2 ns before placement and stays there through the flow. Every failing
endpoint is a bit of `u_core.u_filt.integ` or `code`. Every other path of the logic meets setup.
Scratch syntheses (flow's synthesis step, then OpenSTA on its netlist with the slow Liberty and
ideal clocks, no wires) gave the worst slack below.

| synthesis settings (`SYNTH_OPERATIONS_ARGS`, adders) | cells | worst setup slack at slow (ns) |
|---|---|---|
| `-noabc`, full adders mapped to FAx1 ahead of abc | 14,832 | -2.779 |
| `-noabc`, Kogge-Stone map, FAx1 | 15,706 | -2.573 |
| `-noabc -booth`, Kogge-Stone map, FAx1 | 17,195 | -3.223 |
| `-noabc -arith_tree`, Kogge-Stone map, FAx1 | 15,733 | -3.019 |
| `-noabc -booth -arith_tree`, Kogge-Stone map, FAx1 | 17,467 | -3.257 |
| `-noabc`, Kogge-Stone map, adders left to abc at a 1 ns target | 17,491 | -2.066 |

The last row is the one taken in `flow/config.mk`.

**Cause.** The path runs through two population counts (40 and 24 bits), the 6 × 13 bit product
j·R, the sign and the offset (two 20-bit adders), the 20 × 24 bit product e·β, its rounding, the
38-bit sum with the integrator, the rounding to a code and the comparisons with the rails, all
combinational between the two edges. In the first row of the table the worst path passes 111 cells,
36 of them full and half adders in ripple chains, with 4.75 ns of delay.

**Not mended.** The logic is unchanged, and `flow_setup_slack` stays open. The path must lose
about half of its delay or be given more of the reference cycle, which is a change to the loop
logic's timing and not to the flow.
