# angletick core-clock ADPLL

## 1 Design

angletick is an all-digital PLL that clocks the CPU cluster of a mobile application processor.
It takes a 250 MHz reference and gives 2.5 to 4.0 GHz at the 40 fF input of the
clock-distribution root driver, with an integer divide ratio N of 10 to 16 (4.0 GHz at
N = 16). It is a pre-layout design on ASAP7, a predictive 7 nm FinFET PDK, and every analog
figure in this datasheet comes from schematic netlists with estimated wire loads or from the
model fitted to them. None comes from an extracted layout.

A phase-frequency detector and a coarse/fine Vernier TDC measure the phase error once a
reference cycle. A digital PI filter turns it into the fine code of a three-stage ring DCO,
whose range is set by switched-capacitor bands, and a TSPC divider closes the loop. The loop
measures its own gain at start-up (the TDC step in DCO periods and the DCO's fine gain in the
chosen band) and sets its filter gains from it, so the bandwidth stays near 10 MHz at every
corner without trim. Its main features are:

- a coarse delay line for the detector's pulse and a Vernier pair of lines for the residue
- a calibration multiplexer that routes two successive DCO edges into the TDC
- a binary current DAC that both supplies and finely tunes the ring
- a divider of TSPC ÷2/3 cells with range extension, restarted from a reference edge
- an output buffer with a glitch-free clock gate and an inverter taper into 40 fF
- start-up calibration, band search, lock and loss-of-lock detection and relock after a change
  of N, all in the control logic
- an APB3 register port generated from one SystemRDL source, with a C header

The IP contains the blocks below. Leaf cells are xschem schematics and the levels above them
are SPICE netlists.

| Block                 | Kind          | Function                                                      |
|-----------------------|---------------|---------------------------------------------------------------|
| `pfd`                 | schematic     | phase-frequency detector of kit flip-flops, start and stop edges |
| `cal_mux`             | schematic     | passes the PFD's edges, or two DCO edges during calibration   |
| `tdc`                 | SPICE         | coarse line (`tdc_coarse`), residue select (`tdc_sel`), Vernier (`tdc_vernier`) |
| `dco`                 | SPICE         | ring (`dco_ring`) supplied by the current DAC (`dco_dac`)      |
| `divider`             | SPICE         | four `div23` cells, N = 10 to 16                              |
| `outbuf`              | schematic     | clock gate and output taper                                   |
| `pll_front`, `pll_top` | SPICE        | the analog front end, and every analog block                  |
| `adpll_ctrl`          | SystemVerilog | TDC register, decode, PI filter, sequencer, registers         |

The table below gives the operating conditions and the main parameters of the design.

| Parameter            | Value                                                     |
|----------------------|-----------------------------------------------------------|
| Supply               | 0.7 V ±5%, one supply (`vdd`, `vss`)                      |
| Temperature          | −40 to 125 °C                                             |
| Reference            | 250 MHz                                                   |
| Output               | 2.5 to 4.0 GHz into 40 fF                                 |
| Divide ratio         | integer, 10 to 16, reset value 16                         |
| Loop bandwidth       | about 10 MHz, set by the loop's own normalisation         |
| DCO tuning           | 64 bands, 1024 fine codes                                 |
| TDC                  | 40 coarse cells, 24 Vernier stages                        |
| Lock criterion       | phase error within ±8 LSB for 16 reference cycles         |
| Logic clock          | the reference (250 MHz), one clock domain for the registers |
| Register port        | APB3, 32-bit data, 8-bit byte address, no wait states     |

Measured figures at every corner are in section 5. Development detail (benches, the model and
how each figure was made) is in the README of the repository.
