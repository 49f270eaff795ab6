
## 5 Results

Every figure of this section comes from one run of the project's CI (`.ci/run`) on a clean
clone of commit 82172da, in a fresh Python environment with an empty HOME. The analog blocks
were simulated as schematics with estimated wire loads, and no figure comes from an extracted
layout. A figure marked "model" comes from the edge-by-edge model fitted at its corner to that
run's own block simulations, and a figure marked "logic bench" from the RTL in Icarus with the
model around it. The README of the repository gives the run's other figures and its cost.

### 5.1 Corners

The corners below were simulated. Resistors, capacitors and wire loads scale with the corner.

| Corner | Process | Supply  | Temperature | Resistors and capacitors |
|--------|---------|---------|-------------|--------------------------|
| tt     | typical | 0.70 V  | 25 °C       | nominal                  |
| ss     | slow    | 0.665 V | 125 °C      | +15%                     |
| ff     | fast    | 0.735 V | −40 °C      | −15%                     |

The closed loop is shown on transistors by two runs at each corner, because a whole settling
run on transistors would take well over 30 minutes a corner. Run (a) settles the loop from
9 LSB of phase error with the PFD, calibration multiplexer and TDC on transistors, the logic's
RTL, and a behavioural DCO and divider fitted to their benches at that corner. Run (b) puts
every analog block on transistors for 11 reference cycles, started in lock at N = 16 with a
10 ps step of the reference phase, and shows the count and the sign of the correction.

### 5.2 Specification rows

The table below gives every row of the specification with its worst figure over the corners it
is judged at. Rows marked "stretch" are printed and gate nothing. The last five rows are the
project's own, for the DCO at the slow-cold crossing and with fast devices at 125 °C and
0.735 V, and for the clock gate.

| Row                                                              | Limit              | Worst     | Corner | Range over corners | Source     | Status       |
|------------------------------------------------------------------|--------------------|-----------|--------|--------------------|------------|--------------|
| DCO lowest frequency, lowest band and code                       | at most 2.5 GHz    | 1.823 GHz | ff     | 1.014 to 1.823     | schematic  | met          |
| DCO highest frequency, highest band and code                     | at least 4 GHz     | 4.814 GHz | ss     | 4.814 to 7.743     | schematic  | met          |
| least overlap of adjacent bands, in % of a band's span           | at least 10%       | 37.81%    | ss     | 37.81 to 48.99     | schematic  | met          |
| fine Vernier step                                                | at most 4 ps       | 3.266 ps  | ss     | 1.843 to 3.266     | schematic  | met          |
| TDC DNL, worst of 12 mismatch seeds                              | at most 0.5 LSB    | 0.304 LSB | tt     | tt only            | schematic  | met          |
| fine Vernier step, every wire load doubled (stretch)             | at most 4 ps       | 3.600 ps  | ss     | 1.953 to 3.600     | schematic  | met          |
| highest divider input, N = 10 and N = 16                         | at least 5 GHz     | 10.25 GHz | ss     | 10.25 to 21.75     | schematic  | met          |
| duty cycle at the 40 fF load, 4.0 GHz (stretch)                  | 45 to 55%          | 50.82%    | tt     | 50.57 to 50.82     | schematic  | met          |
| closed loop reaches and holds lock, tt                           | locks              | locks     | tt     | tt only            | schematic  | met          |
| closed loop reaches and holds lock, every corner                 | locks              | locks     | all    | locks at all       | schematic  | met          |
| static phase error at the PFD inputs, no trim                    | at most 15 ps      | 4.15 ps   | ff     | 1.35 to 4.15       | schematic  | met          |
| reference spur at `clk_out`                                      | at most −30 dBc    | −66.39 dBc | tt    | tt only            | schematic  | met          |
| model against transistors, phase-step response                   | at most 20%        | 10.22%    | ff     | 3.80 to 10.22      | schematic and model | met |
| closed-loop −3 dB bandwidth after normalisation                  | 8 to 12 MHz        | 8.947 MHz | ff     | 8.947 to 9.888     | model      | met          |
| jitter-transfer peaking after normalisation                      | at most 1.5 dB     | 0.740 dB  | ff     | 0.166 to 0.740     | model      | met          |
| lock time from reset release                                     | at most 2 µs       | 1.164 µs  | ff     | 1.100 to 1.164     | model      | met          |
| relock time after an N write, 4.0 to 2.5 GHz and back            | at most 2 µs       | 1.196 µs  | ss     | 1.132 to 1.196     | model      | met          |
| divider's highest input over the DCO's highest frequency         | at least 1.1       | 2.127     | ss     | 2.127 to 2.808     | model      | met          |
| integrated jitter 10 kHz to 125 MHz at 4.0 GHz, estimate         | at most 5 ps rms   | 1.320 ps  | tt     | 1.280 to 1.320     | model      | met          |
| integrated jitter, estimate (stretch)                            | at most 4 ps rms   | 1.320 ps  | tt     | 1.280 to 1.320     | model      | met          |
| whole-loop power at 4.0 GHz, transistors and synthesised logic   | at most 32 mW      | 1.788 mW  | tt     | tt only            | schematic and synthesised logic | met |
| whole-loop power (stretch)                                       | at most 20 mW      | 1.788 mW  | tt     | tt only            | schematic and synthesised logic | met |
| failed checks of the logic bench                                 | 0                  | 0         |        |                    | logic bench | met         |
| cases run by the logic bench                                     | at least 5         | 25        |        |                    | logic bench | met         |
| output bits unknown after reset                                  | 0                  | 0         |        |                    | Icarus     | met          |
| worst setup slack, slow and fast corners, 5% derate              | at least 0 ns      | −1.043 ns | slow   | −1.043 to 0.412    | extracted layout | missed, open |
| worst hold slack, slow and fast corners, 5% derate               | at least 0 ns      | 0.027 ns  | fast   | 0.027 to 0.067     | extracted layout | met |
| violations after detailed routing                                | 0                  | 0         |        |                    | extracted layout | met |
| DCO highest frequency at ss, −40 °C, 0.665 V                     | at least 4 GHz     | 4.148 GHz | ss cold | ss cold only      | schematic  | met          |
| DCO lowest frequency at ff, 125 °C, 0.735 V                      | at most 2.5 GHz    | 2.214 GHz | ff hot | ff hot only        | schematic  | met          |
| narrowest `clk_out` pulse from the fall of `oe` through the ring's stop | at least 0.45 DCO periods | 0.4947 | tt | 0.4947 to 0.4969 | schematic | met |
| `clk_out` rising edges after the clock gate closed               | 0                  | 0         | all    | 0                  | schematic  | met          |
| `clk_out` left high after the ring's stop                        | 0                  | 0         | all    | 0                  | schematic  | met          |

The lock time includes the band search and both normalisations. Integrated jitter is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. It combines the ring's impulse sensitivity function, the devices' noise from
`.noise`, the DAC's noise, the quantisation of the DCO and the TDC, and a reference floor of
−150 dBc/Hz at 250 MHz (an assumption), integrated through the closed loop. The reference spur
is read from the output's edges with one ideal supply for every block, so it shows only the
fine code's dithering.

### 5.3 Figures at each corner

The table below gives further figures of the same run at each corner.

| Figure                                                   | tt                  | ss                  | ff                  | Source    |
|----------------------------------------------------------|---------------------|---------------------|---------------------|-----------|
| fine Vernier step (ps)                                   | 2.40                | 3.27                | 1.84                | schematic |
| TDC range (ps), settled 1.5 ns after the ref edge        | 667                 | 924                 | 517                 | schematic |
| coarse/fine weight R                                     | 8.52                | 8.94                | 8.53                | schematic |
| band and fine code in lock at 4.0 GHz                    | 9, 328              | 3, 158              | 19, 387             | model     |
| fine gain g (ppm a code)                                 | 80.2                | 71.9                | 83.3                | model     |
| DCO period in Vernier steps r (LSB)                      | 101.9               | 72.8                | 135.5               | model     |
| beta, alpha (codes a LSB)                                | 1.263, 0.0197       | 1.970, 0.0308       | 0.913, 0.0143       | model     |
| run (a): lock cycle, static phase error                  | 16, 1.35 ps         | 23, −3.29 ps        | 16, 4.15 ps         | schematic |
| run (b): DCO periods in each divider period              | 16                  | 16                  | 16                  | schematic |
| run (b): error after the 10 ps step, at cycle 10 (LSB)   | −4.6, −0.6          | −2.6, −0.6          | −8.0, −2.4          | schematic |
| run (b): reference spur (dBc)                            | −66.4               | −71.2               | −66.8               | schematic |
| model against run (a), against run (b) (%)               | 3.8, 3.1            | 5.0, 2.9            | 4.5, 10.2           | schematic and model |
| bandwidth (MHz), peaking (dB)                            | 9.60, 0.37          | 9.89, 0.17          | 8.95, 0.74          | model     |
| lock time from reset release (µs)                        | 1.116               | 1.100               | 1.164               | model     |
| integrated jitter at 4.0 GHz, estimate (ps rms)          | 1.32                | 1.28                | 1.30                | model     |
| DCO phase noise at 1 MHz, 4.0 GHz, estimate (dBc/Hz)     | −87.2               | −87.8               | −86.9               | model     |
| narrowest `clk_out` pulse after `oe` falls (DCO periods) | 0.4947              | 0.4969              | 0.4950              | schematic |

In run (b) the correction had the right sign at every corner and the error stayed within the
8 LSB lock window. At ff its error after the step, −8.0 LSB, lies exactly on the window's edge. The
bandwidth is judged at a 10 ps reference phase modulation, about four LSB. At smaller
modulations the TDC's quantisation makes the detector partly bang-bang, and the same run read
15.02 / 8.75 / 11.64 MHz at tt / ss / ff for a 2 ps modulation.

### 5.4 Open items

The items below are open. Each stands in `signoff/pending` with its reason and its best figure,
and no release is cut while one does.

| Item                    | Kind             | State                                                                 |
|-------------------------|------------------|-----------------------------------------------------------------------|
| flow setup slack        | row              | the half-cycle path into the fine code misses by 1.043 ns at the slow corner (section 8) |
| model-row circuit fault and layout fault | part | both run only in a release run and have not been run by the faults check |
| tdc_zero_select         | design           | near zero a conversion can read one coarse step high, seen once in run (a) at tt and ss, which moved lock to cycle 23 |
| dac_noise               | design           | the DAC's noise on the ring's supply exceeds the ring's own noise at 1 MHz (−86.9 against −94.8 dBc/Hz at tt, a development run of the model bench), while the DCO meets its own budget of −84 dBc/Hz |
| tdc_zero_slow_cold      | design           | at ss, −40 °C, 0.665 V the model's near-zero conversion stops its bench, so no model row is measured at that crossing |
| zero_reading_step_ff    | simulation       | at ff the model bench's zero conversion reads the residue 5.4 ps short of a run at a finer time step, and the model's transfer near zero rests on it |
| wire2x                  | margin           | with doubled wires the model's agreement at tt is missed (section 6), and the loop was not run at ss and ff |
| crossings               | tool             | the `dco` bench's passive crossings ran with the capacitor scale alone, because the sign-off tool cannot set the resistor scale there |
| dco_slow_pilot          | bench            | the `dco` bench gives no figure, rather than a missed row, for a ring far below its range |
| simulation budgets      | cost             | the TDC, model, loop, power, flow and logic benches take more CPU time than their budgets, and DCO_NORM with a band jump takes more cycles than its budget while lock time stays within its row |
