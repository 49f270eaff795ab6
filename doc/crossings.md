# Crossings of the corners

The three sign-off corners join slow devices with heat and fast devices with cold, and move the
passives with the devices. Each block's shortest bench is also run once, outside CI, where the
specification's ranges cross the other way: slow and cold, fast and hot at the low supply, and
passives against the transistors. `make crossings` runs the four deck benches (`dco`, `div`,
`outbuf`, `tdc`) at each crossing, two runs at a time, each into its own folder in
`build/crossings/`, and `benches/crossings.py` reads them back into `build/crossings/table.md`.
It holds each figure to the rows of `signoff/pll.limits.toml` that name it, and exits non-zero
on a missed row, or on a run that is missing, failed, garbled, off its crossing or short of a
row's figure.

Every figure below is from the schematic (pre-layout netlists with estimated wire loads), from
development runs of `make crossings` on branch `crossings`, none from an extracted layout. The
pfd, cal_mux and TDC are judged in the `tdc` bench and dco_dac in the `dco` bench.

## 1. Crossings

The crossings are set with `signoff sim --corner` and `--at`, as the following table gives.
`crossings.py` reads the process, temperature and parameters back from each run's deck and fails
a run whose deck is not at its crossing. Every run holds `wire` at 1, so the `tdc` bench's
doubled-wire stretch row (`tdc_fine_step_wire2x`) is not judged here.

| Crossing | Process | Temperature | Supply | cscale | rscale |
|---|---|---|---|---|---|
| slow-cold | ss | -40 C | 0.665 V | 1.15 | 1.15 |
| fast-hot | ff | 125 C | 0.665 V | 0.85 | 0.85 |
| ss-passives-low | ss | 125 C | 0.665 V | 0.85 | 0.85 (dco: 1.15) |
| ff-passives-high | ff | -40 C | 0.735 V | 1.15 | 1.15 (dco: 0.85) |

`signoff sim` sets a parameter with `--at` only where the bench's own deck names it, and stops
with "the deck of bench dco never uses {rscale}" otherwise. The `dco` deck holds no resistor of
its own, so its two passive crossings ran with cscale alone, and the DAC's Rref and Rf and the
ring's Rf kept the corner's rscale. In their place the decks that signoff wrote for those two
runs were run again by ngspice itself with rscale at the crossing's value (0.85 at ss, 1.15 at
ff; the cells of 927a21b, development runs, schematic), and `benches/dco_post.py` read them. At
ss-passives-low they read a lowest frequency of 1.855 GHz, a highest of 6.486 GHz and an overlap
of 47.75%; at ff-passives-high 1.366 GHz, 5.387 GHz and 55.31%. Every `dco` row is met there
too. The `div` bench
has no resistor at all. The `outbuf` deck's oe source resistance is now written with rscale, so
its runs take the whole crossing.

## 2. Results

The rows of the benches, at each crossing, are given in the following table. The `dco` runs are
of commit 927a21b (Rref 5.7 kOhm), the `outbuf` runs of c2544bd (slow-cold, fast-hot) and
d0e403b (passive crossings), and the `tdc` and `div` runs of the cells and decks of 39b61ea,
which this branch does not change.

| Row | Limit | slow-cold | fast-hot | ss-passives-low | ff-passives-high | Status |
|---|---|---|---|---|---|---|
| dco_f_min (GHz) | at most 2.5 | 1.005 | 2.342 | 1.616 | 1.687 | met |
| dco_f_max (GHz) | at least 4.0 | 4.148 | 7.799 | 5.770 | 6.540 | met |
| dco_band_overlap (%) | at least 10 | 49.29 | 58.12 | 52.42 | 54.58 | met |
| tdc_fine_step (ps) | at most 4 | 2.802 | 2.424 | 3.179 | 1.882 | met |
| div_fmax (GHz) | at least 5 | 11.25 | 16.75 | 11.5 | 19.5 | met |
| outbuf_duty (%, stretch) | 45 to 55 | 51.72 | 50.57 | 49.71 | 52.17 | met |

Other figures of the same runs are given in the following table, with each run's CPU time
(`cpu_s`, the ngspice process's own, at a machine load of about 18 on 8 cores).

| Figure | slow-cold | fast-hot | ss-passives-low | ff-passives-high |
|---|---|---|---|---|
| dco f_b0_80 / f_b63_20 (GHz) | 4.086 / 1.022 | 7.708 / 2.381 | 5.698 / 1.641 | 6.441 / 1.719 |
| dco top step, fine span (%) | 3.90, 8.23 | 2.85, 7.08 | 3.14, 7.00 | 3.55, 8.37 |
| dco DAC headroom (mV) | 170 | 182 | 158 | 242 |
| tdc range (ps), settled | 776, yes | 634, yes | 842, yes | 537, yes |
| tdc R, coarse step (ps) | 8.56, 23.8 | 7.98, 19.3 | 8.10, 25.7 | 8.63, 16.3 |
| tdc r1_boundaries_met | 0 | 1 | 0 | 1 |
| outbuf clock (GHz), band and code | 4.028, 0 / 631 | 4.022, 27 / 457 | 4.010, 17 / 596 | 4.047, 7 / 476 |
| outbuf slew (ps), shortest pulse (%) | 26.0, 47.4 | 14.9, 49.0 | 24.6, 49.4 | 13.9, 46.5 |
| CPU-s: dco, div, outbuf, tdc | 115, 94, 31, 750 | 94, 78, 45, 688 | 101, 55, 42, 498 | 107, 77, 34, 637 |

The sixteen runs took about 57 CPU-min. `r1_boundaries_met` is 0 at both ss crossings, and the
design review's R1 row gives it as 1 at tt and ff only in the clean-clone CI run. The R1 pairs
are placed with a coarse step read from taps that rise after stop
(`doc/failures/tdc-bench-boundary-pairs.md`), so the figure belongs to that open item, not to
the crossings.

## 3. Failures met

Two failures were met and mended, each with its note in `doc/failures/`.

| Block | Crossing | Seen | Mended by | Note |
|---|---|---|---|---|
| dco | slow-cold | f_max 3.820 GHz, f_b0_80 3.762 GHz | Rref 6.5 to 5.7 kOhm | `dco-top-band-slow-cold.md` |
| outbuf bench | all four | no duty figure: clock 3.28 GHz (slow-cold), 6.48 GHz (fast-hot) | new codes from the reading | `outbuf-bench-codes-at-crossings.md` |

The slow-cold `dco` run before the change (commit 39b61ea) read f_min 0.920, f_max 3.820 GHz,
overlap 49.63% and a DAC headroom of 180 mV. After it the `dco` and `outbuf` benches were run
again at the normal corners, as the following table gives (development runs, schematic; the CI
figures of 06ac0fa beside them).

| Figure | tt | ss | ff | CI of 06ac0fa, worst |
|---|---|---|---|---|
| dco f_min (GHz) | 1.595 | 1.233 | 2.204 | 2.0145 (ff) |
| dco f_max (GHz) | 6.017 | 4.815 | 7.744 | 4.5349 (ss) |
| dco overlap (%) | 54.29 | 47.93 | 59.56 | 49.187 (ss) |
| dco f_b0_80 / f_b63_20 (GHz) | 5.930 / 1.624 | 4.753 / 1.253 | 7.629 / 2.245 | |
| dco DAC headroom (mV) | 200 | 157 | 242 | |
| outbuf clock (GHz), duty (%) | 4.005, 50.85 | 4.003, 50.85 | 4.003, 50.60 | 50.912 (ss) |

Not run after the change of Rref in that branch: the `model` and `loop` benches, which fit the
DCO from their own block measurements and find their band and codes themselves, and `tdc_mc`,
which holds no DCO. They run on it in every sign-off run since.

The slow-cold case of the `dco` bench is kept as a row of the project's own in
`signoff/pll.toml`, `dco_f_max_slow_cold` (the DCO's highest frequency at ss, -40 C, 0.665 V,
at least 4.0 GHz), which every sign-off run judges.

## 4. The model bench at the slow-cold crossing

The `model` bench was run once at the slow-cold crossing after its band locator and the control
logic's band search were changed to end on band 0 or 63 (`signoff sim signoff/pll.toml model
--corner ss --at temp=-40 --at vdd=0.665`, development run of c07cb3c, schematic, cscale and
rscale at their ss values). The locator placed 4.0 GHz in band 0, as the following readings of
that run give, with D0 near code 533.

| DCO point | band 0, code 256 | band 0, code 512 | band 0, code 768 | band 0, code 1023 | band 32, code 512 | band 63, code 512 |
|---|---|---|---|---|---|---|
| f (GHz) | 3.9142 | 3.9936 | 4.0721 | 4.1498 | 1.6597 | 1.0495 |

The bench then stopped in its block measurements, before the logic ran, so no row of the model
was measured at this crossing. Of the five near-zero conversions through the pfd (-10 to +10 ps),
the one at +5 ps read coarse count 2 with a Vernier code of 0, a residue below the Vernier's bias
of 3 LSB, which the TDC's transfer code refuses ("the residue is below the Vernier's bias"). At
-10, -5 and 0 ps the readings were count 1 with codes 5, 7 and 9, and at +10 ps count 2 with code
5. The residue of the first conversion past the count's boundary is short by about the bias at
this crossing, so the boundary near zero, where the loop locks, is not clean there. The cause is
not isolated and the circuit is not mended; it stands in `signoff/pending` as
`tdc_zero_slow_cold`. The end-band logic itself was run around the model with the slow-cold DCO's
figures in the logic bench (`end_band_0`: band 0, D0 536, lock in 246 cycles).
