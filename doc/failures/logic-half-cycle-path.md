# Control logic: the half-cycle path from the TDC register missed setup

**Seen.** The TDC register in `loop_core` takes the reading on the falling reference edge and the
integrator and fine code take the filter's result on the next rising edge, 2 ns later. In the
stock flow's synthesis of `adpll_ctrl` (its synthesis step with the flow's `config.mk`, then
OpenSTA on the netlist with the slow RVT Liberty, ideal clocks, the flow's SDC with its 5%
derate, no wires) that path missed setup by 2.07 ns. The worst path ran through both population
counts, the 6 × 13 bit product j·R, the sign and the offset, the 20 × 24 bit product e·β, its
rounding, the 38-bit sum with the integrator, the rounding to a code and the rail compares.
The same run shows a second group of half-cycle paths, from the TDC register through the
decoded e into the sequencer, band search and lock detector, missing by 0.80 ns.

**Cause.** Two multipliers and three carry-propagate adders were in series inside half a
reference cycle, and only the first multiplier's inputs came from the TDC register.

**Fix.** The filter no longer multiplies e. Because e = ±(j·R + 256·f − 768) − offset exactly,
e·gain is the sum of six rows of j's bits times R·gain, five rows of f's bits times 256·gain and
a fixed term that holds offset·gain, 768·gain and the integrator. The two roundings fold into
that sum (256·I is a multiple of 256, and floor(floor(x / 256) / 2^20) = floor(x / 2^28)), so
one carry-save sum and one adder give the code and another gives the integrator. R·gain and
offset·gain depend on registers only and are formed on full-cycle paths. Nothing new is
registered, so the latency, the gear shift and an OFFSET write act in the same cycle as before.
The decode forms e the same way, with the sign applied row by row, and both the counts and the
sums use carry-save trees with a Kogge-Stone final adder written out in the RTL.

The new arithmetic equals the old one bit for bit while the decoded e does not wrap, which
holds for every reading when |OFFSET| ≤ 747 LSBs. `tests/rtl/tb_core_exact.sv` runs
`loop_core` beside a copy of the previous decode and filter for 10,000 cycles, with every
setting and reading random or at an edge value in every cycle, and compares e, j, f, the code
and the integrator. Two planted faults (`tests/faults/loop_filter_*.patch`) are caught by it.

**Result.** The table below gives the worst setup slack of the scratch runs described above,
made from commit 1769d26 (previous logic) and commit 2e8f90a (this fix). The LVT rows of the fix
come from an earlier copy of the same logic with other signal names, which gave −1.075 ns with
RVT. The figures come from the synthesized netlist at the slow corner with ideal clocks, not
from a layout.

| Liberty (`ASAP7_USE_VT`) | logic      | cells  | area (µm²) | filter (ns) | e paths (ns) |
|--------------------------|------------|--------|------------|-------------|--------------|
| RVT (flow's setting)     | previous   | 17,491 | 2,209      | −2.066      | −0.799       |
| RVT (flow's setting)     | this fix   | 27,863 | 3,393      | −1.011      | −0.735       |
| RVT LVT                  | previous   | 17,944 | 2,244      | −1.082      | −0.258       |
| RVT LVT                  | this fix   | 28,189 | 3,449      | −0.265      | −0.248       |
| LVT                      | this fix   | 27,394 | 3,351      | −0.272      | −0.052       |

The fix halves the miss at a cost of about half again the logic's area, because the two gains
are now multiplied by R and by the offset as well. The worst path (RVT) now takes 2.98 ns
instead of 4.03 ns. Of that, 0.11 ns is the register, 0.74 ns the 40-bit population count,
0.37 ns the carry-save rows, 1.6 ns the final adder with the saturation test and 0.16 ns the
integrator's multiplexer. The mapper turns the written-out Kogge-Stone adder into a chain of
about 33 cells. An intermediate version that left the final adders to Yosys gave
−0.936 ns with RVT, and a 400 ps mapping target in place of 1 ns gave the same netlist. Neither
the restructure nor the faster cells alone closes the path, and the e paths into the
sequencer need their own work.
