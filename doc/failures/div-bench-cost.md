# div: the fmax search cost 148 CPU-s at tt

**Seen.** The first version of the raising search (14 runs at tt, 40.7 ns simulated with a 2 ps
step) took 148 CPU-s of its ngspice process at tt, over the bench's 120 CPU-s budget, which must
hold at ss. Scratch runs of one division (n = 10, tt, schematic) gave the costs below.

| deck | 4 GHz, 5.6 ns | 15 GHz, 1.5 ns |
|---|---|---|
| pulse source, kit DFFASRHQNx1 on div | 15.8 CPU-s, 3,072 points | |
| pulse source, 0.5 fF in place of the flip-flop | 10.6 CPU-s | 4.4 CPU-s, 1,046 points |
| smooth source vdd/2 (1 + tanh(4 sin 2 pi f t)), 0.5 fF | 10.2 CPU-s, 2,829 points | 3.6 CPU-s, 767 points |

**Cause.** The kit flip-flop on div is a parasitic netlist of 34 devices and about 600 nodes, as many
equations as the rest of the bench. The pulse source's corners cut the step to a tenth four times
a period, which at 15 GHz is a third more time points.

**Fix.** The PFD's clock pin is a 0.46 fF capacitor (DFFASRHQNx1 CLK in the kit Liberty at tt)
behind the front end's BUFx2. In the scratch runs ckv to div moved from 53.5 to 53.9 ps at 4 GHz,
and the divider's own power stayed 5.479 uW. The input is the smooth source above, which gave the
same ckv (20-80% rise 5.0 to 5.3 ps). The climb doubles the frequency from 4 GHz, and the n = 16
run is left out at a failing bisection point (n = 10 runs first).

**Stopped at ff.** At ff the div bench stopped on "timestep too small" in every search with a 2 ps
step, within its first five runs: at the first input inverter's NMOS drain (xi1.n_m0_d) with the
smooth and with the pulse source, at its output s1 with that inverter built of plain devices, and
at the source node itself once it was given 1 kohm and 0.15 fF. A scratch deck that repeats one of
these stops (4 GHz, n = 10 then n = 16 in one ngspice, as the bench runs them) stopped the same way
with `.option rshunt=1e12` and ran through with a 1.5 ps step; `method=gear` let one other stopped
case through and not a second. With 1.75 ps the ff search stopped in its fifth run. The bench takes
1.5 ps when the supply is above 0.72 V (ff), and s1 keeps its 0.15 fF of local wire. Two whole ff
searches have run through at 1.5 ps.

**Still over at ff.** The 1.5 ps step and ff's higher fmax (more passing points, 18 runs) make ff
the costliest corner. div bench, schematic, whole search: 82.9 CPU-s at tt and 128.1 at ff, over
the 120 CPU-s budget by 8 (machine load about 6 to 8 on 8 cores). A 0.5 GHz bisection resolution
would end the ff search one passing point (about 9 CPU-s) earlier.
