# DCO: top band short of 4.0 GHz at ss, -40 C

**Seen.** At the slow and cold crossing (ss, -40 C, 0.665 V) the `dco` bench read a highest
frequency of 3.820 GHz (band 0, code 1023) against the 4.0 GHz of row `dco_f_max`, and 3.762 GHz
at band 0, code 818 (`f_b0_80_ghz`). The same bench at ss and 125 C had read 4.535 GHz in the
clean-clone CI run of 06ac0fa (schematic, `make crossings` and CI).

**Cause.** At 0.665 V the ring and its DAC run slower cold than hot, about 16% at the top band
with ss devices. The DAC's reference current, about (vdd - Vsg)/Rref, falls as Vsg rises in the
cold, and the ring's own devices need more of vr for the same current there. The runs do not
separate the two. The normal corners never join ss devices with -40 C.

**Fix.** Rref goes from 6.5 kOhm to 5.7 kOhm, so every DAC current rises by up to 14% and the
frequencies by 6 to 9%. The other end was the limit on how far to go, since the fast and hot
crossing (ff, 125 C, 0.665 V) holds the lowest frequency closest to 2.5 GHz. A trial at 5.9 kOhm
gave 4.061 GHz at slow-cold and 2.299 GHz at fast-hot. At 5.7 kOhm the crossings read 4.148 GHz
(f_b0_80 4.086 GHz) at slow-cold and a lowest frequency of 2.342 GHz (f_b63_20 2.381 GHz) at
fast-hot (development runs, schematic). The DAC's headroom at slow-cold went from 180 to 170 mV,
and at ss it is 157 mV. The normal corners' figures after the change are in `doc/crossings.md`.
