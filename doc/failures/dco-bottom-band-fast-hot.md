# DCO: bottom band above 2.5 GHz at ff, 125 C, 0.735 V

**Seen.** With fast devices at 125 C and 0.735 V, and the ff corner's passives (rscale and cscale
0.85), the `dco` bench read a lowest frequency (band 63, code 0) of 2.6595 GHz against the
2.5 GHz of row `dco_f_min`, and 2.5031 GHz at 0.70 V (commit 28b5954, development runs,
schematic). No band and code gave 2.5 GHz there, so the loop could not lock at N = 10. The
sign-off corners join fast devices with -40 C, and the fast-hot crossing had been run at
0.665 V only (2.342 GHz), so no bench had run that case. The row of the project's own,
`dco_f_min_fast_hot`, now holds it in every sign-off run.

**Cause.** The ring's frequency follows the DAC's current over its node capacitance, and both move
the same way at that crossing. The DAC's reference current, about (vdd - Vsg)/Rref, rises with
the supply, with the -15% resistors and as Vsg falls in the heat. Operating points of `dco_dac`
alone (fine code 0, vr held at 0.45 V, development runs) give a base current of 0.644 mA at ss,
-40 C, 0.665 V and 1.327 mA at ff, 125 C, 0.735 V. The band capacitors are 15% smaller there
too. The 63 band units (4.25 fF) spanned a ratio of about 4.1 between the top and bottom of the
range at slow-cold, which covered the sign-off corners but not that spread.

**Fix.** The band unit goes from 4.25 fF to 5.5 fF on every ring node, with the switches kept at
4 fins a unit. The reference was left as it is, because a smaller or flatter current slows the
top band, and the top at slow-cold (4.148 GHz against 4.0) has little margin. The trials, on
the decks that the bench wrote for the fast-hot and slow-cold cases (development runs,
schematic), are given in the following table.

| Band unit, switch fins a unit | f_min at ff, 125 C, 0.735 V | f_max at ss, -40 C, 0.665 V | Least overlap at slow-cold |
|---|---|---|---|
| 4.25 fF, 4 (before)           | 2.6595 GHz                  | 4.1484 GHz                  | 49.29%                     |
| 4.75 fF, 4                    | 2.4613 GHz                  | not run                     | not run                    |
| 5.0 fF, 4                     | 2.3727 GHz                  | 4.1481 GHz                  | 41.29%                     |
| 5.0 fF, 5                     | 2.3629 GHz                  | 4.1231 GHz                  | 40.54%                     |
| 5.5 fF, 4 (taken)             | 2.2137 GHz                  | 4.1480 GHz                  | 36.07%                     |

Larger switches add off-state drain capacitance, which cost 25 MHz at the top and gained little
at the bottom, so they were not taken. The frequency falls less than the capacitance rises,
since the inverters' own capacitance is part of every band. The band step grows with the unit,
so the top step at slow-cold is now 4.94% against a fine span of 8.23%. At 0.70 V the new case
reads 2.0821 GHz.

The logic's band move in DCO_NORM counts 22 codes a band per unit of N, from the earlier band
step. The new grid gives 26.9, 36.2 and 19.1 at tt, ss and ff (19.2, 29.3 and 14.5 before). A
D0 within its band's fine range at N = 16 still moves one band with 22, so the constant was not
changed (signoff/pending, `dco_norm_band_codes`).
