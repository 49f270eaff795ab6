# tdc: a select taken from a latch's storage node left two selects high at ss

**Seen.** Scratch deck of `pll_front` in loop conditions at ss (schematic, 20 ps maximum step,
`chgtol=1e-17`), a conversion in which tap[0] rose 9.3 ps after stop, at the latches' sampling
instant. The first lean selector formed hot[k] = NOR(qn[k-1], q[k]) from the storage node of latch
k-1 to save one inverter for each bit. From 60 to 150 ps after stop both hot[0] and hot[1] were
above 0.6 V, and hot[0] fell below 0.35 V only at 170 ps, 7 ps after tap[5] (its stack's tap) had
risen. The mux node dipped by 15 mV and res_a still left with tap[6] (count 1), so the reading was
right, by a margin of a few picoseconds.

**Cause.** hot[0] read the latch's output q[0] and hot[1] read its storage node. While the storage
node hovered between the thresholds of the output inverter and of the NOR, one gate read the tap as
counted and the other as not counted. The NOR's gates also loaded the storage node, which slowed its
regeneration.

**Fix.** Both selects of a boundary are formed from the output q again, hot[k] = NOR(qb[k-1], q[k])
with a 1-fin inverter per bit (qb), as in the first cut. The storage node drives only the latch's
own output inverter and feedback. This costs 70 transistors against the storage-node version. The
same ss conversion is checked again in the note "tdc: the front end's conversion cost, before and
after the lean TDC" (section 3).
