# tdc: the front end's conversion cost, before and after the lean TDC

## 1. Design

The coarse start line now stops once the replica line has run its length. The line's 40 cells sit in
five segments of eight, each returning its first-stage pull-downs through an 8-fin footer. When the
last replica cell rises (about 9 cells after stop) the footers turn off. A cell that the edge has
passed keeps its state, and the edge goes no further than about j + 9 cells, so in lock (count 1 or
2) the line stops after about 11 cells instead of 40. The replica line has the same footer, always
on, so tau_c stays matched. clr turns the footers on again. At ff the passed cells of the segment
where the line stops did not keep their state, so the footers were later replaced by hold cells
at cells 16, 24 and 32, and every passed cell is now a static buffer
(doc/failures/tdc-coarse-stopped-line-sag.md).

The sampling latches moved from `tdc_coarse` into `tdc_sel`, so the decode needs no more ports than
a subcircuit may carry. The 35:1 mux is a precharged node pulled down by one stack a count (select
on top, tap below), so the mux load is the same for every count. The mux node precharges until the
select-valid strobe, and clr closes the strobe, so res_a and res_b fall with the rest of the clear.
The dummy mux is the same node with two steered stacks and the 33 off drains lumped. The clear
generator (`tdc_clr_gen`) is two slow stages of the team's own devices in place of ten kit hold
buffers.

## 2. Results

All figures come from scratch decks of `pll_front` in loop conditions (schematic netlists, ngspice
45, one thread, on the shared 8-core machine): static controls, ref and div from PWL sources through
kit buffers, four conversions 4 ns apart in one transient from a saved state, 20 ps maximum step,
`chgtol=1e-17`. The old pfd netlist (without the div delay) and the Vernier as netlisted before its
resize were used in both versions. The interval at the TDC was 25 to 34 ps at tt, 38 to 67 ps at ss
and 19 to 25 ps at ff. A conversion's CPU time is the run's CPU time shared out by accepted time
points, because stopping and resuming the transient met "Timestep too small" at the stop instant.

The transistor count by block is listed below (kit cells counted by their transistors).

| block | before | after |
|---|---|---|
| `tdc_clr_gen` | 118 | 28 |
| `pfd` | 112 | 112 |
| `cal_mux` | 110 | 110 |
| `tdc_coarse` | 704 | 314 |
| `tdc_sel` | 400 | 725 |
| `tdc_vernier` | 564 | 564 |
| pfd, cal_mux and tdc | 1,890 | 1,825 |

The cost of one conversion after the first is given in the next table. Time points include the
rejected ones.

| corner | time points before | CPU-s before | time points after | CPU-s after |
|---|---|---|---|---|
| tt | 2,244 | about 166 | 1,936 (1,383 accepted) | 141 |
| ss | 1,931 to 1,956 (1,390 accepted) | 155 to 157 | 1,655 (1,209 accepted) | 122 |

The budget of 15 CPU-s at tt and 21 at ss is not met. At ff a conversion took 1,545 accepted points
and about 166 CPU-s, and that deck stopped with "Timestep too small" in its fourth conversion, 0.5
ns after the ref edge, while the Vernier was converting. Where the accepted points of a tt
conversion go after the change is shown below.

| stretch | accepted points | step |
|---|---|---|
| ref edge through the buffers, pfd and the coarse line until res_a | about 190 | 2 ps |
| Vernier, from res_a until about 220 ps later | about 440 | 0.4 ps |
| clear, from clr rising until about 400 ps later | about 600 | 0.5 to 1 ps |
| quiet stretches | about 150 | 20 ps (the ceiling) |

The line stop removed the 0.7 to 1.1 ns tail in which the old line ran to its end (about 175
points), and the clear generator's kit cells went with their activity after each ref edge. The same
tt deck was run once more with the Vernier replaced by 2 fF on res_a and res_b and on clr. A
conversion then took 583 accepted points (about 230 for the conversion, 150 for the clear and the
rest at the ceiling) and about 36 CPU-s. The Vernier's own conversion and clear thus account for
about 800 of the 1,383 points.

## 3. Checks

The codes were read 20 ps before ref falls. Every conversion read a clean thermometer in both q_c
and q_f, and within a count the fine code rose with stop - start.

| corner | stop - start (ps) | count | res_b - res_a (ps) | fine count |
|---|---|---|---|---|
| tt | 25.03 | 1 | 3.75 | 4 |
| tt | 26.65 | 1 | 5.33 | 5 |
| tt | 28.67 | 1 | 7.52 | 6 |
| tt | 33.66 | 1 | 12.35 | 8 |
| ss | 38.10 | 1 | 6.39 | 5 |
| ss | 39.99 | 1 | 8.49 | 5 |
| ss | 42.22 | 1 | 10.71 | 6 |
| ss | 67.11 | 2 | 4.89 | 4 |
| ff | 18.77 | 1 | 3.30 | 4 |
| ff | 20.80 | 1 | 5.25 | 5 |
| ff | 24.66 | 1 | 9.27 | 7 |

With tap_prev high the tt deck read every residue 20.9 to 21.0 ps larger (one replica cell) and
every fine code 8 higher, and res_a left at the same time as in the normal reading.

The R1 race was read from the one-hot selects, the strobe and the selected tap (times after stop
rises). The last change of any select is compared with the opening of the strobe and the rise of
tap[j+5].

| corner | last select change (ps) | strobe opens (ps) | tap[j+5] rises (ps) |
|---|---|---|---|
| tt | 60 to 75 | 104 | 126 to 135 |
| ss | 107 to 135 | 156 | 190 to 196 |
| ff | 39 to 47 | 72 | 93 to 99 |

The coarse step from taps 1 to 9 was 21.0 ps at tt, 30.7 ps at ss and 15.3 ps at ff, so 35 counts
span 536 ps at ff. The tdc bench had read 20.3, 30.1 and 14.7 ps for the first cut, so the footers
and the changed tap load add 0.6 or 0.7 ps. The line stopped 193 ps after stop at tt, 276 ps at ss
and 144 ps at ff, with tap 10 or 11 the last to rise. From about 0.6 ns after the edge until ref
falls, and again after the clear, the step sat at the 20 ps ceiling. clr was high from 224 to 522 ps
after ref fell at tt, from 318 to 731 ps at ss and from 164 to 387 ps at ff (before: 318 to 728 ps
at tt and 462 to 1,062 ps at ss).

## 4. Open

The conversion budget needs the Vernier's conversion and clear to cost far fewer points. Without the
Vernier the rest of the front end costs about 36 CPU-s at tt, of which the 20 ps ceiling in the
quiet stretches takes about 150 points. The guide of about 1,300 transistors for pfd, cal_mux and
tdc is not met (1,825). tau_c at ss (30.7 ps) is still over its 28 ps budget, as the note "tdc: the
coarse step is 30 ps at ss, over the 28 ps budget" describes. The tdc bench was not run here.
