# tdc: a heavier clr left the Vernier's fast line high after power-up at ss

**Seen.** With the coarse cells' clear devices at 5 fins (from 3, to follow a 5-fin output
inverter), the `tdc` bench at ss (development run of branch dnl at e98704a, schematic) stopped in
its post script with "conversion 0: a Vernier line stopped". Its lags ran to stage 16 and then
jumped to about 4,000 ps, so from stage 17 on the fast line rose only in the next conversion.
tt and ff read every conversion. A short deck of the same netlist at ss, run to 1.6 ns, showed
f[17] and f[18] at 0.665 V at 300 ps, before conversion 0, and the bench's power-up clear
reaching 0.499 V at its peak. With 3-fin clear devices the same deck read clr at 0.577 V at its
peak, f[17] at 0.1 mV at 300 ps, and a crossing at f[17] in conversion 0. Each short run cost
43 to 57 s of analysis.

**Cause.** The bench's first clear is a 70 ps pulse, 65 ps after the supply ramp, from a kit
INVx2 behind 200 ohm. It did not reach the supply even with 3-fin clear devices, and the 84 fins
more on clr lowered it further at ss, so the Vernier's fast line kept part of the state that
`uic` started it with. The clears that follow each conversion are 270 ps long and were not
involved.

**Fix.** The clear devices stay at 3 fins in the line cells and the hold cells. A 3-fin clear
device against the 5-fin output P (both in the cell, P at twice the length) still leaves the N
stronger. The bench's power-up pulse was not changed. With 3-fin clear devices the bench
read every conversion at tt, ss and ff (development runs of de39fd7).
