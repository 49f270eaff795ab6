# outbuf bench: no duty figure at the crossings

**Seen.** At every crossing of the corners the `outbuf` bench printed no `duty_pct`, because its
clock was outside 3.9..4.1 GHz: 3.28 GHz at ss, -40 C, 0.665 V and 6.48 GHz at ff, 125 C,
0.665 V (`make crossings`, development runs, schematic). The buffer itself gated cleanly in both
runs (no edge while oe was low, no runt, shortest pulse 47.8% and 48.7% of a ckv period).

**Cause.** The bench set the DCO's band and fine code from a table of the three normal corners,
told apart by the supply alone. Every crossing at 0.665 V took the ss codes, whatever its process
and temperature, and the passive crossings took their own corner's codes with capacitors 15% off.

**Fix.** The table is now only the first guess. When the clock lands outside 3.9..4.1 GHz the
deck takes a new band and code from the reading, with the ring's fixed capacitance at about 25
band steps and a fine span of about 8%, and runs again, at most three more times. The first
guesses were taken again from the `dco` bench's tuning tables after the DAC's Rref change
(`dco-top-band-slow-cold.md`), at the band whose fine span has 4.0 GHz nearest its middle. At the
normal corners they land in the window at once: 4.005 / 4.003 / 4.003 GHz, duty 50.85 / 50.85 /
50.61% at tt / ss / ff in 21 / 18 / 22 CPU-s (development runs, schematic).
