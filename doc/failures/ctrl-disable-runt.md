# Control logic: a disable in LOCKED stopped the DCO with the clock gate open

**Seen.** In the logic bench (case `disable_in_lock`), CTRL.enable = 0 was taken on the edge of
cycle 330 in LOCKED. en fell on that edge while oe was still high, and oe fell one cycle later
(cycle 331). The clock gate in outbuf retimes oe on ckv, so with the ring stopped first it never
saw oe fall. The last ckv pulse was cut with the gate open, which is a runt pulse at clk_out, and
the gate was left in whatever state the stop found it. In reset en was high as well.

**Cause.** en was the CTRL.enable bit itself (reset value 1), while oe is a sequencer register
that falls on the edge after the write.

**Fix.** en is now a sequencer register, low in reset. A disable sends the sequencer to START
with oe low, as a soft reset does, and en falls when START's count reaches GATE_WAIT. That is
three reference cycles (12 ns) after oe fell, on the same edge at which START makes its own
changes of N, band and code. The sequencer then waits in START. When enable returns, en rises
and START's count begins again, so the relock runs the band search and both normalisations as a
cold start does. A soft reset leaves en high, an enable written low and high again within the
wait never stops the ring, and a soft reset while disabled keeps it stopped. Cases
`disable_in_lock` and `disable_toggle` check every fall of en against at least GATE_WAIT cycles
of oe low, and both fail on the previous logic. Because the ring is now stopped in reset, the
plant starts from phase 0 on en's first edge, so case `restart_phase` sets its swept phase after
that edge.
