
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

The measured power of each part is given in the table below.

| Part         | Measured (mW) | Run |
|--------------|---------------|-----|
| DCO          |               |     |
| divider      |               |     |
| output buffer |              |     |
| front end    |               |     |
| logic        |               |     |
| total        |               |     |
