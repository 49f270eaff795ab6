* demo: the loop's logic through d_cosim (Icarus) in ngspice.
* A TDC reading applied in reference cycle k moves the fine code at the start of cycle k+1.
* Run by benches/cosim/run_demo.py in build/cosim/demo/CORNER (it compiles the Verilog,
* extracts the kit cells with their transistors named N.., writes .spiceinit with the OSDI
* line and corner.sp with the corner's models, .temp and vdd/cscale/rscale/wire).
*
* Stimulus (ref 250 MHz, rises at 4 ns * n; reset released at 5 ns, so cycle 0 starts at
* 8 ns; the TDC bits are high from 1.3 ns to 2.2 ns of their cycle, i.e. settled before
* the falling edge at 2 ns and cleared 200 ps after it):
*   every cycle   q_f[2:0] = 1 (the 3 LSB bias): j = 0, f = 3, e = 0
*   cycle 1       lead = 1, q_c[1:0] = 1, q_f[4:0] = 1: j = 2, f = 5, e = +(2*8.25 + 5 - 3) = +18.5
*   cycle 4       lead = 0, q_c[0] = 1:                j = 1, f = 3, e = -(8.25 + 3 - 3)   = -8.25
* Settings: R = 8.25, beta = 2 codes/LSB, alpha = 0.25 codes/LSB (large, to show both terms
* in a few cycles), preset 300 loaded at the first rising edge after reset.
* Expected fine code by cycle (the preset, 300, while the logic is in reset):
*   c0 300  c1 300  c2 337 (300 + 2*18.5)  c3 305 (I = 304.625)  c4 305
*   c5 288 (304.625 - 2*8.25, rounded)     c6 303 (I = 302.5625) c7 303
* The figures: code_reset, code_c0..code_c7 (the code read from the kit buffers' outputs in
* the middle of each cycle), latency (cycles from the +18.5 reading to the first move) and
* t_ref_fine (rising ref at 16 ns to fine[0] at vdd/2, in ps).
.include corner.sp
.include kit_cells.sp
.include loop_cosim.inc
.param loop_vvp="../../loop_cosim.vvp"
.param loop_r_cf="+r_cf=8.25" loop_beta="+beta=2.0" loop_alpha="+alpha=0.25"
.param loop_preset="+preset=300" loop_offset="+offset=0" loop_log="+log=./demo_cycles.log"

* the supply ramps up in 20 ps: the transient then starts from the all-zero operating point
* (the kit buffers' operating point does not converge at ff, -40 C, from a full supply)
Vdd vdd 0 pwl(0 0 20p {vdd})
* sources through 1 kOhm into 1 fF of wire (crossing nets), 20 ps edges
Vref ref_s 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)
Rref ref_s ref 1k
Vrst rst_s 0 pwl(0 0 5n 0 5.02n {vdd})
Rrst rst_s rst_n 1k
Vlead lead_s 0 pwl(0 0 13n 0 13.02n {vdd} 14.2n {vdd} 14.22n 0)
Rlead lead_s lead 1k
* q_f[2:0]: the bias, every cycle
Vbias bias_s 0 pulse(0 {vdd} 1.3n 20p 20p 0.88n 4n)
Rbias bias_s bias 1k
* q_c[1], q_f[4:3]: cycle 1 only
Veva eva_s 0 pwl(0 0 13.3n 0 13.32n {vdd} 14.2n {vdd} 14.22n 0)
Reva eva_s ev_a 1k
* q_c[0]: cycles 1 and 4
Vevc evc_s 0 pwl(0 0 13.3n 0 13.32n {vdd} 14.2n {vdd} 14.22n 0 25.3n 0 25.32n {vdd} 26.2n {vdd} 26.22n 0)
Revc evc_s ev_c0 1k
* the other thermometer bits stay low
Vlo lo_s 0 0
Rlo lo_s tlo 1k

C_ref ref 0 '1f*wire*cscale'
C_rst_n rst_n 0 '1f*wire*cscale'
C_lead lead 0 '1f*wire*cscale'
C_bias bias 0 '1f*wire*cscale'
C_ev_a ev_a 0 '1f*wire*cscale'
C_ev_c0 ev_c0 0 '1f*wire*cscale'
C_tlo tlo 0 '1f*wire*cscale'

Xlogic 0 vdd ref rst_n lead
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+ tlo tlo tlo tlo tlo tlo tlo tlo ev_a ev_c0
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+ tlo tlo tlo tlo tlo tlo tlo tlo tlo ev_a
+ ev_a bias bias bias
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ loop_logic
* each fine bit: 1 fF crossing wire and a kit inverter as the switch driver's gate load
Cf9 fine9 0 '1f*wire*cscale'
Cf8 fine8 0 '1f*wire*cscale'
Cf7 fine7 0 '1f*wire*cscale'
Cf6 fine6 0 '1f*wire*cscale'
Cf5 fine5 0 '1f*wire*cscale'
Cf4 fine4 0 '1f*wire*cscale'
Cf3 fine3 0 '1f*wire*cscale'
Cf2 fine2 0 '1f*wire*cscale'
Cf1 fine1 0 '1f*wire*cscale'
Cf0 fine0 0 '1f*wire*cscale'
Xld9 0 vdd fine9 nc9 INVx1_ASAP7_75t_R
Xld8 0 vdd fine8 nc8 INVx1_ASAP7_75t_R
Xld7 0 vdd fine7 nc7 INVx1_ASAP7_75t_R
Xld6 0 vdd fine6 nc6 INVx1_ASAP7_75t_R
Xld5 0 vdd fine5 nc5 INVx1_ASAP7_75t_R
Xld4 0 vdd fine4 nc4 INVx1_ASAP7_75t_R
Xld3 0 vdd fine3 nc3 INVx1_ASAP7_75t_R
Xld2 0 vdd fine2 nc2 INVx1_ASAP7_75t_R
Xld1 0 vdd fine1 nc1 INVx1_ASAP7_75t_R
Xld0 0 vdd fine0 nc0 INVx1_ASAP7_75t_R

* With the default current tolerance (abstol 1 pA) the kit cells' BSIM-CMG off-state
* currents stall the transient (steps fall to femtoseconds with static inputs, also
* without d_cosim); 100 pA is about 1e-5 of a buffer's switching current.
.option abstol=1e-10

.control
set num_threads=1
tran 2p 38n
meas tran vdd_run find v(vdd) at=3n
let th = 0.5*vdd_run
let code = (v(fine9) gt th)*512 + (v(fine8) gt th)*256 + (v(fine7) gt th)*128
+ + (v(fine6) gt th)*64 + (v(fine5) gt th)*32 + (v(fine4) gt th)*16 + (v(fine3) gt th)*8
+ + (v(fine2) gt th)*4 + (v(fine1) gt th)*2 + (v(fine0) gt th)
meas tran code_reset find code at=3n
meas tran code_c0 find code at=9n
meas tran code_c1 find code at=13n
meas tran code_c2 find code at=17n
meas tran code_c3 find code at=21n
meas tran code_c4 find code at=25n
meas tran code_c5 find code at=29n
meas tran code_c6 find code at=33n
meas tran code_c7 find code at=37n
meas tran t_ref16 when v(ref)=$&th rise=5
meas tran t_f0 when v(fine0)=$&th rise=1 from=15n
let t_ref_fine = (t_f0 - t_ref16)*1e12
* latency: cycles after the reading of cycle 1 until the code first differs from cycle 1's
let latency = 0
if code_c2 ne code_c1
  let latency = 1
else
  if code_c3 ne code_c1
    let latency = 2
  else
    let latency = -1
  end
end
echo "code_reset = $&code_reset"
echo "code_c0 = $&code_c0"
echo "code_c1 = $&code_c1"
echo "code_c2 = $&code_c2"
echo "code_c3 = $&code_c3"
echo "code_c4 = $&code_c4"
echo "code_c5 = $&code_c5"
echo "code_c6 = $&code_c6"
echo "code_c7 = $&code_c7"
echo "latency = $&latency"
echo "t_ref_fine = $&t_ref_fine"
.endc
.end
