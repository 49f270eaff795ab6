* outbuf bench: output buffer into the 40 fF root-driver input, transistors
* ----------------------------------------------------------------------------------------------
* outbuf.sp  output buffer at 4.0 GHz, gating and the ring's stop
* ----------------------------------------------------------------------------------------------

* With the supplies on at t = 0 and every node at 0 V, the default abstol and chgtol stopped the
* pilot at ff on "timestep too small" (node vref) within 50 ps; the loop bench's ring settings run.
.option abstol=1e-10 chgtol=1e-17
.param enon=1

* supplies, the buffer's own for power_mw
Vdd vdd 0 {vdd}
Vdo vdo 0 {vdd}

* clock: the DCO, ring and DAC, near 4.0 GHz
* Its phase is its own, so oe and en fall anywhere in a ckv cycle. Each code bit is tied through
* 1 kohm (a kit x2 buffer's output resistance) and 1 fF.
.include $ROOT/spice/dco.sp
* The filter pilots run at the default band and code, the tt start; at 12 and 530 they stopped
* at the slow-cold crossing (doc/failures/outbuf-filter-pilot-stall.md).
.param bsel=9 fsel=339
.func bitof(x, k) {floor(x/pow(2, k)) - 2*floor(x/pow(2, k+1))}
Xdco f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0 en ckv vdd 0 dco
Cckv ckv 0 '1f*wire*cscale'
Rbu0 b0 vdd {bitof(bsel,0) > 0.5 ? 1k : 1e9}
Rbd0 b0 0 {bitof(bsel,0) > 0.5 ? 1e9 : 1k}
Cb0 b0 0 '1f*wire*cscale'
Rbu1 b1 vdd {bitof(bsel,1) > 0.5 ? 1k : 1e9}
Rbd1 b1 0 {bitof(bsel,1) > 0.5 ? 1e9 : 1k}
Cb1 b1 0 '1f*wire*cscale'
Rbu2 b2 vdd {bitof(bsel,2) > 0.5 ? 1k : 1e9}
Rbd2 b2 0 {bitof(bsel,2) > 0.5 ? 1e9 : 1k}
Cb2 b2 0 '1f*wire*cscale'
Rbu3 b3 vdd {bitof(bsel,3) > 0.5 ? 1k : 1e9}
Rbd3 b3 0 {bitof(bsel,3) > 0.5 ? 1e9 : 1k}
Cb3 b3 0 '1f*wire*cscale'
Rbu4 b4 vdd {bitof(bsel,4) > 0.5 ? 1k : 1e9}
Rbd4 b4 0 {bitof(bsel,4) > 0.5 ? 1e9 : 1k}
Cb4 b4 0 '1f*wire*cscale'
Rbu5 b5 vdd {bitof(bsel,5) > 0.5 ? 1k : 1e9}
Rbd5 b5 0 {bitof(bsel,5) > 0.5 ? 1e9 : 1k}
Cb5 b5 0 '1f*wire*cscale'
Rfu0 f0 vdd {bitof(fsel,0) > 0.5 ? 1k : 1e9}
Rfd0 f0 0 {bitof(fsel,0) > 0.5 ? 1e9 : 1k}
Cf0 f0 0 '1f*wire*cscale'
Rfu1 f1 vdd {bitof(fsel,1) > 0.5 ? 1k : 1e9}
Rfd1 f1 0 {bitof(fsel,1) > 0.5 ? 1e9 : 1k}
Cf1 f1 0 '1f*wire*cscale'
Rfu2 f2 vdd {bitof(fsel,2) > 0.5 ? 1k : 1e9}
Rfd2 f2 0 {bitof(fsel,2) > 0.5 ? 1e9 : 1k}
Cf2 f2 0 '1f*wire*cscale'
Rfu3 f3 vdd {bitof(fsel,3) > 0.5 ? 1k : 1e9}
Rfd3 f3 0 {bitof(fsel,3) > 0.5 ? 1e9 : 1k}
Cf3 f3 0 '1f*wire*cscale'
Rfu4 f4 vdd {bitof(fsel,4) > 0.5 ? 1k : 1e9}
Rfd4 f4 0 {bitof(fsel,4) > 0.5 ? 1e9 : 1k}
Cf4 f4 0 '1f*wire*cscale'
Rfu5 f5 vdd {bitof(fsel,5) > 0.5 ? 1k : 1e9}
Rfd5 f5 0 {bitof(fsel,5) > 0.5 ? 1e9 : 1k}
Cf5 f5 0 '1f*wire*cscale'
Rfu6 f6 vdd {bitof(fsel,6) > 0.5 ? 1k : 1e9}
Rfd6 f6 0 {bitof(fsel,6) > 0.5 ? 1e9 : 1k}
Cf6 f6 0 '1f*wire*cscale'
Rfu7 f7 vdd {bitof(fsel,7) > 0.5 ? 1k : 1e9}
Rfd7 f7 0 {bitof(fsel,7) > 0.5 ? 1e9 : 1k}
Cf7 f7 0 '1f*wire*cscale'
Rfu8 f8 vdd {bitof(fsel,8) > 0.5 ? 1k : 1e9}
Rfd8 f8 0 {bitof(fsel,8) > 0.5 ? 1e9 : 1k}
Cf8 f8 0 '1f*wire*cscale'
Rfu9 f9 vdd {bitof(fsel,9) > 0.5 ? 1k : 1e9}
Rfd9 f9 0 {bitof(fsel,9) > 0.5 ? 1e9 : 1k}
Cf9 f9 0 '1f*wire*cscale'

* oe and en from the logic, through kit buffers
* The DCO has started by 1.1 ns. en falls 8 ns after oe, the shortest wait that the logic
* allows (GATE_WAIT, two reference cycles; the sequencer drops en on the third edge, 12 ns), so
* the ring stops after the gate has closed.
Voe oes0 0 pwl(0 0 2.33n 0 2.345n {vdd} 5.41n {vdd} 5.425n 0)
Roe oes0 oes '200*rscale'
Coes oes 0 '0.15f*wire*cscale'
Xoe 0 vdd oes oe BUFx2_ASAP7_75t_R
Coe oe 0 '1f*wire*cscale'
Ven ens0 0 pwl(0 {enon*vdd} 13.41n {enon*vdd} 13.425n 0)
Ren ens0 ens '200*rscale'
Cens ens 0 '0.15f*wire*cscale'
Xen 0 vdd ens en BUFx2_ASAP7_75t_R
Cen en 0 '1f*wire*cscale'

* buffer and load
Xdut ckv oe clk_out vdo 0 outbuf
Cload clk_out 0 '40f*cscale'
Cwire clk_out 0 '1f*wire*cscale'

.control
shell python3 $ROOT/benches/slot.py 2

* ---- filter's settled voltage, en low
* The DAC's mirror gates sit on a 200 pF filter that the DAC keeps charged while en is low, so
* the run starts with the filter settled, found as the dco bench finds it: a 300 ns pilot with
* the capacitor at 1 fF, then 1 ns with it charged, which corrects for the charge that the
* start puts on vbp.
let nbad = 0
let vbpset = -1
let vcf = -1
let vsupply = 0
alterparam enon=0
reset
alter @c.xdco.xdac.cf[capacitance] = 1e-15
tran 1p 300n 0 100p uic
let vbpset = v(xdco.xdac.vbp)[length(v(vdd))-1]
let vcf = v(vdd)[length(v(vdd))-1] - vbpset
destroy all
reset
alter @c.xdco.xdac.cf[ic] = $&vcf
tran 1p 1n 0 100p uic
let vcf = vcf + v(xdco.xdac.vbp)[length(v(vdd))-1] - vbpset
let vsupply = v(vdd)[length(v(vdd))-1]
destroy all
if (vcf < 0.1) | (vcf > 0.6)
  echo "outbuf bench: the filter pilot reads vdd - vbp = $&vcf V"
  let nbad = nbad + 1
end
echo "filter_v = $&vcf"

* ---- DCO codes, first guess by supply
* From the dco bench's tuning table, 4.0 GHz nearest the middle of a band's fine span.
let band = 9
let code = 339
if vsupply < 0.68
  let band = 4
  let code = 778
end
if vsupply > 0.72
  let band = 19
  let code = 393
end

* ---- run, again at new codes while the clock is outside 3.9..4.1 GHz
* Away from the corners (the crossings of temperature, supply and passives) the first codes can
* miss, so at most three more runs are made, and outside that window no figure is printed. The
* next codes come from f = a (1 + span code/1023) / (kband + band), the ring's fixed capacitance
* being about kband = 20 band steps and the fine span about 8% (dco bench, schematic, bands 0 to
* 39 at tt, ss, ff and at the slow-cold and fast-hot crossings: 16.9 to 23.0 and 7.9 to 8.9%);
* a is taken again from each reading. The step is 2 ps at most throughout.
let kband = 20
let span = 0.08
let tries = 0
let fck = 0
while tries < 4
  alterparam bsel = $&band
  alterparam fsel = $&code
  alterparam enon=1
  reset
  alter @c.xdco.xdac.cf[ic] = $&vcf
  tran 1p 15n 0 2p uic

  * duty, slew and frequency over four cycles from 3.6 ns, power over eight from 3.35 ns
  meas tran vsup avg v(vdo) from=3.35n to=5.35n > meas.log
  meas tran ido avg i(Vdo) from=3.35n to=5.35n > meas.log
  let half = vsup/2
  let v20 = 0.2*vsup
  let v80 = 0.8*vsup
  meas tran r1 when v(clk_out)=$&half rise=1 td=3.6n > meas.log
  meas tran f1 when v(clk_out)=$&half fall=1 td=$&r1 > meas.log
  meas tran r2 when v(clk_out)=$&half rise=1 td=$&f1 > meas.log
  meas tran f2 when v(clk_out)=$&half fall=1 td=$&r2 > meas.log
  meas tran r3 when v(clk_out)=$&half rise=1 td=$&f2 > meas.log
  meas tran f3 when v(clk_out)=$&half fall=1 td=$&r3 > meas.log
  meas tran r4 when v(clk_out)=$&half rise=1 td=$&f3 > meas.log
  meas tran f4 when v(clk_out)=$&half fall=1 td=$&r4 > meas.log
  meas tran r5 when v(clk_out)=$&half rise=1 td=$&f4 > meas.log
  let fck = 4/(r5-r1)/1e9
  echo "outbuf bench: band $&band code $&code gives $&fck GHz"
  if (fck > 3.9) & (fck < 4.1)
    break
  end
  let tries = tries + 1
  if tries > 3
    break
  end
  let a = fck*(kband + band)/(1 + span*code/1023)
  let band = floor(a*(1 + span/2)/4 - kband + 0.5)
  if band < 0
    let band = 0
  end
  if band > 63
    let band = 63
  end
  let code = floor((4*(kband + band)/a - 1)/span*1023 + 0.5)
  if code < 0
    let code = 0
  end
  if code > 1023
    let code = 1023
  end
  destroy all
end

* ---- figures
* A measure that fails voids the run, so no figure stands on an old value. outbuf_post.py reads
* the wave for the gating and the stop, and prints cpu_s from the "ngspice cpu" line.
meas tran slew trig v(clk_out) val=$&v20 rise=1 td=$&f1 targ v(clk_out) val=$&v80 rise=1 td=$&f1 > meas.log
set wr_singlescale
set wr_vecnames
wrdata outbuf_wave.txt v(clk_out) v(oe) v(ckv) v(en)
let duty = 100*((f1-r1)+(f2-r2)+(f3-r3)+(f4-r4))/(r5-r1)
let slewps = slew/1e-12
let pmw = -ido*vsup*1e3
echo "f_clk_ghz = $&fck"
if (fck > 3.9) & (fck < 4.1) & (nbad < 0.5)
  echo "duty_pct = $&duty"
  echo "slew_ps = $&slewps"
  echo "power_mw = $&pmw"
else
  echo "outbuf bench: the DCO ran at $&fck GHz, not 4.0 +- 0.1 GHz, after $&tries more runs"
end
shell python3 $ROOT/benches/outbuf_post.py cpu
.endc
.end
