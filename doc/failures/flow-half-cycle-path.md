# Flow: the half-cycle path misses setup by about 2 ns at the slow corner

**Seen.** The TDC register (`loop_core`, ref falling) feeds decode, whose error e goes through
the PI filter into the integrator and the fine code and into the sequencer's own registers, all
on ref rising 2 ns later. At the slow corner with the 5% derate the filter's path needs about
4 ns in the best synthesis found, so its setup slack is about -2 ns before placement and stays
there through the flow. Every setup miss of the routed layout at slow is on such a path or on
the APB's combinational error response, as the table below gives (development run of 38ee1e0,
read with the SDC of the next commits, extracted parasitics). The fast corner meets setup.

| endpoints (registers or ports) | failing bits | worst setup slack at slow (ns) |
|---|---|---|
| `u_core.u_filt.integ` | 32 | -2.082 |
| `u_core.u_filt.code` | 10 | -1.981 |
| `u_seq.u_band.fast`, `u_seq.t` | 9 | -0.663 |
| `u_seq.own_shorten`, `u_seq.u_norm.lengthen`, `shorten`, `dir_short` | 4 | -0.585 |
| `u_seq.u_band.e_first` | 13 | -0.515 |
| `u_seq.u_lock.in_count`, `out_count` | 8 | -0.506 |
| `u_seq.u_norm.e_1`, `e_2`, `e_4`, `e_a` | 52 | -0.370 |
| `pslverr` (from `pwdata`), `prdata` (ports) | 4 | -0.090 |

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

**Not mended.** The logic is unchanged, and `flow_setup_slack` stays open. The filter's path
must lose about half of its delay, and decode about 0.7 ns, or they must be given more of the
reference cycle, which is a change to the loop logic's timing and not to the flow. The APB
response misses against the SDC's own assumption of 1600 ps outside on each side.
