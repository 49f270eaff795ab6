# div: fmax was the top of the sweep

**Seen.** The div bench swept 4.0, 7.0 and 10.0 GHz and printed `fmax_ghz = 10` at tt, ss and ff.
Every swept frequency divided right, so the figure was the end of the list, not a limit, and the
model's `div_headroom` would have divided that bound by the DCO's top frequency.

**Cause.** The sweep was a fixed short list, chosen for CPU time, and the report printed the highest
passing point whether or not a higher one had failed.

**Fix.** The bench now doubles the input from 4.0 GHz until a division fails at n = 10 or n = 16,
then bisects between the last pass and the first failure to 0.25 GHz. With no failure up to
40 GHz, or once ckv itself stops being a full-swing clock (the bench's input driver, not the
divider), no `fmax_ghz` is printed and the log says why. div bench, schematic: fmax 15.0 / 10.25 /
21.75 GHz at tt / ss / ff, each bounded by n = 10 failing 0.25 GHz higher (3 or 4 div edges where
2 are due, restart count 2 or 3).
