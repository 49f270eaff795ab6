# outbuf bench: the DCO's filter start stopped at ff

**Seen.** Once the DAC's mirror gates carried the 200 pF filter, the `outbuf` bench's DCO had to
start with the filter charged, as the `dco` bench does (supplies on at t = 0, uic, the filter's
voltage from a 300 ns pilot with en low). At ff the pilot stopped on "Timestep too small" at
37 to 52 ps, node xdco.xdac.vref, whether the supplies started on or ramped over 20 ps, with en
from a source or through 1 kOhm, with trap or gear and with KLU (development runs, schematic,
`signoff sim ... outbuf --corner ff`). The same pilot ran in the `dco` bench, and it ran here with
the output buffer taken out of the deck.

**Cause.** Not isolated. The output buffer touches the DCO only at ckv, which sits at 0 V while en
is low, so the buffer's own start from 0 V with its supply on takes the step down to where the
DAC's reference diode fails to converge.

**Fix.** The bench runs with abstol 1e-10 and chgtol 1e-17, the settings of the loop bench's ring
decks. The pilot then runs at ff, and the bench reads 3.97 / 3.95 / 3.98 GHz, a duty of 50.9 /
50.9 / 50.6% and a slew of 18.5 / 32.7 / 10.6 ps at tt / ss / ff, in 42 / 38 / 44 CPU-s
(development runs, schematic).
