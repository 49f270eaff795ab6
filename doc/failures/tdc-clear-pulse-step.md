# tdc: "Timestep too small" on the new clear generator's squaring edge

**Seen.** Scratch deck of `pll_front` at tt (schematic, 20 ps maximum step, `chgtol=1e-17`, four
conversions from a saved state). With the first version of the rebuilt `tdc_clr_gen`, whose slow
stages were squared up by 1-fin inverters of plain length, the run stopped at 6.717 ns with
"Timestep too small", about 160 ps after ref fell and before clr rose, about when the first slow
node reaches the threshold of its squaring inverter (estimated from the stage delays, the node was
not saved). The same deck stopped at the same instant when run without stop and resume. The saved
waveforms show steps of about 20 ps just before it. The old clear generator of kit hold buffers had
stopped the same way at its third clear in the baseline deck.

**Cause.** Not isolated. The slow ramp lets the step grow to the 20 ps ceiling, and the squaring
inverter then switches within a few picoseconds, so one long step lands across a fast edge. This is
the failure described in the note "Simulation step: chgtol, and the remaining NaN at long steps".

**Fix.** The squaring inverters are 2x length, so their edge is softer and the step is cut as it
starts. With this change the tt and ss decks (four conversions each) ran to the end, and every clear
of the ff deck passed (that deck stopped in its fourth conversion, 0.5 ns after the ref edge, while
the Vernier was converting). The deck that failed was not rerun with the change, so the fix is not
proven, and a bench that meets the error again must retry at a shorter maximum step.
