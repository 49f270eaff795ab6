# tdc: at ff the stopped coarse line's taps sagged and fell, and the transient stopped

**Seen.** The tdc bench at ff stopped on "Timestep too small" at 12.859 ns, 0.56 ns after the ref
edge of conversion 3 (dt = 5 ps, count 1), with chgtol 1e-17 and with 1e-18 alike. A scratch run
of the same deck, writing every node from 12.55 ns, showed the coarse line's segment of cells 8 to
15 after the line had stopped (run fell at about ref + 0.27 ns). The segment's footer node (seg1)
floated up to 0.32 V, and the first-stage outputs (mid) of cells 8 to 11, whose pull-downs are
on, followed it. Taps 8 to 10, which the edge had passed, and tap 11, which had just reached
0.67 V, sagged to 0.61 V by ref + 0.39 ns and to 0.48 V by ref + 0.54 ns. Cell 12 had been
caught half-way (its mid stayed at 0.33 V), so tap 12 crept up from 0 V to the same level. All
five taps then fell together, and the step at the 20 ps ceiling could not follow that fall.

**Cause.** When the footers turned off, a passed cell's first stage was held low only through the
footer node it shared with the rest of its segment, and that node floated. The cell that was
switching at that moment shared its charge with the node, and every passed cell of the segment
then sat at a mid-rail input. A residue tap inside the sagging segment, or the mux stacks and
latch inputs on those taps, would have seen 0.5 V levels for up to 2 ns.

**Fix (circuit).** The segment footers and the replica line's footer are gone, and every line
and replica cell is a plain two-inverter buffer with its pull-downs on vss. Cells 16, 24 and 32
are hold cells (`tdc_coarse_hold`). In a hold cell the first-stage pull-down is a 2-fin device
over a 3-fin 2x-length device gated by `run`, with a hold pair driven by the cell's own output:
a 1-fin N in parallel with the `run` device, and two 1-fin P devices in series from vdd through
`run` and the output to mid. When `run` falls, an edge that has passed a hold cell runs on to the
next hold cell and stops there. The stopped hold cell keeps its mid high through the P pair, a
passed hold cell keeps its mid low through the output-gated N, and every other cell is a static
buffer, so no node floats until `clr`. An edge that meets a hold cell as `run` falls either
passes or stops, and both ends are static. In lock (count 1) the line now stops after 16 taps
instead of 10 or 11, while the Vernier is still converting. `tdc_coarse` has 320 transistors in
place of 314 (six footers out, four devices more in each hold cell).

**Results of the fix.** The figures below come from scratch decks of `tdc_coarse` and `tdc_sel`
(schematic netlists, 1 fF on every tap, `q_c`, `sdly`, `ck`, `ckb`, `stbn`, `res_a` and
`res_b`), with start, stop and clr from sources through two kit inverters, 5 ps ceiling and
chgtol 1e-18. Stop came 25 ps after start, which gives count 1, and a second conversion with stop
0.9 ns after start gave the step of every cell. The hold figure is the largest distance of any
tap, `mid` or `q_c` from its rail between stop + 0.6 ns (0.4 ns at tt and ff) and stop + 2 ns.

| corner | taps high | largest distance, taps | largest distance, mid | plain cell step | hold cell step | cells either side | replica step |
|---|---|---|---|---|---|---|---|
| tt | 16 | under 0.1 mV | 1.6 mV | 20.18 ps | 19.76 ps | 20.32 ps | 20.17 ps |
| ss | 16 | 0.2 mV | 2.5 mV | 29.57 ps | 29.19 ps | 29.76 ps | 29.54 ps |
| ff | 16 | under 0.1 mV | 0.3 mV | 14.64 ps | 14.11 ps | 14.75 ps | 14.64 ps |

The old line in the same deck at ff stopped with 9 taps high and tap 11 rising 187 ps after stop.
Tap 8 then sagged by 0.31 V, and the mids of the stopped segment left their rails by up to the
full supply. Its cells stepped 15.31 ps, and the first cell of each segment 15.17 ps. The
hold cell's step lies within 0.6 ps of a plain cell's at every corner, and over the three cells
around it the line differs from plain cells by -0.1 ps at tt, -0.2 ps at ss and -0.3 ps at ff.
The plain cell is 0.7 ps (4%) faster at ff than with a footer, and the replica line still
matches it within 0.03 ps.

The race between `run` and an edge at cell 16 was run at ff with stop 120, 124 and 128 ps after
start. At 120 ps `run` fell 7 ps after tap 15 rose, and cell 16 stopped the edge with 16 taps
high. At 124 ps `run` fell 3 ps before tap 16 crossed half the supply, and the edge passed and
stopped at cell 24 (24 taps high). At 128 ps it passed as well. In all three runs every tap and
mid sat within 0.1 mV of its rail from stop + 0.6 ns to stop + 2 ns.

**Step ceiling.** With the line static once stopped, the front end's ceiling is back at 20 ps
(`FRONT_TMAX` in the loop's block measurements and `tmax` in the tdc bench). The figures below
come from one conversion in loop conditions (`blocks.conversion` from `blocks.front_state`, dt = 5
ps, schematic netlists), run once at the 20 ps ceiling with chgtol 1e-17 and once at a 1 ps
ceiling with chgtol 1e-18.

| corner | stop - start, 20 ps | stop - start, 1 ps | residue, 20 ps | residue, 1 ps | codes (lead, q_c, q_f) | stage lags | stage steps |
|---|---|---|---|---|---|---|---|
| tt | 34.088 ps | 33.950 ps | 13.558 ps | 13.540 ps | 1, 1, 9 at both | within 0.07 ps | within 0.04 ps |
| ff | 23.574 ps | 23.549 ps | 8.772 ps | 8.748 ps | 1, 1, 8 at both | within 0.09 ps | within 0.03 ps |

The cost of that conversion is given in the next table, for the old line at the 5 ps ceiling and
for the fixed line at 10 and 20 ps, on the shared machine (CPU seconds inflate with its load).

| corner | ceiling | time points | iterations | CPU-s |
|---|---|---|---|---|
| ff, before the fix | 5 ps | 1,247 (920 accepted) | 4,024 | 138 |
| ff | 10 ps | 1,134 | 3,673 | 84 |
| ff | 20 ps | 1,094 (787 accepted) | 3,581 | 106 |
| tt | 20 ps | 950 (698 accepted) | 3,148 | 108 |
| ss | 20 ps | 824 (598 accepted) | 2,749 | 83 |

At ff the fixed line at 20 ps takes 12% fewer time points and 11% fewer iterations than the old
line at 5 ps. None of these runs stopped or was retried, and neither did conversions at dt = -10
and 10 ps at tt (938 and 937 points) and at ss (830 and 821 points) with the 20 ps ceiling. The
mean stage step of the Vernier read 0.16% (ff) and 0.18% (tt) short of the 1 ps run, and the 1 ps
runs took 2,509 points at ff and 2,268 at tt. The 10 ps run read stop - start and the residue 0.05
ps long at ff, so it is neither closer to the 1 ps run nor cheaper than 20 ps.

**tdc bench.** `signoff sim signoff/pll.toml tdc --corner ff --at wire=1.0` (schematic, the
fixed line, 20 ps ceiling) ran all ten conversions without a stop, on the shared machine at a load
of about 13. The figures beside it are those of the old line at 5 ps in the note "tdc bench: 45
CPU-minutes a corner against a budget of 6" (`--at wire=1.0`, schematic, quieter machine). The
same run of the old line at 5 ps made here on the loaded machine reached the tool's 75-minute
limit after the range conversion's placement (57 CPU-minutes) and gave no figures.

| figure | old line, 5 ps | fixed line, 20 ps |
|---|---|---|
| time points (accepted) | 37,243 (28,174) | 32,771 (23,709) |
| accepted points of a conversion | 2,720 to 2,820 | 2,232 to 2,359 (range conversion 2,894) |
| CPU-s | 2,161 | 3,929 |
| fine_step_ps | 1.79 | 1.799 |
| gain_zero_ratio | 0.996 | 0.993 |
| flat_max_lsb | 1.04 | 1.048 |
| coarse_step_ps | | 14.614 |
| range_ps | 504 | 481.0 |

The range fell with the coarse step, which is 0.7 ps shorter at ff without the footers, and now
meets the 480 ps that ff needs with 1 ps to spare. The coarse step at ss (29.6 ps in the line
deck) is still above its 28 ps budget, as the note "tdc: the coarse step is 30 ps at ss, over
the 28 ps budget" describes. The tdc bench at tt and ss and the loop bench were not run with the
20 ps ceiling.
