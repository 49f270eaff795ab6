# outbuf: clk_out left high when the ring stops with oe

**Seen.** With `en` falling together with `oe`, the `outbuf` bench's DCO stopped 396 ps after
`en` at tt and 194 ps after it at ff, and clk_out rose once more and stayed high to the end of the
run, 9 ns later (`stop_rest_high = 1`). No runt was read (narrowest pulse 0.496 and 0.505 of a
period), and no rising edge came later than two ckv periods after `oe` fell. At ss the ring took
601 ps to stop, the gate closed first and clk_out rested low (development runs of a copy of the
deck with `en` moved to `oe`'s fall, schematic).

**Cause.** The clock gate retimes `oe` on ckv, so it can close only while ckv still runs. At tt
`oe` fell 2 ps after a ckv fall, too late for the retiming flop, so the gate passed one more
pulse from the next ckv fall. The ring stopped on that fall with ckv low, the gate's latch stayed
shut holding the open state, and the gated clock stayed high. A chip's clock root then sees a
last pulse of unbounded width, and the gate is left as the stop found it.

**Fix.** `en` falls only after `oe` has been low for the gate's wait, two reference cycles (8 ns),
as the control logic's sequencer gives it. The `outbuf` bench now stops the ring that way and
reads clk_out over the stop. The gate then closes about 30 ckv periods before the ring stops, and
clk_out rests low at every corner. The narrowest pulse from `oe`'s fall is 0.4945 / 0.4969 /
0.4953 of a period at tt / ss / ff, and no edge comes after the gate closed (development runs,
schematic). The copy with `en` falling together with `oe` is kept as a unit test at tt.
