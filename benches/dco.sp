* dco bench: tuning table and the 4 GHz point, transistors
* ----------------------------------------------------------------------------------------------
* dco.sp  DCO tuning table and real-load point
* ----------------------------------------------------------------------------------------------
* Frequency is read on the ring node n1 over three periods from 1.3 ns plus one period, where n1
* has settled (period to period within 0.05%). ckv is not used for the table: it comes through
* the AC-coupled restorer, whose delay moves while its self-bias settles.
*
* The ring does not see ckv's load (the restorer lies between), so the table loads ckv with 2 fF
* and its wire. The point nearest 4 GHz is run again, 6 ns long, with the real next stages on their
* own supply: two DFFHQNx1 clock pins (calibration mux), a 4P/4N inverter (the divider's first
* cell clocks 8 one-fin gates) and a 2P/2N inverter (the output buffer's first stage).
*
* Band and fine bits are tied to vdd or vss through 1 kohm (a kit x2 buffer's output resistance)
* and 1 fF of wire, and changed between points with alter, no reset.
*
* Step: 40 a period, at most 8 ps in the table and 6 ps in the real-load run. The restorer's edges
* are a few ps, and longer steps stall the kit models (doc/failures/dco-static-gate-stall.md).
* Every run starts from 1 ps steps.
*
* The DAC's mirror gates sit on a 200 pF filter with a time constant of ~20 us, which the DAC
* keeps charged while en is low. A chip has its supply up that long before en, a transient can't,
* so every run starts with the filter at its settled voltage (uic and the capacitor's initial
* voltage). Every other node starts at 0 V, and the supplies are on from t = 0: a 20 ps supply
* ramp took vbp below ground with the capacitor charged, and some points then stopped on
* "timestep too small" in the ramp. Two pilots with en held low find the voltage: 300 ns with
* the filter capacitor at 1 fF, where vbp settles onto vref and the gate leakage's drop across Rf
* (vbp_offset_off_uv), then 1 ns with the capacitor charged to that, whose reading of vbp
* corrects the initial voltage for the charge that the supply's start puts on vbp.
*
* en settling: the DCO at band 32, code 512 (the START state) is read over four periods from
* 16 ns after en's midpoint and again from 26 ns, when the ring, the fine bias and the charge that
* en's switching puts on the filter have settled. The deck prints both as "enset DELAY_NS
* FREQ_GHZ" lines, to six digits, and benches/dco_post.py gives en_settle_error_pct from them.
* en_vbp_step_uv is the filter node's change from just before en to the second window, which
* decays only with the filter's time constant.
*
* A point that fails to measure prints "tab BAND CODE nan" and no figure is printed. cpu_s is this
* ngspice process's CPU time from /proc, printed by benches/dco_post.py from the "ngspice cpu"
* line; this ngspice's rusage reports elapsed time only.

.include $ROOT/spice/dco.sp

.param realload=0
.param enon=1

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* en: from 50 to 250 ps, straight from its source. A faster edge wakes the DAC's bias nodes faster
* than the table's step follows (doc/failures/dco-static-gate-stall.md).
Ven en 0 pwl(0 0 50p 0 250p {vdd*enon})
Cen en 0 '1f*wire*cscale'

Xdut f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0 en ckv vdd 0 dco
Cckv ckv 0 '1f*wire*cscale'

.if (realload == 1)
Xff1 0 vddl ckv 0 q1 DFFHQNx1_ASAP7_75t_R
Xff2 0 vddl ckv vddl q2 DFFHQNx1_ASAP7_75t_R
Cq1 q1 0 '0.15f*wire*cscale'
Cq2 q2 0 '0.15f*wire*cscale'
Ndp dv ckv vddl vddl pmos_rvt l=20n nfin=4
Ndn dv ckv 0 0 nmos_rvt l=20n nfin=4
Cdv dv 0 '1f*wire*cscale'
Nbp bv ckv vddl vddl pmos_rvt l=20n nfin=2
Nbn bv ckv 0 0 nmos_rvt l=20n nfin=2
Cbv bv 0 '1f*wire*cscale'
.else
Ceq ckv 0 '2f*cscale'
.endif

* band and fine drive: 1k on the driven side, 1e9 on the other
Rbd0 b0 0 1k
Rbu0 b0 vdd 1e9
Cb0 b0 0 '1f*wire*cscale'
Rbd1 b1 0 1k
Rbu1 b1 vdd 1e9
Cb1 b1 0 '1f*wire*cscale'
Rbd2 b2 0 1k
Rbu2 b2 vdd 1e9
Cb2 b2 0 '1f*wire*cscale'
Rbd3 b3 0 1k
Rbu3 b3 vdd 1e9
Cb3 b3 0 '1f*wire*cscale'
Rbd4 b4 0 1k
Rbu4 b4 vdd 1e9
Cb4 b4 0 '1f*wire*cscale'
Rbd5 b5 0 1k
Rbu5 b5 vdd 1e9
Cb5 b5 0 '1f*wire*cscale'
Rfd0 f0 0 1k
Rfu0 f0 vdd 1e9
Cf0 f0 0 '1f*wire*cscale'
Rfd1 f1 0 1k
Rfu1 f1 vdd 1e9
Cf1 f1 0 '1f*wire*cscale'
Rfd2 f2 0 1k
Rfu2 f2 vdd 1e9
Cf2 f2 0 '1f*wire*cscale'
Rfd3 f3 0 1k
Rfu3 f3 vdd 1e9
Cf3 f3 0 '1f*wire*cscale'
Rfd4 f4 0 1k
Rfu4 f4 vdd 1e9
Cf4 f4 0 '1f*wire*cscale'
Rfd5 f5 0 1k
Rfu5 f5 vdd 1e9
Cf5 f5 0 '1f*wire*cscale'
Rfd6 f6 0 1k
Rfu6 f6 vdd 1e9
Cf6 f6 0 '1f*wire*cscale'
Rfd7 f7 0 1k
Rfu7 f7 vdd 1e9
Cf7 f7 0 '1f*wire*cscale'
Rfd8 f8 0 1k
Rfu8 f8 vdd 1e9
Cf8 f8 0 '1f*wire*cscale'
Rfd9 f9 0 1k
Rfu9 f9 vdd 1e9
Cf9 f9 0 '1f*wire*cscale'

.control
set noaskquit
* wait for a simulation slot (benches/slot.py)
shell python3 $ROOT/benches/slot.py 2
* table: GHz at code 0 and 1023 of each band, -1 until measured
let f0t = vector(64)*0 - 1
let f1t = vector(64)*0 - 1
let nbad = 0
let tguess = 0.25e-9
let fb080 = -1
let fb6320 = -1
let fpt = -1
let vrmax = 0
let vcf = -1
let envbp = 0

* ---- filter's settled voltage, en low
let vbpset = -1
let vbpoff = 0
alterparam enon=0
reset
alter @c.xdut.xdac.cf[capacitance] = 1e-15
tran 1p 300n 0 100p uic
let vbpset = v(xdut.xdac.vbp)[length(v(vdd))-1]
let vcf = v(vdd)[length(v(vdd))-1] - vbpset
let vbpoff = 1e6*(vbpset - v(xdut.xdac.vref)[length(v(vdd))-1])
destroy all
reset
alter @c.xdut.xdac.cf[ic] = $&vcf
tran 1p 1n 0 100p uic
let vcf = vcf + v(xdut.xdac.vbp)[length(v(vdd))-1] - vbpset
destroy all
if (vcf < 0.1) | (vcf > 0.6)
  echo "dco bench: the filter pilot reads vdd - vbp = $&vcf V"
  let nbad = nbad + 1
end
alterparam enon=1
reset
alter @c.xdut.xdac.cf[ic] = $&vcf

* ---- points
* ipt = -1 is a pilot (band 0, code 0) for the period guess only; then codes 0 and 1023 of band b
* at ipt = 2b and 2b+1; then band 0 code 818, band 63 code 205, and code 512 of bands 0, 32, 63.
let npt = 64*2 + 5
let ipt = -1
while ipt < npt
  if ipt < 128
    let bv = floor(ipt/2)
    let cv = 1023*(ipt - 2*bv)
    if ipt < 0
      let bv = 0
      let cv = 0
    end
  else
    let bv = 0
    let cv = 818
    if ipt = 129
      let bv = 63
      let cv = 205
    end
    if ipt = 130
      let bv = 0
      let cv = 512
    end
    if ipt = 131
      let bv = 32
      let cv = 512
    end
    if ipt = 132
      let bv = 63
      let cv = 512
    end
  end
  * band and fine bits
  let k = 0
  while k < 6
    if (floor(bv/2^k) - 2*floor(bv/2^(k+1))) > 0.5
      alter rbd$&k = 1e9
      alter rbu$&k = 1e3
    else
      alter rbd$&k = 1e3
      alter rbu$&k = 1e9
    end
    let k = k + 1
  end
  let k = 0
  while k < 10
    if (floor(cv/2^k) - 2*floor(cv/2^(k+1))) > 0.5
      alter rfd$&k = 1e9
      alter rfu$&k = 1e3
    else
      alter rfd$&k = 1e3
      alter rfu$&k = 1e9
    end
    let k = k + 1
  end
  * step and window
  let fpt = -1
  let tstep = tguess/40
  if tstep > 8e-12
    let tstep = 8e-12
  end
  let tdel = 1.3e-9 + tguess
  let tstop = tdel + 4.3*tguess
  tran 1p $&tstop 0 $&tstep uic
  let vh = 0.5*v(xdut.vr)[length(v(xdut.vr))-1]
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(xdut.xring.n1)=vh rise=1 td=tdel > meas.log
  meas tran t2 when v(xdut.xring.n1)=vh rise=4 td=tdel > meas.log
  if (t1 > 0) & (t2 > t1)
    let fpt = 3/(t2 - t1)/1e9
    meas tran vra avg v(xdut.vr) from=t1 to=t2 > meas.log
    if vra > vrmax
      let vrmax = vra
    end
  end
  destroy all
  if fpt > 0
    let tguess = 1e-9/fpt
  else
    let nbad = nbad + 1
  end
  if ipt > -1
    if fpt > 0
      echo "tab $&bv $&cv $&fpt"
    else
      echo "tab $&bv $&cv nan"
    end
  end
  if (ipt > -1) & (ipt < 128)
    if cv < 1
      let f0t[bv] = fpt
    else
      let f1t[bv] = fpt
      * next band starts near this band's code-0 period (it is lower still)
      if f0t[bv] > 0
        let tguess = 1e-9/f0t[bv]
      end
    end
  else
    if ipt = 128
      let fb080 = fpt
    end
    if ipt = 129
      let fb6320 = fpt
    end
  end
  let ipt = ipt + 1
  if ipt = 128
    let tguess = 1e-9/f1t[0]
  end
  if ipt = 129
    let tguess = 1e-9/f0t[63]
  end
  if ipt = 130
    let tguess = 1e-9/f0t[0]
  end
  if ipt = 131
    let tguess = 1e-9/f0t[32]
  end
  if ipt = 132
    let tguess = 1e-9/f0t[63]
  end
end

* ---- figures from the table
let sspan = 1e9
let sstep = 0
let bb = 0
while bb < 64
  let sp = 100*(f1t[bb] - f0t[bb])/f0t[bb]
  if sp < sspan
    let sspan = sp
  end
  if bb < 63
    let st = 100*(f0t[bb] - f0t[bb+1])/f0t[bb]
    if st > sstep
      let sstep = st
    end
  end
  let bb = bb + 1
end
let topstep = 100*(f0t[0] - f0t[1])/f0t[0]

* ---- en settling at band 32, code 512
let k = 0
while k < 6
  alter rbd$&k = 1e3
  alter rbu$&k = 1e9
  let k = k + 1
end
alter rbd5 = 1e9
alter rbu5 = 1e3
let k = 0
while k < 10
  alter rfd$&k = 1e3
  alter rfu$&k = 1e9
  let k = k + 1
end
alter rfd9 = 1e9
alter rfu9 = 1e3
let tguess = 1e-9/f0t[32]
let tstep = tguess/40
if tstep > 8e-12
  let tstep = 8e-12
end
let tstop = 26.15e-9 + 5*tguess
tran 1p $&tstop 0 $&tstep uic
let vh = 0.5*v(xdut.vr)[length(v(xdut.vr))-1]
let ta1 = -1
let ta2 = -1
let tb1 = -1
let tb2 = -1
meas tran ta1 when v(xdut.xring.n1)=vh rise=1 td=16.15n > meas.log
meas tran ta2 when v(xdut.xring.n1)=vh rise=5 td=16.15n > meas.log
meas tran tb1 when v(xdut.xring.n1)=vh rise=1 td=26.15n > meas.log
meas tran tb2 when v(xdut.xring.n1)=vh rise=5 td=26.15n > meas.log
meas tran vbpa find v(xdut.xdac.vbp) at=50p > meas.log
meas tran vbpb find v(xdut.xdac.vbp) at=26.15n > meas.log
let envbp = 1e6*(vbpb - vbpa)
if (ta1 > 0) & (ta2 > ta1)
  let fen = 4/(ta2 - ta1)/1e9
  echo "enset 16 $&fen"
else
  echo "enset 16 nan"
end
if (tb1 > 0) & (tb2 > tb1)
  let fen = 4/(tb2 - tb1)/1e9
  echo "enset 26 $&fen"
else
  echo "enset 26 nan"
end
destroy all

* ---- point nearest 4 GHz with the real ckv load
let bbest = 0
let cbest = 0
let dbest = 1e9
let bb = 0
while bb < 64
  if abs(f0t[bb] - 4) < dbest
    let dbest = abs(f0t[bb] - 4)
    let bbest = bb
    let cbest = 0
  end
  if abs(f1t[bb] - 4) < dbest
    let dbest = abs(f1t[bb] - 4)
    let bbest = bb
    let cbest = 1023
  end
  let bb = bb + 1
end
let ftab = f0t[bbest]
if cbest > 0
  let ftab = f1t[bbest]
end
let kdco = 1000*(f1t[bbest] - f0t[bbest])/1023
alterparam realload=1
reset
alter @c.xdut.xdac.cf[ic] = $&vcf
let k = 0
while k < 6
  if (floor(bbest/2^k) - 2*floor(bbest/2^(k+1))) > 0.5
    alter rbd$&k = 1e9
    alter rbu$&k = 1e3
  end
  let k = k + 1
end
let k = 0
while k < 10
  if (floor(cbest/2^k) - 2*floor(cbest/2^(k+1))) > 0.5
    alter rfd$&k = 1e9
    alter rfu$&k = 1e3
  end
  let k = k + 1
end
* 6 ns, so that the restorer's self-bias has settled; read over the last 4 periods
let tguess = 1e-9/ftab
let tstep = tguess/40
if tstep > 6e-12
  let tstep = 6e-12
end
let tdel = 6e-9 - 5.4*tguess
let tstop = 6e-9
tran 1p $&tstop 0 $&tstep uic
let vh = 0.5*v(xdut.vr)[length(v(xdut.vr))-1]
let vhc = 0.5*v(vdd)[length(v(vdd))-1]
let t1 = -1
let t2 = -1
let tc1 = -1
let tc2 = -1
let tf = -1
meas tran t1 when v(xdut.xring.n1)=vh rise=1 td=tdel > meas.log
meas tran t2 when v(xdut.xring.n1)=vh rise=5 td=tdel > meas.log
meas tran tc1 when v(ckv)=vhc rise=1 td=tdel > meas.log
meas tran tc2 when v(ckv)=vhc rise=5 td=tdel > meas.log
meas tran tf when v(ckv)=vhc fall=1 td=tc1 > meas.log
meas tran iavg avg i(Vdd) from=t1 to=t2 > meas.log
meas tran ckmin min v(ckv) from=t1 to=t2 > meas.log
meas tran ckmax max v(ckv) from=t1 to=t2 > meas.log
let f4g = -1
if (t1 > 0) & (t2 > t1) & (tc1 > 0) & (tc2 > tc1) & (tf > tc1)
  let f4g = 4/(t2 - t1)/1e9
  let fck = 4/(tc2 - tc1)/1e9
  let duty = 100*(tf - tc1)*fck*1e9
  let i4g = -1000*iavg
  let p4g = i4g*v(vdd)[length(v(vdd))-1]
  let lshift = 100*(f4g - ftab)/ftab
  let swing = 100*(ckmax - ckmin)/v(vdd)[length(v(vdd))-1]
  if swing < 90
    echo "dco bench: ckv swings only $&swing % of vdd"
    let nbad = nbad + 1
  end
else
  let nbad = nbad + 1
end

if nbad > 0
  echo "dco bench: $&nbad point(s) failed to measure; no figures"
else
  let headroom = 1000*(v(vdd)[length(v(vdd))-1] - vrmax)
  let fmin = f0t[63]
  let fmax = f1t[0]
  echo "f_min_ghz = $&fmin"
  echo "f_max_ghz = $&fmax"
  echo "f_b0_80_ghz = $&fb080"
  echo "f_b63_20_ghz = $&fb6320"
  echo "fine_span_pct = $&sspan"
  echo "top_step_pct = $&topstep"
  echo "step_max_pct = $&sstep"
  echo "power_4g_mw = $&p4g"
  echo "i_4g_ma = $&i4g"
  echo "f_4g_ghz = $&f4g"
  echo "band_4g = $&bbest"
  echo "code_4g = $&cbest"
  echo "kdco_4g_mhz_lsb = $&kdco"
  echo "duty_4g_pct = $&duty"
  echo "load_shift_pct = $&lshift"
  echo "ckv_swing_pct = $&swing"
  echo "vr_max_v = $&vrmax"
  echo "dac_headroom_mv = $&headroom"
  echo "en_vbp_step_uv = $&envbp"
  echo "vbp_offset_off_uv = $&vbpoff"
end
shell python3 $ROOT/benches/dco_post.py cpu
.endc
.end
