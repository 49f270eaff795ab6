# tdc_vernier: arbiter offset at the budget's edge

**What failed.** With 4-fin devices in the NAND latch arbiter, the input offset from threshold
mismatch was 0.254 ps sigma at tt (each device moved by +1 sigma of 20 mV/sqrt(fins) in turn,
the shifts of the tie point added in quadrature), 0.10 LSB: on the limit of the DNL budget, with
nothing left for the line stages.

**Cause.** The N stack (input device and feedback device) sets the race; each of its 4-fin
devices moved the tie by 0.12 to 0.14 ps per sigma. The P devices moved it by 0.02 ps or less.

**Fix.** N stack 8 fins, feedback P 4 fins, input P cut to 2 fins (it only clears the latch), so
the line sees about the same load as before. The offset is now 0.15 ps sigma (0.06 LSB).

**Redone for the current arbiter.** The qb dummy inverter was removed and the output inverter cut to
2 fins. The offset this adds, about 0.6 ps at tt, is the same in every arbiter, so it moves only the
bias. The tie point was found again with each device moved by +1 sigma in turn, from arbiter copies
0.0125 ps apart driven by ramps at the lines' edge rates (0 to 100% in 6.0 and 4.1 ps at tt, 8.6 and
5.9 ps at ss). The N stack devices moved the tie by 0.05 to 0.08 ps at tt and 0.09 to 0.11 ps at ss,
the feedback P devices by 0.05 ps or less, the others by 0.015 ps or less. The offset is 0.14 ps
sigma at tt and 0.20 ps at ss, 0.06 LSB at both.
