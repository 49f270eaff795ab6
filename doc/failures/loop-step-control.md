# Simulation step: chgtol, and the remaining NaN at long steps

**Seen.** Block benches met "Timestep too small" (a NaN in a device) whenever the maximum step was
3 ps or more, so they ran at a fixed 1..2 ps step; a 3.8 ns conversion of the PFD, mux and TDC took
3,829 time points and 550 s of CPU.

**Cause.** ngspice's charge tolerance `chgtol` defaults to 1e-14 C, orders of magnitude above the
charge a 7 nm FinFET node swings (about 1e-17 C), so the truncation-error estimate never limits the
step and the step is set by the maximum step alone. A long step across a fast edge then sends the
OSDI model to NaN.

**Fix.** The loop bench's front-end runs set `.option chgtol=1e-17` with a 20 ps ceiling. In
development decks (schematic, tt, from a saved state), 3e-17, 1e-16 and 1e-15 all stopped on the
first conversion's edges or on the clear, with trap and with gear, and reltol 2e-3 stopped too;
1e-17 ran. It still stops now and then (one of 37 front-end runs at tt in the clean-clone CI run,
none at ss, most conversions at ff), so a front-end run that
stops is made again at chgtol 3e-18, then at a fixed 1 ps step, and the bench counts such
retries. The ring's runs (DCO points, the saved ring, the divider's restart, run (b)) take
chgtol 1e-17 with a 2 ps ceiling: 3 ps and 5 ps stopped on a kit buffer that drives a fine bit,
and 2 ps read the DCO within 0.014% of a 1e-18, 5 ps run (5.40265 against 5.40188 GHz, band 0).
