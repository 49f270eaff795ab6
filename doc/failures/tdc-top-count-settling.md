# tdc: the top count's fine code settled after 1.5 ns at ss

**Seen.** The `tdc` bench's range conversion (count 34, half a coarse step of residue) read
range_settled = 0 at ss. In the short deck below, the code read 1.5 ns after ref at ss was count 34
with fine code 2 of its final 8. The timeline comes from a short deck with the bench's front end
(sources through 200 ohm and kit inverters, pfd, cal_mux, the register-input loads, the same step
control and KLU), one conversion at dt = 0 for the placement and one range conversion placed as the
bench places it. Schematic netlists of main at 30ecfc8, wire = 1. Times are in ps after the start of
the ref source's edge, the instant from which the bench reads 1.5 ns.

| event | tt | ss | ff |
|---|---|---|---|
| ref at the pfd | 28 | 33 | 24 |
| start at the TDC | 124 | 173 | 91 |
| stop at the TDC | 820 | 1,195 | 595 |
| tap 33 (last counted tap) | 822 | 1,196 | 598 |
| ck (sampling clock) | 877 | 1,279 | 635 |
| hot34 (select of count 34) | 878 | 1,283 | 634 |
| select-valid strobe opens | 931 | 1,359 | 672 |
| tap 39 (residue tap) | 943 | 1,372 | 685 |
| mux node mx falls | 967 | 1,401 | 710 |
| res_a | 989 | 1,429 | 729 |
| res_b | 1,001 | 1,447 | 737 |
| first q_f high | 1,029 | 1,488 | 757 |
| last q_f high | 1,089 (code 8) | 1,552 (code 8) | 788 (code 7) |

The coarse step was 20.1, 29.5 and 14.6 ps. Each of these runs cost 3,715, 3,114 and 4,205 accepted
time points (1,602, 1,330 and 1,764 of them in the range conversion) and 484, 411 and 449 CPU-s on a
loaded machine.

**Cause.** The range at ff (481 ps) fixes the top count's interval, and at ss the coarse line is
2.02 times slower than at ff, so stop comes 1,195 ps after ref. After stop the code still needs the
wait for tap j+5 (177 ps after stop at ss), the mux node and its output gate (57 ps), the Vernier's
launch (21 ps), one slow stage a code (9.1 ps at ss, 74 ps to code 8) and the arbiter and its output
(29 ps). The five cells of the residue tap were the largest part. They had been kept so that the
strobe, 80 ps of ck at ss, opens after the select has settled. That strobe opened at the earliest
arrival of tap j+5 at ss (sampling instant plus 5 steps), so a residue near a full step could also
leave with the strobe.

**Fix.** The residue mux takes tap j+4, and res_b comes from sdly[4] (sdly[5] with tap_prev), so the
residue is unchanged to first order. The strobe is now taken from ckb through the clear NOR with
1-fin pull-ups, and the three inverters between ck and that NOR are gone. It opens between the
select (settled about 2.5 to 3 steps after the sampling instant for a tap that met it) and the
earliest tap j+4 (4 steps). Tap 39 and sdly[6] keep a stack gate as loads, and count 34 remains the
top count. This saves one coarse step after stop, 28 ps at ss.

The same deck with this change gave the timeline below (tt and ss from the first version of the
strobe, with 2-fin pull-ups, which opened about 5 ps earlier; ff from the kept version). The
strobe's position does not move res_a while it opens before the tap.

| event | tt | ss | ff |
|---|---|---|---|
| stop at the TDC | 820 | 1,195 | 595 |
| hot34 | 878 | 1,283 | 634 |
| strobe opens | 895 | 1,306 | 653 |
| tap 38 (residue tap) | 923 | 1,343 | 671 |
| res_a | 970 | 1,400 | 715 |
| res_b | 980 | 1,417 | 722 |
| last q_f high | 1,051 (code 7) | 1,525 (code 8) | 775 (code 7) |
| code at 1.5 ns | 34, 7 | 34, 5 | 34, 7 |

The residue at the Vernier's inputs moved by -1.0, -1.4 and -0.8 ps (10.4, 16.4 and 7.5 ps), so tt
reads code 7 where it read 8. With the kept strobe the margins, taken from the sampling instant
(stop plus the bench's ds), are 20 and 11 ps at ss and ff from the select of a tap that met the
sampling edge to the strobe, and 11 ps at both from the strobe to the earliest tap j+4 (ss from the
run of the attempt below, which has the kept strobe). At tt the kept strobe was not run on this
deck. The range conversion cost 1,585, 1,320 and 1,762 accepted points (1,602, 1,330 and 1,764
before) and 446, 318 and 487 CPU-s.

The `tdc` bench at ss (`signoff sim`, schematic, this change) read the range conversion as count 34
with code 5 at 1.5 ns and code 8 at 1.95 ns, so range_settled is still 0, with range 969.0 ps, fine
step 3.27 ps, R 8.98, a largest tap_prev code of 20, the pair's residues 0.085 and 0.891 of a step,
no falling step and a slip of 0.03 steps. The run took 8,797 accepted points (1,891 in the range
conversion) and 982 CPU-s. With doubled wires (coarse step 44.0 ps) the range conversion read count
26 at 1.5 ns and count 34 with code 0 at 1.95 ns, so its range is not read, while the fine step read
3.59 ps and R 11.89.

At ff the bench read range 480.9 ps, settled at 1.5 ns, fine step 1.84 ps, R 7.89, a largest
tap_prev code of 18, the pair's residues 0.062 and 0.902 of a step, no falling step and a slip of
0.015 steps, in 11,430 accepted points (2,415 in the range conversion) and 1,044 CPU-s. With doubled
wires at ff the range read 636.4 ps, settled, with a fine step of 1.95 ps and R 9.85.

At tt the bench read range 661.1 ps, settled at 1.5 ns, fine step 2.40 ps, R 8.29, a largest
tap_prev code of 19, the pair's residues 0.064 and 0.900 of a step, no falling step and a slip of
0.019 steps, in 10,316 accepted points (2,251 in the range conversion) and 932 CPU-s. With doubled
wires at tt the range read 935.7 ps, settled, with a fine step of 2.59 ps and R 10.83.

**Tried and not kept.** On the same deck at ss, output inverters of the mux's gate at 3 and 6 fins
(from 2 and 4) left res_a where it was (within 0.2 ps). An arbiter output inverter of 4 fins (from
2) raised q_f 20.6 ps after the slow edge in place of 27.3 ps, so the last code came 6 ps earlier
(1,519 ps). It was not kept because the output inverter loads one side of the latch and so sets part
of the arbiter's offset (see "tdc_vernier: arbiter offset at the budget's edge"), and 6 ps does not
close the gap.

A chain of line cells with the tap's load (1 fF of wire, a latch input and a stack gate) gives the
coarse step's spread over the corners for other devices. The line's cell (slvt, 2x length, 1 and 3
fins) reads 19.9, 29.2 and 14.5 ps at tt, ss and ff (ss/ff 2.02). Cells of 2 and 4 fins read 1.98,
lvt cells 2.08 to 2.36 and rvt cells 2.24 to 2.56, so no device choice buys more than about 2% of
the line at ss.

**Open.** At ss the top count's code is still settled only about 25 ps after 1.5 ns (code 5 of 8 at
1.5 ns). With the range held at 480 ps at ff and the line's spread of 2.02, stop comes about 1,195
ps after ref at ss, and the 305 ps left must hold the sampling delay (15 ps), the residue tap (4.5
steps, 132 ps), the mux and its gate (57 ps), the launch (21 ps), the Vernier up to the code (74 ps)
and the arbiter (29 ps). The next steps would be a residue path with fewer gates between the mux
node and the Vernier's launch, or a faster arbiter output stage with its offset measured again.

**Closed.** The coarse cell with a 6-fin, 5x-length first inverter and a 5-fin output inverter (see
"tdc: mismatch at the lock point's coarse boundary") steps 28.24 ps at ss and 15.64 ps at ff
(ss/ff 1.81). The `tdc` bench at ss (development run of de39fd7, schematic) then reads the range
conversion as count 34 with code 8 at 1.5 ns, the same as at 1.95 ns, so range_settled is 1 with a
range of 923.9 ps. tt and ff also settle (666.6 and 517.0 ps). The ss run took 558 CPU-s.
