# angletick: margins with every wire load doubled

Every net of the benches carries a wire load of 0.15 fF if it is local to a block and 1 fF if it
runs between blocks, times the corner parameter `wire`. The loads are estimates and ASAP7 has no
drawn analog, so the wire-load doubling (`wire` = 2) stands in for the layout step. This report
gives each specification row's figure at `wire` = 1 and 2 at every corner, with its limit and its
margin, the Vernier lines first. Sections 2 to 10 are from the circuits of 39b61ea, and section 11
repeats the TDC and the model at tt and ss on the front end that main has had since 4319ded.

All figures come from schematic netlists with estimated wire loads. None comes from an extracted
layout. A margin is the distance from the figure to its nearer limit, in the row's unit, and it is
negative where the figure misses the limit. The tables of sections 2 to 8 are made by
`python3 -m angletick.margins doc/wire2x_figures.txt signoff/pll.limits.toml` from the figures
listed in that file, each copied from the run that its key names.

## 1 Runs

Each figure names its run by a key. The runs are given in the table below.

| Key | Run |
|---|---|
| C | clean-clone CI run of 06ac0fa (`.ci/run`), wire = 1, schematic |
| D1 | development run of 39b61ea's circuits and benches (`signoff sim`, one bench at one corner), wire = 1, schematic |
| D2 | development run of 39b61ea's circuits and benches (`signoff sim ... --at wire=2`), wire = 2, schematic |
| K1 | development run of 39a962d (the mismatch bench with its 320 ps boundary window and its retry, the circuits of 39b61ea), wire = 1, schematic |
| K2 | as K1, wire = 2 |
| X2 | as D2; the post script exits 1 because the range conversion is undecided, so signoff takes no figure from the run (its log reads a fine step of 3.59 ps) |
| CB | clean-clone CI run of 06ac0fa, wire = 1, schematic; run (b) runs at tt only in CI, so `locked` is not printed at this corner |
| MT | as D2; the logic's calibration of the fitted model ended in FAIL in TDC_NORM at N = 16, so the bench stopped before its rows |
| MS | as D2; the calibration locked at N = 16 (1.028 us) and then ended in FAIL in TDC_NORM at the relock to N = 10, so the bench stopped before its rows |
| LT | as D2; the logic's calibration of the fitted model ended in FAIL in TDC_NORM at N = 16, so the bench stopped before runs (a) and (b) |
| NR | not run at wire = 2: the loop bench ran at tt only |

Every doubled-load run was started as `signoff sim signoff/pll.toml BENCH --corner C --at wire=2`.
Its deck (`tdc`, `dco`, `div`, `outbuf`) or its header and block decks (`loop`, `model`,
`tdc_mc`) were read for `.param wire=2.0`. Runs D1 and D2 used the circuits and benches of
39b61ea, which are those of the CI run of 06ac0fa apart from a refactor of the model bench's block
measurements and of the jitter table's checks. Runs K1 and K2 differ from them only in the
mismatch bench (section 3).

## 2 TDC

The fine step is the Vernier's LSB at the operating point, read from its stage crossing times.
Doubling the wires lengthens it by 8% at tt and 6% at ff, well inside 4 ps, and the stretch row
`tdc_fine_step_wire2x` takes the same figure at `wire` = 2. At ss the bench's log reads 3.59 ps,
0.41 ps inside the limit, but the same run's range conversion is undecided, so its post script
exits 1 and signoff takes no figure from the run. The table below gives the row.

| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |
|---|---|---|---|---|---|---|---|
| fine Vernier step (transistors) | at most 4 | ps | tt | 2.40 [C] | 1.60 | 2.5891 [D2] | 1.4109 |
| fine Vernier step (transistors) | at most 4 | ps | ss | 3.2662 [C] | 0.7338 | not read [X2] | none |
| fine Vernier step (transistors) | at most 4 | ps | ff | 1.8435 [C] | 2.1565 | 1.9540 [D2] | 2.0460 |

Each tap of the coarse line carries 1 fF of wire to the residue select, so doubling the wires
slows the coarse step much more than the Vernier's LSB, and the coarse-to-fine weight R grows by
25 to 32%. Two margins that no row names move with it, and the table below gives them from the
same runs (wire = 1 from run C, the ss settling detail from the development run in
`doc/failures/tdc-top-count-settling.md`; wire = 2 from run D2). The Vernier needs 2·R + 3 + 1
stages so that the `tap_prev` reading, one coarse step longer, fits within its 24 stages when R
is measured. The TDC's code must be settled 1.5 ns after the ref edge at every corner, the top
count included.

| Figure | Need | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---|---|---|---|---|---|
| coarse step (ps) | | | 28.51 | | 44.0 | | 19.33 |
| R, `ratio_r` | | 8.29 | 10.83 | 8.98 | 11.89 | 7.89 | 9.85 |
| stages left, 24 - (2·R + 4) | at least 0 | 3.4 | -1.7 | 2.0 | -3.8 | 4.2 | 0.3 |
| range, `range_ps` (ps) | at least 480 at ff | 661 | 935.7 | 969 | not read | 481 | 636.4 |
| top count settled at 1.5 ns | yes | yes | yes | no, code 5 of 8 | no, count 26 | yes | yes |

At ss with doubled wires the range conversion sits 1,443.6 ps after ref, so the top count is
reached only after the 1.5 ns reading (count 26 then, count 34 with fine code 0 at 1.95 ns). The
top count was already late at ss with normal wires (`tdc_settle`). The stages left turn negative
at tt and ss, and section 7 shows the calibration failing on it.

## 3 TDC mismatch

The mismatch bench reads the DNL over 12 fixed seeds at tt, both of the Vernier's codes and of the
code that holds the lock point's coarse boundary (count 0 to 1), and the row takes the worse.
The boundary's code was already the row's worst with normal wires (`tdc_dnl`), and doubling the
wires widens it from 1.36 to 1.58 LSB (seed 5 both times), while the Vernier's own DNL stays at
0.25 LSB. The table below gives the row.

| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |
|---|---|---|---|---|---|---|---|
| worst TDC DNL over the mismatch seeds (transistors) | at most 0.5 | LSB | tt | 1.3594 [K1] | -0.8594 (missed) | 1.5816 [K2] | -1.0816 (missed) |

With doubled wires count 1's res_b crosses after the boundary deck's 220 ps window, and seed 3's
count-0 run stopped on a time step at 173 ps (with either window). The window is now 320 ps, and a
boundary run that stops on a time step runs once more at chgtol 1e-18 (`boundary_retries`, 1 in
the doubled-load run). The bench with these changes read the same DNL with normal wires as the CI
run of 06ac0fa (1.3594 LSB, run K1). The table below gives the bench's other figures from runs K1
and K2.

| Figure | wire 1 | wire 2 |
|---|---|---|
| `vernier_dnl_max_lsb` (LSB) | 0.252 | 0.247 |
| `boundary_dnl_max_lsb` (LSB) | 1.359 | 1.582 |
| `boundary_dnl_sigma_lsb` (LSB) | 0.730 | 0.903 |
| `inl_max_lsb` (LSB) | 0.367 | 0.355 |
| `lsb_ps` (ps) | 2.402 | 2.587 |
| `cpu_s` | 319 | 355 |

## 4 DCO

Each ring node carries 1 fF of wire beside its band capacitors and every receiver, a small part
of its load, so doubling it lowers the top of the range by about 1% and leaves the bottom and the
bands' overlap within 0.3 percentage points. The highest frequency at ss, the row nearest its
limit, falls from 4.5349 to 4.4875 GHz. The table below gives the rows, both loads from
development runs.

| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, lowest band and fine code (transistors) | at most 2.5 | GHz | tt | 1.4683 [D1] | 1.0317 | 1.4676 [D2] | 1.0324 |
| DCO lowest frequency, lowest band and fine code (transistors) | at most 2.5 | GHz | ss | 1.1517 [D1] | 1.3483 | 1.1511 [D2] | 1.3489 |
| DCO lowest frequency, lowest band and fine code (transistors) | at most 2.5 | GHz | ff | 2.0145 [D1] | 0.4855 | 2.0136 [D2] | 0.4864 |
| DCO highest frequency, highest band and fine code (transistors) | at least 4.0 | GHz | tt | 5.5797 [D1] | 1.5797 | 5.5265 [D2] | 1.5265 |
| DCO highest frequency, highest band and fine code (transistors) | at least 4.0 | GHz | ss | 4.5349 [D1] | 0.5349 | 4.4875 [D2] | 0.4875 |
| DCO highest frequency, highest band and fine code (transistors) | at least 4.0 | GHz | ff | 7.1378 [D1] | 3.1378 | 7.0760 [D2] | 3.0760 |
| least overlap of adjacent bands, in % of a band's span (transistors) | at least 10 | % | tt | 54.624 [D1] | 44.624 | 54.847 [D2] | 44.847 |
| least overlap of adjacent bands, in % of a band's span (transistors) | at least 10 | % | ss | 49.187 [D1] | 39.187 | 49.017 [D2] | 39.017 |
| least overlap of adjacent bands, in % of a band's span (transistors) | at least 10 | % | ff | 59.830 [D1] | 49.830 | 59.786 [D2] | 49.786 |

## 5 Divider

Every internal node of the TSPC stages carries 0.15 fF of local wire, a large part of its own
capacitance, so doubling it cuts the highest working input by 25 to 34%. At ss it falls from
10.25 to 6.75 GHz, still 1.75 GHz over the row. Against the DCO's highest frequency at the same
corner and load (`dco` bench above) the divider keeps a headroom of 1.90 at tt and 1.50 at ss
(10.5 / 5.5265 and 6.75 / 4.4875, computed from runs D2, against 1.1), where the model bench,
which prints the row `div_headroom`, stopped (section 7). The table below gives the row.

| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |
|---|---|---|---|---|---|---|---|
| highest input frequency divided right at N = 10 and N = 16 (transistors) | at least 5.0 | GHz | tt | 15.00 [D1] | 10.00 | 10.50 [D2] | 5.50 |
| highest input frequency divided right at N = 10 and N = 16 (transistors) | at least 5.0 | GHz | ss | 10.25 [D1] | 5.25 | 6.75 [D2] | 1.75 |
| highest input frequency divided right at N = 10 and N = 16 (transistors) | at least 5.0 | GHz | ff | 21.75 [D1] | 16.75 | 16.25 [D2] | 11.25 |

## 6 Output buffer

The buffer's last stage drives the 40 fF root-driver input, which dwarfs the doubled wire, and
the duty cycle moves by less than 0.11 percentage points at every corner. The table below gives
the row.

| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |
|---|---|---|---|---|---|---|---|
| clock duty cycle at the 40 fF root-driver input, 4.0 GHz (transistors) | 45 to 55 | % | tt | 50.859 [D1] | 4.141 | 50.756 [D2] | 4.244 |
| clock duty cycle at the 40 fF root-driver input, 4.0 GHz (transistors) | 45 to 55 | % | ss | 50.912 [D1] | 4.088 | 50.909 [D2] | 4.091 |
| clock duty cycle at the 40 fF root-driver input, 4.0 GHz (transistors) | 45 to 55 | % | ff | 50.646 [D1] | 4.354 | 50.577 [D2] | 4.423 |

## 7 Model

The model bench fits the model at each corner to block measurements made at that corner's wire
load, and the logic (the RTL in Icarus, driven by cocotb) then calibrates the fitted model from
reset release. At ff with doubled wires every row is met. At tt the calibration ends in FAIL in
TDC normalisation (TDC_NORM) at N = 16, and at ss it locks at N = 16 in 1.028 us and then fails
in TDC_NORM at the relock to N = 10, so the bench stops before its rows at both corners. In both
the `tap_prev` reading of a slot reaches the Vernier's top stage (24), which the logic takes as a
bad reading, because R is too large for the Vernier (section 2,
`doc/failures/tdc-norm-vernier-length-wire2.md`). The normal-load runs D1 read the CI run's
figures wherever the CI run gives one per corner. The table below gives the rows.

| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth after normalisation (model) | 8 to 12 | MHz | tt | 10.776 [D1] | 1.224 | not read [MT] | none |
| closed-loop -3 dB bandwidth after normalisation (model) | 8 to 12 | MHz | ss | 10.349 [D1] | 1.651 | not read [MS] | none |
| closed-loop -3 dB bandwidth after normalisation (model) | 8 to 12 | MHz | ff | 9.9238 [D1] | 1.9238 | 10.564 [D2] | 1.436 |
| jitter-transfer peaking after normalisation (model) | at most 1.5 | dB | tt | 0.70146 [D1] | 0.79854 | not read [MT] | none |
| jitter-transfer peaking after normalisation (model) | at most 1.5 | dB | ss | 0.19566 [D1] | 1.30434 | not read [MS] | none |
| jitter-transfer peaking after normalisation (model) | at most 1.5 | dB | ff | 0.09128 [D1] | 1.40872 | 0.66887 [D2] | 0.83113 |
| lock time from reset release, band search and normalisation included (model) | at most 2 | us | tt | 0.980 [D1] | 1.020 | not read [MT] | none |
| lock time from reset release, band search and normalisation included (model) | at most 2 | us | ss | 0.968 [D1] | 1.032 | not read [MS] | none |
| lock time from reset release, band search and normalisation included (model) | at most 2 | us | ff | 1.068 [D1] | 0.932 | 1.028 [D2] | 0.972 |
| relock time after a divide-ratio write, 4.0 to 2.5 GHz and back, worst (model) | at most 2 | us | tt | 1.104 [D1] | 0.896 | not read [MT] | none |
| relock time after a divide-ratio write, 4.0 to 2.5 GHz and back, worst (model) | at most 2 | us | ss | 1.056 [D1] | 0.944 | not read [MS] | none |
| relock time after a divide-ratio write, 4.0 to 2.5 GHz and back, worst (model) | at most 2 | us | ff | 1.036 [D1] | 0.964 | 1.036 [D2] | 0.964 |
| divider's highest working input over the DCO's highest frequency, same corner | at least 1.1 |  | tt | 2.6873 [D1] | 1.5873 | not read [MT] | none |
| divider's highest working input over the DCO's highest frequency, same corner | at least 1.1 |  | ss | 2.2586 [D1] | 1.1586 | not read [MS] | none |
| divider's highest working input over the DCO's highest frequency, same corner | at least 1.1 |  | ff | 3.0463 [D1] | 1.9463 | 2.2959 [D2] | 1.1959 |
| integrated jitter 10 kHz to 125 MHz at 4.0 GHz, estimate from .noise and ISF (model) | at most 5 | ps | tt | 1.4198 [D1] | 3.5802 | not read [MT] | none |
| integrated jitter 10 kHz to 125 MHz at 4.0 GHz, estimate from .noise and ISF (model) | at most 5 | ps | ss | 1.3328 [D1] | 3.6672 | not read [MS] | none |
| integrated jitter 10 kHz to 125 MHz at 4.0 GHz, estimate from .noise and ISF (model) | at most 5 | ps | ff | 1.3206 [D1] | 3.6794 | 1.3204 [D2] | 3.6796 |
| integrated jitter, stretch (model) | at most 4 | ps | tt | 1.4198 [D1] | 2.5802 | not read [MT] | none |
| integrated jitter, stretch (model) | at most 4 | ps | ss | 1.3328 [D1] | 2.6672 | not read [MS] | none |
| integrated jitter, stretch (model) | at most 4 | ps | ff | 1.3206 [D1] | 2.6794 | 1.3204 [D2] | 2.6796 |

The table below gives figures that the bench printed before its rows, from runs D1 and D2. The
gain through zero and the widest code come from the bench's own five conversions near zero. They
bound the TDC's step near the lock point, on which the bandwidth and peaking depend. With doubled
wires the gain through zero moves by +17% at tt and -12% at ss, and the widest code at ss grows
to 1.59 LSB. At ff, where the rows can be read, the peaking rises from 0.09 to 0.67 dB, and at a
2 ps modulation (printed beside the row, not judged) the bandwidth falls from 10.37 to 8.68 MHz
with 2.86 dB of peaking. The divider's headroom at tt and ss is computed from the fit's figures.

| Figure | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---|---|---|---|---|
| `gain_zero_ratio` | 1.014 | 1.185 | 0.973 | 0.859 | 0.986 | 1.013 |
| `flat_max_lsb` (LSB) | 1.01 | 1.03 | 1.09 | 1.59 | 1.08 | 1.09 |
| `fit_ratio_r` | 8.36 | 11.44 | 9.04 | 12.29 | 8.13 | 10.06 |
| `fit_div_fmax_ghz` / `fit_f_max_ghz` | 2.69 | 10.5 / 5.528 = 1.90 | 2.26 | 6.75 / 4.491 = 1.50 | 3.05 | 16.25 / 7.078 = 2.30 |
| `bw_mhz_2ps` (MHz), `peaking_db_2ps` (dB) | 13.75, 0.35 | not reached | 5.42, 0.74 | not reached | 10.37, 0.58 | 8.68, 2.86 |
| `cal_lock_time_us` | 0.980 | not reached | 0.968 | 1.028 | 1.068 | 1.028 |

## 8 Closed loop

The loop bench at tt with doubled wires makes the model bench's block measurements, fits the
model and has the logic calibrate it, as the model bench does. The calibration failed in the same
way, in TDC_NORM at N = 16 (fit R 11.44, t_res 2.81 ps), so the bench stopped before runs (a) and
(b) and printed no figure. The loop bench was run at tt only, and its normal-load figures are
those of run C. The table below gives the rows.

| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |
|---|---|---|---|---|---|---|---|
| closed loop reaches and holds lock (transistors) | at least 1 |  | tt | 1 [C] | 0 | not read [LT] | none |
| closed loop reaches and holds lock at every corner (transistors) | at least 1 |  | tt | 1 [C] | 0 | not read [LT] | none |
| closed loop reaches and holds lock at every corner (transistors) | at least 1 |  | ss | not read [CB] | none | not read [NR] | none |
| closed loop reaches and holds lock at every corner (transistors) | at least 1 |  | ff | not read [CB] | none | not read [NR] | none |
| static phase error at the PFD inputs, no trim (closed loop, transistors) | at most 15 | ps | tt | 0.67987 [C] | 14.32013 | not read [LT] | none |
| static phase error at the PFD inputs, no trim (closed loop, transistors) | at most 15 | ps | ss | 6.7108 [C] | 8.2892 | not read [NR] | none |
| static phase error at the PFD inputs, no trim (closed loop, transistors) | at most 15 | ps | ff | 2.96 [C] | 12.04 | not read [NR] | none |
| reference spur at the clock output (closed loop, transistors) | at most -30 | dBc | tt | -67.444 [C] | 37.444 | not read [LT] | none |
| model against transistors on the loop's phase-step response | at most 20 | % | tt | 5.3484 [C] | 14.6516 | not read [LT] | none |
| model against transistors on the loop's phase-step response | at most 20 | % | ss | 3.9386 [C] | 16.0614 | not read [NR] | none |
| model against transistors on the loop's phase-step response | at most 20 | % | ff | 4.9 [C] | 15.1 | not read [NR] | none |

## 9 Margins lost

On the circuits of 39b61ea four margins turn negative or can't be read with every wire load
doubled. None was mended in the circuit, since each fix changes more than one block or the normal
corners' own margins. Section 11 gives the front end of 4319ded, on which the first of them no
longer holds at tt and ss.

1. Vernier length against R (architecture rule V5): 24 stages against 2·R + 4 of 25.7 at tt and
   27.8 at ss. The logic's calibration fails in TDC_NORM at tt (N = 16) and at ss (relock to
   N = 10), so the rows of the `model` bench at tt and ss and every `loop` row at tt have no
   figure. A Vernier of 30 stages, or taps whose 1 fF wire sits behind a buffer, would mend it
   (`doc/failures/tdc-norm-vernier-length-wire2.md`).
2. Top count settling at ss (R29): the range conversion is undecided, so the `tdc` bench at ss
   gives no figure, including the fine step that its log reads as 3.59 ps.
3. DNL at the lock point's coarse boundary (`tdc_dnl`): already missed with normal wires
   (1.36 LSB against 0.5), it widens to 1.58 LSB. The front end of 4319ded meets the row with
   doubled wires (0.346 LSB, section 11).
4. Margins that shrink but stay positive: the divider's highest input at ss (5.25 to 1.75 GHz)
   and the peaking at ff (1.41 to 0.83 dB). On the front end of 4319ded the bandwidth at tt is
   0.06 MHz over its lower limit, and the stages left at ss are 0.2.

## 10 Cost

The doubled-load runs cost about what the normal runs cost. The table below gives each run's
CPU-s, as its bench prints it, from development runs on a machine at a load of 8 to 29.

| Bench | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---|---|---|---|---|
| `tdc` | not run here | 842 | not run here | 745 | not run here | 669 |
| `tdc_mc` | 319 | 355 | | | | |
| `dco` | 128 | 121 | 107 | 104 | 98 | 99 |
| `div` | 52 | 52 | 46 | 56 | 75 | 61 |
| `outbuf` | 20 | 17 | 17 | 17 | 22 | 21 |
| `model`, block measurements | 474 | 499 | 421 | 456 | 695 | 664 |
| `model`, whole | 517 | stopped | 463 | stopped | 737 | 706 |

The `tdc` bench took 10,090 / 8,819 / 11,418 accepted time points at tt / ss / ff with doubled
wires, against 10,314 / 8,795 / 11,428 in the CI run of 06ac0fa with normal wires. The `loop`
bench at tt stopped after its block measurements, about 7 min of wall time, and printed no
`cpu_s`. The `model` benches ran alone, each starting its own workers.

## 11 The front end of 4319ded

Sections 2 to 10 describe the circuits of 39b61ea. Since then the TDC's coarse cells have a
5x-length first inverter and six-fin mux stacks, the select devices have three fins and the DAC's
Rref is 5.7 kOhm (e98704a, de39fd7, 927a21b). The heavier cell carries its 1 fF tap wire with less
change, so R grows by 10% at tt with doubled wires instead of 31%. The branch was
merged with main at 4319ded and the `tdc` and `model` benches (tt, ss) and the `tdc_mc` bench
(tt) were run again at `wire` = 2 (development runs of 19ecccf, schematic). The `dco`, `div`,
`outbuf` and `loop` benches and the other corners were not run on these circuits. The table below
gives the `tdc` bench's figures beside its figures with normal wires on this front end
(development runs of de39fd7, schematic, from `doc/failures/tdc-boundary-mismatch.md`).

| Figure | Need | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 |
|---|---|---|---|---|---|
| fine step (ps) | at most 4 | 2.397 | 2.588 | 3.266 | 3.600 |
| R, `ratio_r` | | 8.52 | 9.35 | 8.94 | 9.90 |
| coarse step (ps) | | 20.29 | 24.31 | 28.24 | 35.33 |
| stages left, 24 - (2·R + 4) | at least 0 | 3.0 | 1.3 | 2.1 | 0.2 |
| range, `range_ps` (ps) | | 666.6 | 792.4 | 923.9 | 1,143.3 |
| code at 1.5 ns, final code | settled | 34, 7 and 34, 7 | 34, 8 and 34, 8 | 34, 8 and 34, 8 | 33, 0 and 34, 8 |

The model bench with doubled wires on this front end reads the rows below (margins against the
limits of `signoff/pll.limits.toml`). It was not run with normal wires on this front end here.

| Row | Limit | tt, wire 2 | Margin | ss, wire 2 | Margin |
|---|---|---|---|---|---|
| bandwidth (MHz) | 8 to 12 | 8.061 | 0.061 | 9.645 | 1.645 |
| peaking (dB) | at most 1.5 | 0.155 | 1.345 | 0.166 | 1.334 |
| lock time (us) | at most 2 | 1.004 | 0.996 | 1.048 | 0.952 |
| relock time (us) | at most 2 | 1.048 | 0.952 | 1.064 | 0.936 |
| divider headroom | at least 1.1 | 1.761 | 0.661 | 1.415 | 0.315 |
| jitter (ps) | at most 5 (4, stretch) | 1.337 | 3.663 (2.663) | 1.377 | 3.623 (2.623) |

Beside them it read `gain_zero_ratio` 0.696 and 1.751, `flat_max_lsb` 3.64 and 2.25 LSB and a
fitted R of 9.33 and 9.73 at tt and ss, in 497 and 451 CPU-s. At tt it read 10.97 MHz at a 2 ps
modulation and 7.89 MHz at 20 ps.

The `tdc_mc` bench on this front end with doubled wires reads a DNL of 0.346 LSB at tt (the
boundary's code, seed 4; 0.231 LSB sigma over the seeds), against 0.5, with the Vernier's own
0.247 LSB, in 311 CPU-s and with no boundary retry. Main's pending list gives 0.304 LSB for it
with normal wires. The row is met with a margin of 0.154 LSB.

The Vernier's stages now hold R at both corners, by 1.3 stages at tt and 0.2 at ss, and the
model bench at tt and ss calibrates, locks, relocks and meets every row. At tt its bandwidth,
8.06 MHz, is 0.06 MHz over the row's lower limit, because the gain through zero has fallen to 0.70 of the normalised
gain and the widest code near zero is 3.64 LSB wide. The top count at ss still settles after
1.5 ns (count 33 with fine code 0 at 1.5 ns, count 34 with fine code 8 by 1.95 ns), but the range
is now read, so the fine step at ss (3.60 ps, 0.40 ps inside the limit) is taken. The divider's
headroom at ss falls to 1.42, since the DCO's highest frequency there is now 4.77 GHz (the model
bench's fit) while the divider's stays 6.75 GHz.

## 12 The circuits of 96a47bd

The clean-clone CI run of 96a47bd runs the `tdc` bench with doubled wires at every corner (the
stretch row `tdc_fine_step_wire2x`), and the other deck benches, the model bench at ff and the
loop bench at tt were run with doubled wires on the same circuits after it (development runs of
efdd69d, whose circuits and benches are those of 96a47bd, schematic). The normal-load figures
beside them are the CI run's. The DCO, divider and output buffer give the figures below.

| Row or figure | Limit | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---|---|---|---|---|---|
| `tdc` fine step (ps) | at most 4 | 2.397 | 2.588 | 3.266 | 3.600 | 1.843 | 1.953 |
| `dco_f_min` (GHz) | at most 2.5 | 1.595 | 1.595 | 1.233 | 1.232 | 2.204 | 2.203 |
| `dco_f_max` (GHz) | at least 4 | 6.017 | 5.960 | 4.815 | 4.765 | 7.744 | 7.679 |
| `dco_band_overlap` (%) | at least 10 | 54.29 | 54.42 | 47.93 | 47.65 | 59.56 | 59.49 |
| `div_fmax` (GHz) | at least 5 | 15.0 | 10.5 | 10.25 | 6.75 | 21.75 | 16.25 |
| `outbuf_duty` (%, stretch) | 45 to 55 | 50.85 | 50.76 | 50.85 | 50.83 | 50.60 | 50.56 |

The divider loses about a third of its highest input with doubled wires and keeps 1.75 GHz of
margin at ss. Its headroom over the DCO at ss with doubled wires is 6.75 / 4.765 = 1.42 against
1.1. At ss the `tdc` bench's range conversion with doubled wires is still not settled at 1.5 ns
(`range_settled = 0` in the CI run), which `signoff/pending` lists.

The model bench at ff with doubled wires reads a bandwidth of 10.06 MHz (8.38 with normal wires
in the CI run), peaking 0.43 dB, lock 1.032 us, relock 1.100 us, divider headroom 2.12 and jitter
1.20 ps, every row met. Its gain through zero is 0.999 and its widest code near zero 1.09 LSB, with
a fitted R of 9.25, in 690 CPU-s.

The loop bench at tt with doubled wires calibrates in band 11 at code 212, where the running ring
reads 3.99996 GHz, so run (b)'s preset does not move. The following table gives its rows beside
the CI run's at normal wires (tt).

| Row | Limit | tt, wire 1 | tt, wire 2 | Margin at wire 2 |
|---|---|---|---|---|
| `lock` (run (a) and run (b)) | at least 1 | 1 | 1 | met |
| `static_phase_error` (ps) | at most 15 | 0.83 | 12.57 | 2.43 |
| `ref_spur` (dBc) | at most -30 | -71.0 | -58.4 | 28.4 |
| `model_agreement` (%) | at most 20 | 16.7 | 24.6 | -4.6, missed |

Run (a) locked at cycle 20 and run (b) held with 16 DCO periods in every divider period and the
right sign. The model's agreement with run (b)'s step response is 24.6% (run (a)'s 9.0%), so the
row is missed with doubled wires; it is listed in `signoff/pending` (`wire2x`) and was not
mended. The static phase error grows from 0.83 to 12.57 ps. The run cost 2,825 CPU-s (run (b)
1,429 CPU-s for 29,673 accepted points).

## 13 The band unit of 3984bfd

The DCO's band unit went from 4.25 to 5.5 fF after section 12, so the `dco` bench was run again
with doubled wires at every corner on those cells (development runs of 1a2d097, schematic). The
normal-load figures beside them are those of the clean-clone CI run of 82172da. Every row is met,
as the following table gives.

| Row | Limit | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---|---|---|---|---|---|
| `dco_f_min` (GHz) | at most 2.5 | 1.314 | 1.313 | 1.014 | 1.014 | 1.823 | 1.822 |
| `dco_f_max` (GHz) | at least 4 | 6.016 | 5.959 | 4.814 | 4.764 | 7.743 | 7.677 |
| `dco_band_overlap` (%) | at least 10 | 43.18 | 44.09 | 37.81 | 38.34 | 48.99 | 49.46 |
| `dco_f_max_slow_cold` (GHz) | at least 4 | | | 4.148 | 4.103 | | |
| `dco_f_min_fast_hot` (GHz) | at most 2.5 | | | | | 2.214 | 2.213 |

The divider's headroom over the DCO at ss with doubled wires is 6.75 / 4.764 = 1.42 against 1.1,
with the divider figure of section 12.
