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
a development run of `make crossings` on the cells of commit 3984bfd (band unit 5.5 fF), none
from an extracted layout. The pfd, cal_mux and TDC are judged in the `tdc` bench and dco_dac in
the `dco` bench.

## 1. Crossings

The crossings are set with `signoff sim --corner` and `--at`, as the following table gives.
Each run names its temperature and supply, so that signoff runs the crossing alone and not
also the rows of the project's own at their own temperature and supply. `crossings.py` reads
the process, temperature and parameters back from each run's deck and fails a run whose deck is
not at its crossing. Every run holds `wire` at 1, so the `tdc` bench's doubled-wire stretch row
(`tdc_fine_step_wire2x`) is not judged here.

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
ff), and `benches/dco_post.py` read them. At ss-passives-low they read a lowest frequency of
1.536 GHz, a highest of 6.485 GHz and an overlap of 37.49%, at ff-passives-high 1.121 GHz,
5.387 GHz and 43.10%. Every `dco` row is met there too. The `div` bench has no resistor at all.
The `outbuf` deck's oe source resistance is written with rscale, so its runs take the whole
crossing.

## 2. Results

The rows of the benches at each crossing are given in the following table.

| Row | Limit | slow-cold | fast-hot | ss-passives-low | ff-passives-high | Status |
|---|---|---|---|---|---|---|
| dco_f_min (GHz) | at most 2.5 | 0.822 | 1.947 | 1.337 | 1.386 | met |
| dco_f_max (GHz) | at least 4.0 | 4.148 | 7.798 | 5.769 | 6.539 | met |
| dco_band_overlap (%) | at least 10 | 36.07 | 48.74 | 42.46 | 43.10 | met |
| tdc_fine_step (ps) | at most 4 | 2.801 | 2.424 | 3.179 | 1.883 | met |
| div_fmax (GHz) | at least 5 | 11.25 | 16.75 | 11.5 | 19.5 | met |
| outbuf_duty (%, stretch) | 45 to 55 | 51.74 | 50.56 | 49.68 | 52.24 | met |

Other figures of the same runs are given in the following table, with each run's CPU time
(`cpu_s`, the ngspice process's own, three runs at a time).

| Figure | slow-cold | fast-hot | ss-passives-low | ff-passives-high |
|---|---|---|---|---|
| dco f_b0_80 / f_b63_20 (GHz) | 4.086 / 0.837 | 7.707 / 1.980 | 5.697 / 1.358 | 6.440 / 1.412 |
| dco top step, fine span (%) | 4.94, 8.23 | 3.54, 7.08 | 3.87, 7.00 | 4.50, 8.37 |
| dco DAC headroom (mV) | 170 | 182 | 158 | 242 |
| tdc range (ps), settled | 705, yes | 721, yes | 866, yes | 540, yes |
| tdc R, coarse step (ps) | 7.79, 21.7 | 8.87, 21.8 | 8.34, 26.4 | 8.76, 16.4 |
| tdc r1_boundaries_met | 0 | 1 | 1 | 1 |
| outbuf clock (GHz), band and code | 4.044, 0 / 682 | 4.009, 21 / 371 | 4.014, 13 / 337 | 4.085, 5 / 377 |
| outbuf slew (ps), shortest pulse (%) | 26.0, 47.4 | 14.9, 49.0 | 24.6, 49.4 | 13.9, 46.3 |
| CPU-s: dco, div, outbuf, tdc | 120, 60, 51, 456 | 92, 46, 74, 411 | 118, 50, 68, 388 | 112, 68, 53, 522 |

`r1_boundaries_met` is 0 at slow-cold. The R1 pairs are placed with a coarse step read from taps
that rise after stop (`doc/failures/tdc-bench-boundary-pairs.md`), so the figure belongs to
that open item, not to the crossings.

## 3. Failures met

Four failures were met and mended, each with its note in `doc/failures/`.

| Block | Crossing | Seen | Mended by | Note |
|---|---|---|---|---|
| dco | slow-cold | f_max 3.820 GHz, f_b0_80 3.762 GHz | Rref 6.5 to 5.7 kOhm | `dco-top-band-slow-cold.md` |
| outbuf bench | all four | no duty figure: clock 3.28 GHz (slow-cold), 6.48 GHz (fast-hot) | new codes from the reading | `outbuf-bench-codes-at-crossings.md` |
| dco | ff, 125 C, 0.735 V | f_min 2.660 GHz | band unit 4.25 to 5.5 fF | `dco-bottom-band-fast-hot.md` |
| outbuf bench | slow-cold | "timestep too small" at 0.17 ns in the filter pilot | the pilot's band and code at the tt start | `outbuf-filter-pilot-stall.md` |

The third case lies outside the four crossings above (fast devices, heat and the high supply,
with the ff corner's passives). It is kept as a row of the project's own in
`signoff/pll.toml`, `dco_f_min_fast_hot` (the DCO's lowest frequency at ff, 125 C, 0.735 V, at
most 2.5 GHz), beside `dco_f_max_slow_cold` (the DCO's highest frequency at ss, -40 C, 0.665 V,
at least 4.0 GHz). Every sign-off run judges both. Before the band unit changed, the crossings
read f_min 2.342 GHz at fast-hot and an overlap of 49.29% at slow-cold (commit 927a21b).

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
