* div bench: divider fmax, restart and power, transistors
* ----------------------------------------------------------------------------------------------
* div.sp  divider fmax search, restart and power at 4 GHz
* ----------------------------------------------------------------------------------------------
* A division is right when the restart count and the next division period are each n input cycles,
* the period within 1% of n input periods. No fmax_ghz is printed when nothing fails up to 40 GHz,
* or when ckv itself is no longer a full-swing clock, which is the input driver's limit and not
* the divider's; a plain line in the log says which.
*
* Step: 2 ps at most (1.5 ps above 0.72 V, at ff), and 1/25 of the input period above 20 GHz.
* Steps of 3 ps and more stop the kit models on a clock edge (doc/failures/div-osdi-step.md), and
* at ff 2 ps stopped every search within its first five runs (doc/failures/div-bench-cost.md).
* Against single 0.5 ps runs (n = 10): ckv to div 0.13 ps longer at 4 GHz (tt, 53.99 ps) and 0.08 ps
* (ff, 36.85 ps), the divider's power within 0.05%, the same verdicts at tt at 15.0 and 15.25 GHz.
* At ff 22 GHz failed at 1.5 ps and divided right at 0.5 ps, so fmax at ff may read 0.25 GHz low.
*
* Cost: the PFD flip-flop's clock pin is stood in for by its kit input capacitance, behind the
* buffer that isolates the divider, since the kit flip-flop's 34 devices and 600 parasitic nodes
* cost a third of the run. The input source is smooth, with no breakpoints, since a pulse source's
* corners take a third more time points at 15 GHz (doc/failures/div-bench-cost.md).
*
* cpu_s is this ngspice process's own CPU time (user plus system, from /proc), read by
* div_post.py at the end of the search; this ngspice's rusage reports elapsed time only.

.include $ROOT/spice/divider.sp

.param fin=4g nb4=1 nb3=0 nb2=0 nb1=0 nb0=0

* supplies: the divider's own, for its power; vsup tells div_post.py the corner's supply
Vdd vdd 0 pwl 0 0 20p {vdd}
Vdiv vdiv 0 pwl 0 0 20p {vdd}
Vsup vsup 0 {vdd}

* input: kit inverters give ckv a real driver's edge (the DCO's output restorer)
Bsrc src 0 v = 'vdd*0.5*(1 + tanh(4*sin(2*pi*fin*time)))'
Xi1 0 vdd src s1 INVx2_ASAP7_75t_R
Cs1 s1 0 '0.15f*wire*cscale'
Xi2 0 vdd s1 ckv INVx3_ASAP7_75t_R
Cck ckv 0 '1f*wire*cscale'

* ratio: n = 16 is 10000, n = 10 is 01010
Vn4 n4 0 '{nb4*vdd}'
Vn3 n3 0 '{nb3*vdd}'
Vn2 n2 0 '{nb2*vdd}'
Vn1 n1 0 '{nb1*vdd}'
Vn0 n0 0 '{nb0*vdd}'

* rst: falls 1.5 input periods in, between two ckv rising edges
Vrsn rsn 0 pwl 0 0 '1.5/fin' 0 '1.5/fin+10p' {vdd}
Xri 0 vdd rsn rst INVx1_ASAP7_75t_R
Crst rst 0 '1f*wire*cscale'

Xdut ckv n4 n3 n2 n1 n0 rst dv vdiv 0 divider
Cdv dv 0 '1f*wire*cscale'

* load: front end's kit buffer into the PFD's clock pin
* Cff is DFFASRHQNx1's CLK capacitance from the kit Liberty at tt (0.43 ss, 0.50 ff). ckv to div
* came within 0.5 ps of the flip-flop's own at 4 GHz, tt.
Xbuf 0 vdd dv div BUFx2_ASAP7_75t_R
Cdiv div 0 '1f*wire*cscale'
Cff div 0 '0.46f*cscale'

.control
set num_threads=1
* wait for a simulation slot (benches/slot.py)
shell python3 $ROOT/benches/slot.py 2
shell rm -f div_plan.json div_steer.raw div_run_*.txt div_supply.txt
print @vsup[dc] > div_supply.txt
let nrun = 0

* search by div_post.py: 4.0 GHz, doubled up to the first failure, then bisection
* to 0.25 GHz, n = 10 and 16 at each frequency; at most 40 runs
while nrun < 40
  shell rm -f div_steer.raw
  shell python3 $ROOT/benches/div_post.py steer
  load div_steer.raw
  let sk = next_k
  let sf = next_ghz
  let sn = next_n
  let st = next_tstop
  let sd = next_tstep
  set kk = "$&sk"
  set ff = "$&sf"
  set nn = "$&sn"
  set ts = "$&st"
  set td = "$&sd"
  destroy all
  if $ff = 0
    break
  end
  alterparam fin = {$ff}e9
  if $nn = 16
    alterparam nb4 = 1
    alterparam nb3 = 0
    alterparam nb1 = 0
  else
    alterparam nb4 = 0
    alterparam nb3 = 1
    alterparam nb1 = 1
  end
  reset
  save v(ckv) v(div) v(rst) i(vdiv) v(vdd)
  tran $td $ts 0 $td
  wrdata div_run_{$kk}.txt v(ckv) v(div) v(rst) i(vdiv) v(vdd)
  destroy all
  let nrun = nrun + 1
end

shell python3 $ROOT/benches/div_post.py report
.endc
.end
