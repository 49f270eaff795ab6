# tdc: mismatch at the lock point's coarse boundary

**Seen.** The `tdc_mc` bench's coarse-boundary deck (schematic, tt, development run of branch
mcboundary, 12 fixed seeds, delvtrand sigma 20 mV/sqrt(fins)) reads the code that holds the
count 0|1 boundary, where the loop locks, with a DNL between -1.36 LSB (seed 5, a code missing)
and +1.04 LSB (seed 3), 0.73 LSB sigma over the seeds. Without mismatch it is 0.012 LSB.
The Vernier's own worst DNL in the same run is 0.252 LSB, so the row's DNL is 1.36 LSB against
0.5.

| seed | next tap adds to res_a (ps) | tap_prev adds to res_b (ps) | DNL (LSB) |
|---|---|---|---|
| none | 20.33 | 20.30 | 0.012 |
| 2 | 17.38 | 19.08 | -0.706 |
| 3 | 20.32 | 17.84 | 1.039 |
| 5 | 20.51 | 23.80 | -1.359 |
| 7 | 17.58 | 19.78 | -0.916 |

**Cause.** Decode weights the count by the R that tap_prev measures through stop's replica cell
(sdly[4] to sdly[5]) and the dummy mux's second switch, while the residue across the boundary
drops by start's cell between tap[4] and tap[5] and the difference of the two mux switches. The
four paths carry independent mismatch. With the draws of one group of devices at a time (the
other devices without mismatch, same seeds), the mux switches (`tdc_sel_sw`, two 1-fin devices in
series discharging the mux node) give 0.74 LSB rms, the coarse cells 0.32 LSB rms and the output
stages, which both readings share, 0.03 LSB.

A finer split (the same decks and seeds from a development script, schematic netlists of 39b61ea)
gives 0.53 LSB rms for the select devices of the switches,
0.51 for their tap devices, 0.30 for the cells' 1-fin first inverters and 0.10 for their 3-fin
output inverters. Each 1-fin switch device moves its path by about 0.36 LSB (0.86 ps) per sigma,
because it discharges the mux node slowly against the drains of 34 idle stacks.

**Fix.** R is still measured in TDC_NORM at the count that a DCO period gives (about 15), so
measuring it over the boundary's own cells would need a second calibration at the lock point. The
devices that set the boundary's delays are made larger instead:

| device | before | after |
|---|---|---|
| mux stack, tap device (`tdc_sel_sw`) | 1 fin | 6 fins |
| mux stack, select device | 1 fin | 3 fins |
| stack gates on the idle taps and replica taps | 1 fin | 6 fins |
| dummy mux's idle-drain device | 33 fins | 99 fins |
| one-hot gate, series P devices and qb inverter (`tdc_sel_hot`) | 2 and 1 fins | 4 and 2 fins |
| coarse cell, first inverter | 1 fin, 40 nm | 6 fins, 100 nm |
| coarse cell, output inverter | 3 fins | 5 fins |
| hold cell, first stage | 1 + 2 fins over 3, 40 nm | 6 + 12 fins over 18, 100 nm |
| hold cell, output inverter | 3 fins | 5 fins |

The first inverter's length keeps the coarse step near 20 ps at tt. Its larger gate load on the
tap moves more of the step into device capacitance, so the step spreads less over the corners
(ss/ff 1.82 in place of 2.02), and the range at ff and the stop instant at ss both improve. The
clear devices stay at 3 fins (see "tdc: a heavier clr left the Vernier's fast line high after
power-up at ss"). The select
device is 3 fins and the one-hot gate is stronger, because a 6-fin select device delayed a late
select past tap j+4 at ss (see "tdc: 6-fin select devices made a late select miss tap j+4 at
ss"). In a chain of line cells with the tap's load (1 fF of wire, a latch input stage and a mux stack) at ff, the
hold cell steps 0.37 ps slower than a plain cell and the cell ahead of it 0.52 ps slower.

The sizes were chosen on the bench's own boundary decks, run from a development script at tt over
the same 12 seeds with the LSB fixed at 2.40 ps (schematic netlists of 39b61ea with the sizes
edited). The steps come from the same decks without
mismatch at each corner (tt 25 C 0.70 V, ss 125 C 0.665 V, ff -40 C 0.735 V). The kept version
is row 7 with the hold cell resized to match and 3-fin select devices.

| # | stacks (fins) | first inverter | output inverter (fins) | step tt / ss / ff (ps) | worst DNL (LSB) | rms (LSB) |
|---|---|---|---|---|---|---|
| 0 | 1 | 1 fin, 40 nm | 3 | 20.28 / 29.58 / 14.68 | -1.370 | 0.779 |
| 1 | 4 | 1 fin, 40 nm | 3 | 21.06 / - / - | 0.583 | 0.380 |
| 2 | 4 | 2 fins, 40 nm | 3 | 16.94 / 25.14 / 12.09 | -0.376 | 0.267 |
| 3 | 4 | 2 fins, 60 nm | 3 | 19.30 / 28.45 / 13.92 | -0.419 | 0.291 |
| 4 | 4 | 4 fins, 90 nm | 4 | 19.83 / 28.25 / 14.88 | 0.377 | 0.241 |
| 5 | 6 | 4 fins, 90 nm | 4 | 20.18 / 28.70 / 15.13 | 0.326 | 0.229 |
| 6 | 6 | 6 fins, 90 nm | 5 | 18.90 / 26.44 / 14.39 | 0.314 | 0.198 |
| 7 | 6 | 6 fins, 100 nm | 5 | 20.13 / 28.11 / 15.49 | 0.320 | 0.206 |
| 8 | 6 | 6 fins, 100 nm | 6 | 19.06 / 26.42 / 14.81 | 0.282 | 0.181 |

Rows 2 and 3 leave the range at ff under 480 ps. Row 6 does too, at 14.39 ps a step. Row 8
reads the lowest DNL, but its step at ss is 3.2 ps shorter than before, so the earliest tap j+4
comes about 13 ps earlier at ss against a strobe that opens at a fixed time after the sampling
clock, where the margin had been 11 ps. Row 7 takes 5.9 ps off those four steps at ss. In row 4
the switches give 0.18 LSB rms, the first inverters 0.15 and the output inverters 0.09, so more
fins on the stacks alone stop paying beyond 4 to 6.

**Results.** The `tdc_mc` bench (development run of de39fd7, schematic, tt) reads a DNL of 0.304 LSB
at the boundary (seed 4, -0.304), 0.202 LSB sigma over the seeds and 0.007 LSB without mismatch.
The Vernier's own worst DNL is unchanged at 0.252 LSB and the INL is 0.367 LSB, so the row reads
0.304 LSB. A seed costs at most 25.7 CPU-s (the boundary's two runs 1.4 CPU-s) and the run 310
CPU-s. With 6-fin select devices (e98704a) the same bench read 0.323 LSB (seed 10) and 0.198 LSB
sigma, at most 33.6 CPU-s a seed.

The `tdc` bench (development runs of de39fd7, schematic, wire loads at 1) reads the figures below.
The code at 1.5 ns is the range conversion's count and fine code. Its final code is read at
1.95 ns.

| corner | fine step (ps) | R | coarse step (ps) | range (ps) | code at 1.5 ns | final code | R1 residues (steps) | slip (steps) | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.397 | 8.52 | 20.29 | 666.6 | 34, 7 | 34, 7 | 1.028, 0.194 | 0.025 | 629 |
| ss | 3.266 | 8.94 | 28.24 | 923.9 | 34, 8 | 34, 8 | 1.039, 0.212 | 0.054 | 558 |
| ff | 1.843 | 8.53 | 15.64 | 517.0 | 34, 7 | 34, 7 | 1.034, 0.196 | 0.028 | 764 |

Before the change the same bench read fine steps of 2.40, 3.27 and 1.84 ps, R of 8.29, 8.98 and
7.89, ranges of 661.1, 969.0 and 480.9 ps, and at ss the code 34, 5 at 1.5 ns (see "tdc: the top
count's fine code settled after 1.5 ns at ss"). The range conversion at ss now settles by 1.5 ns, and
its interval is 45 ps shorter than before. The R1 pair's residues sit about 0.13 of a step higher
than before (0.900 and 0.064 at tt). The cause of that shift was not isolated. From these figures
a residue at the top of the window with tap_prev would read about (1.04 + 1) R + 3 = 21 codes at
ss, of 24 stages (an estimate, not a conversion). The largest tap_prev code
the bench read was 12 at tt and ss and 20 at ff. The zero code is 15.05, 16.79 and 13.22 LSB at
tt, ss and ff.

The three versions run in the benches are listed below (development runs, schematic; fine step,
R, range and R1 slip from the `tdc` bench at tt / ss / ff).

| version | tdc_mc worst, sigma (LSB) | fine step (ps) | R | range (ps) | slip (steps) |
|---|---|---|---|---|---|
| 1: e98704a, 6-fin stacks, 5-fin clear devices | 0.323, 0.198 | 2.397 / none / 1.842 | 8.44 / none / 8.56 | 667.9 / none / 515.8 | 0.027 / none / 0.031 |
| 2: version 1 with 3-fin clear devices | not run | 2.396 / 3.266 / 1.843 | 8.42 / 8.66 / 8.53 | 665.3 / 923.1 / 514.2 | 0.144 / 0.693 / 0.034 |
| 3: de39fd7, 3-fin select devices, stronger one-hot gate | 0.304, 0.202 | 2.397 / 3.266 / 1.843 | 8.52 / 8.94 / 8.53 | 666.6 / 923.9 / 517.0 | 0.025 / 0.054 / 0.028 |

Version 1 gave no figures at ss (see "tdc: a heavier clr left the Vernier's fast line high after
power-up at ss"), and version 2 read a late select at ss (see "tdc: 6-fin select devices made a
late select miss tap j+4 at ss"). Version 3 is kept. Its `model` run at tt reads a wider code near
zero than before (see "tdc: the select of the count below still conducted on its tap near the
lock point").
