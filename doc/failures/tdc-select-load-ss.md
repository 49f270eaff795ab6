# tdc: 6-fin select devices made a late select miss tap j+4 at ss

**Seen.** With the mux stacks at 6 fins for both devices, the `tdc` bench at ss (development run
of branch dnl at e98704a with 3-fin clear devices, schematic) read the R1 pair's low count with a
residue of 0.354 of a coarse step where about 1.07 was due, a slip of 0.69 steps. tt read a slip
of 0.14 steps and ff 0.03 (0.03, 0.02 and 0.015 before the change).

Short decks of the same netlist at ss, the bench's deck run to 1.1 ns with conversion 0 placed at
dt, read the times below (ps from the start of the ref source's edge). tap j+4 is the residue tap of
the count read. mx normally falls about 12 ps after that tap.

| dt (ps) | count | tap j+4 | mx falls | res_a | res_b | residue |
|---|---|---|---|---|---|---|
| 31.0 | 2 | 698.5 | 711.0 | 734.9 | 761.2 | 26.2 |
| 31.8 | 3 | 726.8 | 769.8 | 793.6 | 761.9 | -31.7 |
| 32.2 | 3 | 726.9 | 746.7 | 770.5 | 762.3 | -8.2 |
| 32.6 | 3 | 726.5 | 738.5 | 762.4 | 762.7 | 0.3 |
| 33.0 | 3 | 726.6 | 738.3 | 762.2 | 763.1 | 0.9 |

**Cause.** Within about a picosecond of the count boundary, tap j meets the latches' sampling
edge and its latch resolves late, so the select of count j rises late. Each select now drove a
6-fin gate through two 2-fin P devices in series, an edge the gate's drive set (a stronger gate
moved it 14 ps earlier, below). The shorter coarse step at ss (28.2 ps against 29.5) also brings
tap j+4 about 5 ps earlier after the sampling instant. The late select then set res_a instead of
its tap. On the same deck the sizes before the change read no late select at dt = 29 to 37 ps
in steps of 1 to 2 ps, which does not bound their window.

**Fix.** The select device is 3 fins and the tap device stays at 6. The one-hot gate's series P
devices are 4 fins and the inverter that makes qb is 2 fins. At dt = 29 ps (count 2, ss) the
select rose at 659.4 ps with the 6-fin select device, 653.1 ps with a 3-fin select device and
3-fin P devices, 644.0 ps with the kept sizes and 645.3 ps with the kept gate on a 6-fin select
device, against tap j+4 at 698.6 ps. The dummy mux's idle-drain device follows the select device
(99 fins). The boundary decks of `tdc_mc` (development script, tt, 12 seeds, LSB fixed at
2.40 ps) read a worst DNL of 0.298 LSB and 0.211 LSB rms with the 3-fin select device, against
0.323 and 0.198 sigma from the bench with 6 fins.

With these sizes the `tdc` bench (development runs of de39fd7, schematic) reads R1 pair residues
of 1.028 and 0.194, 1.039 and 0.212, and 1.034 and 0.196 steps at tt, ss and ff, with slips of
0.025, 0.054 and 0.028 steps.
