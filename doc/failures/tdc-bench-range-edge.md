# tdc bench: the range conversion read as a missing edge at ss

**Seen.** In the clean-clone CI run (schematic, lean front end), the post script stopped at ss and
at tt and ss with doubled wires on "conversion 8: a start, stop or residue edge is missing". Every
edge of conversion 8 was in the log. stop - start at the TDC read 1,060.1 ps at ss, 1,019.8 ps at
tt with doubled wires and 1,571.6 ps at ss with doubled wires, and res_b - res_a read 16 to 26 ps.

**Cause.** The post script took any interval over 1,000 ps as a missing edge. The range conversion
is placed at count 34 with half a step of residue, so its interval is about 34.5 coarse steps,
which passes 1,000 ps wherever tau_c is over 29 ps. The coarse line's stop was not the cause. The
line runs until the replica line, started by stop, has run its length, so a count of 34 still
drives tap 39, its residue tap. A missing edge reads either the deck's preset (1 s apart) or a
crossing of another conversion, about 4 ns off.

**Fix.** The bound is now half the reference period (2,000 ps). Every real interval ends before
ref falls, where the codes are read. The range conversion is judged on the reading at 1.95 ns,
just before the TDC register samples on ref falling, because its fine code can settle after the
1.5 ns reading. The new figure range_settled says whether the 1.5 ns reading already agreed.

The CI logs give the figures below when read again by the new post script.

| corner | range_ps | range_settled | count and code at 1.5 ns | at 1.95 ns |
|---|---|---|---|---|
| tt | 689.7 | 1 | 34, 8 | 34, 8 |
| ss | 1,007.5 | 0 | 34, 0 | 34, 8 |
| tt, wire 2 | 971.8 | 0 | 34, 6 | 34, 9 |
| ss, wire 2 | not read | 0 | 25, 0 | 34, 0 |
| ff, wire 2 | 664.5 | 1 | 34, 9 | 34, 9 |

Runs of the deck with its 5 ps ceiling (`signoff sim`, schematic) read the same at ss (1,007.5 ps,
not settled at 1.5 ns) and at tt with doubled wires (971.8 ps, not settled), and 504.3 ps at ff.

**Open.** With doubled wires at ss (tau_c = 45.5 ps), the top count's stop comes about 1.65 ns
after ref and its fine code is still 0 when ref falls, so count 34 is not read in the reference
cycle. The range there is set by the cycle and not by the line. The 1.5 ns settling budget of the
`tdc` block is also missed at the top count at ss and at tt with doubled wires. These are
properties of the circuit (tau_c above its 28 ps budget at ss) and are not changed by the bench.
