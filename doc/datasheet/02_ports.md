
## 2 Ports

The IP is delivered as two parts that are connected one to one: `pll_top`, the analog top in
`spice/pll_top.sp`, and `adpll_ctrl`, the control logic in `rtl/adpll_ctrl.sv`. The ports that
the processor sees are given in the table below. The APB3 port is clocked by the reference
(the buffered `ref` of `pll_top`), so a bus in another clock domain must be synchronised
outside the IP.

| Port       | Part         | Direction | Width | Domain                | Description                                             |
|------------|--------------|-----------|-------|-----------------------|---------------------------------------------------------|
| `ref_in`   | `pll_top`    | in        | 1     | reference             | 250 MHz reference clock, buffered inside by a kit BUFx4 |
| `clk_out`  | `pll_top`    | out       | 1     | DCO                   | output clock into the 40 fF root-driver input, low while `oe` is low |
| `vdd`, `vss` | both       | supply    | 1     |                       | 0.7 V supply and ground                                 |
| `rst_n`    | `adpll_ctrl` | in        | 1     | asynchronous assertion | reset of the logic, active low                         |
| `psel`     | `adpll_ctrl` | in        | 1     | reference             | APB3 select                                             |
| `penable`  | `adpll_ctrl` | in        | 1     | reference             | APB3 enable                                             |
| `pwrite`   | `adpll_ctrl` | in        | 1     | reference             | APB3 write                                              |
| `paddr`    | `adpll_ctrl` | in        | 8     | reference             | byte address of a register (section 3)                  |
| `pwdata`   | `adpll_ctrl` | in        | 32    | reference             | write data                                              |
| `prdata`   | `adpll_ctrl` | out       | 32    | reference             | read data, 0 at an unmapped address                     |
| `pready`   | `adpll_ctrl` | out       | 1     | reference             | always high                                             |
| `pslverr`  | `adpll_ctrl` | out       | 1     | reference             | unmapped address, or a refused write of N               |
| `lock`     | `adpll_ctrl` | out       | 1     | reference             | high in LOCKED                                          |
| `cal_fail` | `adpll_ctrl` | out       | 1     | reference             | high in FAIL                                            |

Note that `rst_n` goes to the logic's flip-flops without a synchroniser, so its release must
meet their recovery and removal times against the reference. `rst_n` must be held low for at
least 0.2 ms after vdd is within its range, so that the DCO DAC's bias settles. A release
before that can end in FAIL (section 4.2). The analog blocks have no reset
of their own. They follow `en`, `div_rst` and the codes that the logic drives.

The two parts are connected by the nets in the table below. The logic's outputs are registered
on the rising reference edge, apart from `arm`, which is the reference's high phase gated by a
flip-flop on the falling edge. The TDC's code is taken on the falling edge.

| Net            | `pll_top` | `adpll_ctrl` | Width | Domain    | Description                                          |
|----------------|-----------|--------------|-------|-----------|------------------------------------------------------|
| `ref`          | out       | `clk_ref`    | 1     | reference | buffered reference, the logic's clock               |
| `div`          | out       | `clk_div`    | 1     | divider   | divider output, counted by the logic in its own domain |
| `lead`         | out       | in           | 1     | reference | 1 when the ref edge reached the PFD first           |
| `q_c`          | out       | in           | 40    | reference | thermometer code of the coarse line                  |
| `q_f`          | out       | in           | 24    | reference | thermometer code of the Vernier                      |
| `clr`          | out       |              | 1     | reference | TDC clear pulse, about 200 ps after ref falls (not used by the logic) |
| `fine`         | in        | out          | 10    | reference | DCO fine code                                        |
| `band`         | in        | out          | 6     | reference | DCO capacitor band                                   |
| `en`           | in        | out          | 1     | reference | DCO enable                                           |
| `oe`           | in        | out          | 1     | reference | output enable, retimed inside `outbuf` by the DCO clock |
| `n`            | in        | out          | 5     | reference | divide ratio in use                                  |
| `div_rst`      | in        | out          | 1     | reference | divider restart, released on a reference edge        |
| `cal`          | in        | out          | 1     | reference | calibration multiplexer on                           |
| `arm`          | in        | out          | 1     | reference | arms the calibration multiplexer for one DCO edge pair |
| `tap_prev`     | in        | out          | 1     | reference | residue taken from the previous coarse tap, for measuring R |
