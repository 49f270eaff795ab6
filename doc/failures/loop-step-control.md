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

## The conversion's step at ff, near zero and further out

A conversion at ff was run from the front end's saved state of one set of block measurements
(development runs, schematic, the model bench's deck of the sweep, the machine at a load of 6 to 8)
at the present setting and at others, against a fine-step run at a 1 ps ceiling and chgtol 1e-18.
The differences below are against that run. The lags are the Vernier's stage lags (f - s).

| dt | setting | accepted | rejected | CPU-s | codes | residue | worst lag |
|---|---|---|---|---|---|---|---|
| +5 ps | 20 ps, chgtol 1e-17 | 775 | 273 | 44 | same | -0.008 ps | 0.07 ps |
| +5 ps | the same, trtol 10 | 657 | 221 | 31 | same | +0.011 ps | 0.14 ps |
| 0 | 20 ps, chgtol 1e-17 | 760 | 278 | 52 | fine 6 for 9 | -5.4 ps | 5.5 ps |
| 0 | the same, trtol 10 | 639 | 221 | 39 | fine 5 for 9 | -7.6 ps | 7.7 ps |
| 0 | the same, itl4 40 | 760 | 278 | 51 | fine 6 for 9 | -5.4 ps | 5.5 ps |
| 0 | 20 ps, chgtol 3e-18 | 999 | 380 | 77 | fine 7 for 9 | -3.2 ps | 3.3 ps |
| 0 | 5 ps, chgtol 1e-17 | 876 | 275 | 50 | fine 5 for 9 | -7.5 ps | 7.6 ps |
| 0 | 1 ps, chgtol 1e-18 (reference) | 2,068 | 443 | 89 | fine 9 | | |

At dt = +5 ps the present setting holds the codes and keeps the lags within 0.1 ps. At dt = 0 the
interval at the TDC (18.5 ps) lies just above one coarse step (15.3 ps), so the tap latch of count
1 meets the sampling edge and resolves late, as in the note "tdc: the select of the count below
still conducted on its tap near the lock point". res_a then leaves 5.5 ps later than in the
fine-step run, and the reading moves with every change of the step, in no order. This is the model
bench's zero reading at ff. No change was made: trtol 10 cuts a quarter of the points but moves
the lags by 0.14 ps at +5 ps and the zero reading further, itl4 changes nothing (no Newton
failure is among the rejected points), and chgtol 3e-18 costs half as much again.

The accepted points of the +5 ps conversion at the present setting fall as follows (ref leaves its
source at 0.3 ns, start rises at 0.41 ns and res_b at 0.55 ns).

| stretch | accepted points |
|---|---|
| first 0.1 ns, the devices' internal nodes settling from the saved state | 82 |
| quiet, 0.1 to 0.33 ns | 36 |
| ref through the buffers and the pfd to start | 59 |
| start to res_b (coarse line, select, mux) | 163 |
| Vernier, 150 ps from res_b | 400 |
| quiet to the reading at 1.29 ns | 34 |

The Vernier's conversion, at a mean step of 0.37 ps, holds half of the points, so the conversion's
budget still rests on that block.
