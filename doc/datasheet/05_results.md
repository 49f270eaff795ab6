
## 5 Results

Every figure of this section comes from one run of the project's CI (`.ci/run`) on a clean
clone of commit d494879, in a fresh Python environment with an empty HOME. The analog blocks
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
is judged at. Rows marked "stretch" are printed and gate nothing. The last four rows are the
project's own, for the DCO at the slow-cold crossing and for the clock gate.

| Row                                                              | Limit              | Worst     | Corner | Range over corners | Source     | Status       |
|------------------------------------------------------------------|--------------------|-----------|--------|--------------------|------------|--------------|
| DCO lowest frequency, lowest band and code                       | at most 2.5 GHz    | 2.204 GHz | ff     | 1.233 to 2.204     | schematic  | met          |
| DCO highest frequency, highest band and code                     | at least 4 GHz     | 4.815 GHz | ss     | 4.815 to 7.744     | schematic  | met          |
| least overlap of adjacent bands, in % of a band's span           | at least 10%       | 47.93%    | ss     | 47.93 to 59.56     | schematic  | met          |
| fine Vernier step                                                | at most 4 ps       | 3.266 ps  | ss     | 1.843 to 3.266     | schematic  | met          |
| TDC DNL, worst of 12 mismatch seeds                              | at most 0.5 LSB    | 0.304 LSB | tt     | tt only            | schematic  | met          |
| fine Vernier step, every wire load doubled (stretch)             | at most 4 ps       | 3.600 ps  | ss     | 1.953 to 3.600     | schematic  | met          |
| highest divider input, N = 10 and N = 16                         | at least 5 GHz     | 10.25 GHz | ss     | 10.25 to 21.75     | schematic  | met          |
| duty cycle at the 40 fF load, 4.0 GHz (stretch)                  | 45 to 55%          | 50.85%    | ss     | 50.62 to 50.85     | schematic  | met          |
| closed loop reaches and holds lock, tt                           | locks              | locks     | tt     | tt only            | schematic  | met          |
| closed loop reaches and holds lock, every corner                 | locks              | locks     | all    | locks at all       | schematic  | met          |
| static phase error at the PFD inputs, no trim                    | at most 15 ps      | 4.61 ps   | ff     | 0.93 to 4.61       | schematic  | met          |
| reference spur at `clk_out`                                      | at most −30 dBc    | −66.95 dBc | tt    | tt only            | schematic  | met          |
| model against transistors, phase-step response                   | at most 20%        | 14.30%    | ff     | 4.60 to 14.30      | schematic and model | met |
| closed-loop −3 dB bandwidth after normalisation                  | 8 to 12 MHz        | 8.397 MHz | ff     | 8.397 to 9.826     | model      | met          |
| jitter-transfer peaking after normalisation                      | at most 1.5 dB     | 0.491 dB  | ff     | 0.183 to 0.491     | model      | met          |
| lock time from reset release                                     | at most 2 µs       | 1.184 µs  | ff     | 1.100 to 1.184     | model      | met          |
| relock time after an N write, 4.0 to 2.5 GHz and back            | at most 2 µs       | 1.244 µs  | ff     | 1.128 to 1.244     | model      | met          |
| divider's highest input over the DCO's highest frequency         | at least 1.1       | 2.127     | ss     | 2.127 to 2.808     | model      | met          |
| integrated jitter 10 kHz to 125 MHz at 4.0 GHz, estimate         | at most 5 ps rms   | 1.388 ps  | tt     | 1.320 to 1.388     | model      | met          |
| integrated jitter, estimate (stretch)                            | at most 4 ps rms   | 1.388 ps  | tt     | 1.320 to 1.388     | model      | met          |
| whole-loop power at 4.0 GHz, transistors and synthesised logic   | at most 32 mW      | 1.800 mW  | tt     | tt only            | schematic and synthesised logic, CI run of 911bf45 | met |
| whole-loop power (stretch)                                       | at most 20 mW      | 1.800 mW  | tt     | tt only            | schematic and synthesised logic, CI run of 911bf45 | met |
| failed checks of the logic bench                                 | 0                  | 0         |        |                    | logic bench | met         |
| cases run by the logic bench                                     | at least 5         | 25        |        |                    | logic bench | met         |
| output bits unknown after reset                                  | 0                  | 0         |        |                    | Icarus     | met          |
| worst setup slack, slow and fast corners, 5% derate              | at least 0 ns      | −1.043 ns | slow   | −1.043 to 0.412    | extracted layout, CI run of 911bf45 | missed, open |
| worst hold slack, slow and fast corners, 5% derate               | at least 0 ns      | 0.027 ns  | fast   | 0.027 to 0.067     | extracted layout, CI run of 911bf45 | met |
| violations after detailed routing                                | 0                  | 0         |        |                    | extracted layout, CI run of 911bf45 | met |
| DCO highest frequency at ss, −40 °C, 0.665 V                     | at least 4 GHz     | 4.148 GHz | ss cold | ss cold only      | schematic  | met          |
| narrowest `clk_out` pulse from the fall of `oe` through the ring's stop | at least 0.45 DCO periods | 0.4945 | tt | 0.4945 to 0.4969 | schematic | met |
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
| band and fine code in lock at 4.0 GHz                    | 12, 509             | 4, 327              | 25, 507             | model     |
| fine gain g (ppm a code)                                 | 79.1                | 69.7                | 83.4                | model     |
| DCO period in Vernier steps r (LSB)                      | 103.4               | 73.8                | 134.1               | model     |
| beta, alpha (codes a LSB)                                | 1.261, 0.0197       | 2.005, 0.0313       | 0.922, 0.0144       | model     |
| run (a): lock cycle, static phase error                  | 23, −0.93 ps        | 23, −3.77 ps        | 16, 4.61 ps         | schematic |
| run (b): DCO periods in each divider period              | 16                  | 16                  | 16                  | schematic |
| run (b): error after the 10 ps step, at cycle 10 (LSB)   | −5.6, −1.6          | −2.6, −0.6          | −8.0, −1.6          | schematic |
| run (b): reference spur (dBc)                            | −67.0               | −74.1               | −67.7               | schematic |
| model against run (a), against run (b) (%)               | 3.1, 4.9            | 4.0, 4.6            | 3.7, 14.3           | schematic and model |
| bandwidth (MHz), peaking (dB)                            | 9.83, 0.32          | 9.64, 0.18          | 8.40, 0.49          | model     |
| lock time from reset release (µs)                        | 1.100               | 1.124               | 1.184               | model     |
| integrated jitter at 4.0 GHz, estimate (ps rms)          | 1.39                | 1.32                | 1.39                | model     |
| DCO phase noise at 1 MHz, 4.0 GHz, estimate (dBc/Hz)     | −86.6               | −87.6               | −86.5               | model     |
| narrowest `clk_out` pulse after `oe` falls (DCO periods) | 0.4945              | 0.4969              | 0.4953              | schematic |

In run (b) the correction had the right sign at every corner and the error stayed within the
8 LSB lock window. At ff its error after the step, −8.0 LSB, lies exactly on the window's edge. The
bandwidth is judged at a 10 ps reference phase modulation, about four LSB. At smaller
modulations the TDC's quantisation makes the detector partly bang-bang, and the same run read
8.78 / 12.14 / 10.52 MHz at tt / ss / ff for a 2 ps modulation.

### 5.4 Open items

The items below are open. Each stands in `signoff/pending` with its reason and its best figure,
and no release is cut while one does. The power and flow rows of section 5.2 come from the
clean-clone CI run of 911bf45, in which the logic bench was stopped by its time limit
(`budget_logic`); every other figure of that run's table matched the run of d494879 that this
section names.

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
