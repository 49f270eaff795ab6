
## 7 Power

Power comes first within the specification's rows. The specification's limit is 32 mW for the
whole loop at 4.0 GHz at the typical corner (20 mW as a stretch), taken from the transistors
and the synthesised logic's power report. The design was planned to a much lower budget, given
by block in the table below for tt at 4.0 GHz.

| Block                                         | Budget (mW) |
|-----------------------------------------------|-------------|
| DCO (ring and current DAC)                    | 2.5         |
| divider                                       | 0.4         |
| output buffer into 40 fF                      | 0.25        |
| front end (PFD, TDC and calibration multiplexer) | 0.8      |
| logic                                         | 1.5         |
| total                                         | 5.5         |

The measured power of each part at tt is given in the table below. It comes from the `power`
bench in the clean-clone CI run of 911bf45. Every analog block ran on transistors (schematic
with estimated wire loads) at 4.0 GHz in lock, N = 16, with `clk_out` driving 40 fF, each block
on its own supply source, averaged over one whole reference cycle. The logic's figure is the
power report of OpenSTA on `adpll_ctrl` synthesised onto the TT Liberty, at 250 MHz with an
assumed switching activity of 0.1 transitions a reference cycle on every net, with no clock tree
and no wire load.

| Part                                              | Measured (mW) | Budget (mW) |
|---------------------------------------------------|---------------|-------------|
| DCO, ring and current DAC                         | 0.752         | 2.5         |
| divider                                           | 0.006         | 0.4         |
| output buffer into 40 fF                          | 0.112         | 0.25        |
| front end (PFD, TDC, calibration mux, buffers)    | 0.129         | 0.8         |
| logic, synthesised, activity 0.1                  | 0.802         | 1.5         |
| total                                             | 1.800         | 5.5         |

The ring runs on the DAC's current, so the DAC's supply carries 0.732 mW of the DCO's figure.
The coarse line and the Vernier take 0.076 and 0.040 mW of the front end's. The whole loop uses
about an eighteenth of the specification's limit and meets its 20 mW stretch. The logic's figure
rests on the assumed activity. In lock only the TDC register, the PI filter and the counters
switch, so 0.1 lies above lock.
