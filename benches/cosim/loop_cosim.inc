* loop_cosim.inc: the loop's logic (rtl/loop_core.sv, wrapped by benches/cosim/loop_cosim.sv)
* as an ngspice d_cosim instance run by Icarus Verilog (ivlng), with its bridges.
*
* Compile first (from the repository root):
*   iverilog -g2012 -s loop_cosim -o build/cosim/loop_cosim.vvp rtl/tdc_decode.sv
*     rtl/loop_filter.sv rtl/loop_core.sv benches/cosim/loop_cosim.sv
* The deck that includes this file gives, as string parameters (no spaces in them):
*   .param loop_vvp="<path of loop_cosim.vvp, from the folder ngspice runs in>"
*   .param loop_r_cf="+r_cf=8.25"  loop_beta="+beta=0.125"  loop_alpha="+alpha=0.001953125"
*   .param loop_preset="+preset=512"  loop_offset="+offset=0"  loop_log="+log=./loop_cycles.log"
* and the numbers vdd, wire, cscale. A missing one stops ngspice. Write each plusarg whole
* (braces inside quotes are not substituted) and start a file name with ./ (after an = in
* a quoted .param, text that starts with a letter is parsed as an expression and fails).
* The plusargs are reals (preset an integer) that the wrapper rounds to the RTL's formats
* (r_cf UQ5.8, beta and alpha UQ4.20); the log holds one line per reference cycle, see
* loop_cosim.sv. ngspice goes on and exits 0 when the vvp file is missing ("Unable to open
* input file") or a setting is bad (the log then says "# ERROR" and fine is unknown): a
* bench must fail unless its cycle log holds the cycles it ran.
* ivlng hands its context over through a static and libvvp keeps global state: use one
* loop_logic instance per deck (two in one deck were not tried).
*
* loop_logic ports: vss vdd ref rst_n lead qc39..qc0 qf23..qf0 fine9..fine0
*   inputs are sensed at vdd/2 by adc_bridges (1 ps delay; the event lands on the first
*   time point past the crossing, so keep the time step well under the 200 ps margins
*   of the TDC register); the fine code leaves through dac_bridges (20 ps edges, an
*   ideal ramp) into kit BUFx2 cells that drive the DAC's switches.
*   d_cosim delay=20p stands for the fine register's clock-to-output (not measured).

.subckt loop_logic vss vdd ref rst_n lead
+ qc39 qc38 qc37 qc36 qc35 qc34 qc33 qc32 qc31 qc30
+ qc29 qc28 qc27 qc26 qc25 qc24 qc23 qc22 qc21 qc20
+ qc19 qc18 qc17 qc16 qc15 qc14 qc13 qc12 qc11 qc10
+ qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ qf23 qf22 qf21 qf20 qf19 qf18 qf17 qf16 qf15 qf14
+ qf13 qf12 qf11 qf10 qf9 qf8 qf7 qf6 qf5 qf4
+ qf3 qf2 qf1 qf0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
.model loop_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model loop_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p
.model loop_sim d_cosim simulation="ivlng" delay=20p queue_size=1024
+ sim_args=[{loop_vvp} {loop_r_cf} {loop_beta} {loop_alpha} {loop_preset} {loop_offset} {loop_log}]
* analog in -> digital: {ref rst_n lead} q_c[39:0] q_f[23:0], MSB first
aadc [ref rst_n lead
+ qc39 qc38 qc37 qc36 qc35 qc34 qc33 qc32 qc31 qc30
+ qc29 qc28 qc27 qc26 qc25 qc24 qc23 qc22 qc21 qc20
+ qc19 qc18 qc17 qc16 qc15 qc14 qc13 qc12 qc11 qc10
+ qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ qf23 qf22 qf21 qf20 qf19 qf18 qf17 qf16 qf15 qf14
+ qf13 qf12 qf11 qf10 qf9 qf8 qf7 qf6 qf5 qf4
+ qf3 qf2 qf1 qf0
+ ]
+ [d_ref d_rst_n d_lead
+ d_qc39 d_qc38 d_qc37 d_qc36 d_qc35 d_qc34 d_qc33 d_qc32 d_qc31 d_qc30
+ d_qc29 d_qc28 d_qc27 d_qc26 d_qc25 d_qc24 d_qc23 d_qc22 d_qc21 d_qc20
+ d_qc19 d_qc18 d_qc17 d_qc16 d_qc15 d_qc14 d_qc13 d_qc12 d_qc11 d_qc10
+ d_qc9 d_qc8 d_qc7 d_qc6 d_qc5 d_qc4 d_qc3 d_qc2 d_qc1 d_qc0
+ d_qf23 d_qf22 d_qf21 d_qf20 d_qf19 d_qf18 d_qf17 d_qf16 d_qf15 d_qf14
+ d_qf13 d_qf12 d_qf11 d_qf10 d_qf9 d_qf8 d_qf7 d_qf6 d_qf5 d_qf4
+ d_qf3 d_qf2 d_qf1 d_qf0
+ ] loop_adc
* the logic: ports ctl[2:0] qc_hi[19:0] qc_lo[19:0] qf[23:0] -> fine[9:0], in this order
acosim [d_ref d_rst_n d_lead
+ d_qc39 d_qc38 d_qc37 d_qc36 d_qc35 d_qc34 d_qc33 d_qc32 d_qc31 d_qc30
+ d_qc29 d_qc28 d_qc27 d_qc26 d_qc25 d_qc24 d_qc23 d_qc22 d_qc21 d_qc20
+ d_qc19 d_qc18 d_qc17 d_qc16 d_qc15 d_qc14 d_qc13 d_qc12 d_qc11 d_qc10
+ d_qc9 d_qc8 d_qc7 d_qc6 d_qc5 d_qc4 d_qc3 d_qc2 d_qc1 d_qc0
+ d_qf23 d_qf22 d_qf21 d_qf20 d_qf19 d_qf18 d_qf17 d_qf16 d_qf15 d_qf14
+ d_qf13 d_qf12 d_qf11 d_qf10 d_qf9 d_qf8 d_qf7 d_qf6 d_qf5 d_qf4
+ d_qf3 d_qf2 d_qf1 d_qf0
+ ] [d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] loop_sim
adac [d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [x_fine9 x_fine8 x_fine7 x_fine6 x_fine5 x_fine4 x_fine3 x_fine2 x_fine1 x_fine0] loop_dac
* kit buffers drive the fine code out; 0.15 fF local wire on each bridge output
Xbuf9 vss vdd x_fine9 fine9 BUFx2_ASAP7_75t_R
Xbuf8 vss vdd x_fine8 fine8 BUFx2_ASAP7_75t_R
Xbuf7 vss vdd x_fine7 fine7 BUFx2_ASAP7_75t_R
Xbuf6 vss vdd x_fine6 fine6 BUFx2_ASAP7_75t_R
Xbuf5 vss vdd x_fine5 fine5 BUFx2_ASAP7_75t_R
Xbuf4 vss vdd x_fine4 fine4 BUFx2_ASAP7_75t_R
Xbuf3 vss vdd x_fine3 fine3 BUFx2_ASAP7_75t_R
Xbuf2 vss vdd x_fine2 fine2 BUFx2_ASAP7_75t_R
Xbuf1 vss vdd x_fine1 fine1 BUFx2_ASAP7_75t_R
Xbuf0 vss vdd x_fine0 fine0 BUFx2_ASAP7_75t_R
Cw9 x_fine9 0 '0.15f*wire*cscale'
Cw8 x_fine8 0 '0.15f*wire*cscale'
Cw7 x_fine7 0 '0.15f*wire*cscale'
Cw6 x_fine6 0 '0.15f*wire*cscale'
Cw5 x_fine5 0 '0.15f*wire*cscale'
Cw4 x_fine4 0 '0.15f*wire*cscale'
Cw3 x_fine3 0 '0.15f*wire*cscale'
Cw2 x_fine2 0 '0.15f*wire*cscale'
Cw1 x_fine1 0 '0.15f*wire*cscale'
Cw0 x_fine0 0 '0.15f*wire*cscale'
.ends loop_logic
