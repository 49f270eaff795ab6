tdc bench: TDC through the pfd and cal_mux, conversions at the reference rate
* ------------------------------------------------------------------------------------------------
* tdc.sp  TDC transfer and residue checks through the pfd
* ------------------------------------------------------------------------------------------------
.include $ROOT/spice/tdc.sp

* ---- supply, one ramp ---------------------------------------------------------------------------
Vdd vdd 0 pwl(0 0 40.37p {vdd})

* ---- ref and div: sources, 200 ohm, two kit inverters each --------------------------------------
* Conversion k has ref rising at 300.37 ps + k * 4 ns and div at dt later. The control block moves
* the div edges of conversions 1 to 5 while the transient is stopped, so those dt are placeholders.
* Conversion 4's placeholder must come after the stop at which it is placed, at every corner.
.param dt0=0 dt1=20 dt2=18 dt3=18 dt4=1500 dt5=-70
Vref refs0 0 pulse(0 {vdd} 300.37p 20p 20p 1980p 4n)
Rref refs0 refs '200*rscale'
Crefs refs 0 '1f*wire*cscale'
Xr1 0 vdd refs refb INVx1_ASAP7_75t_R
Xr2 0 vdd refb ref INVx2_ASAP7_75t_R
Cref ref 0 '1f*wire*cscale'
Vdiv divs0 0 pwl(0 0
+ {300.37p+dt0*1p} 0 {320.37p+dt0*1p} {vdd} {2300.37p+dt0*1p} {vdd} {2320.37p+dt0*1p} 0
+ {4300.37p+dt1*1p} 0 {4320.37p+dt1*1p} {vdd} {6300.37p+dt1*1p} {vdd} {6320.37p+dt1*1p} 0
+ {8300.37p+dt2*1p} 0 {8320.37p+dt2*1p} {vdd} {10300.37p+dt2*1p} {vdd} {10320.37p+dt2*1p} 0
+ {12300.37p+dt3*1p} 0 {12320.37p+dt3*1p} {vdd} {14300.37p+dt3*1p} {vdd} {14320.37p+dt3*1p} 0
+ {16300.37p+dt4*1p} 0 {16320.37p+dt4*1p} {vdd} {18300.37p+dt4*1p} {vdd} {18320.37p+dt4*1p} 0
+ {20300.37p+dt5*1p} 0 {20320.37p+dt5*1p} {vdd} {22300.37p+dt5*1p} {vdd} {22320.37p+dt5*1p} 0)
Rdiv divs0 divs '200*rscale'
Cdivs divs 0 '1f*wire*cscale'
Xd1 0 vdd divs divb INVx1_ASAP7_75t_R
Xd2 0 vdd divb div INVx2_ASAP7_75t_R
Cdiv div 0 '1f*wire*cscale'

* ---- clear pulse --------------------------------------------------------------------------------
* One clear after the ramp, then one 2.2 to 2.5 ns after each ref edge, 200 ps after ref falls
Vclr clrs0 0 pwl(0 0 50.37p 0 65.37p {vdd} 135.37p {vdd} 150.37p 0
+ 2500.37p 0 2515.37p {vdd} 2785.37p {vdd} 2800.37p 0
+ 6500.37p 0 6515.37p {vdd} 6785.37p {vdd} 6800.37p 0
+ 10500.37p 0 10515.37p {vdd} 10785.37p {vdd} 10800.37p 0
+ 14500.37p 0 14515.37p {vdd} 14785.37p {vdd} 14800.37p 0
+ 18500.37p 0 18515.37p {vdd} 18785.37p {vdd} 18800.37p 0)
Rclr clrs0 clrs '200*rscale'
Cclrs clrs 0 '1f*wire*cscale'
Xc1 0 vdd clrs clrb INVx1_ASAP7_75t_R
Xc2 0 vdd clrb clr INVx2_ASAP7_75t_R
Cclr clr 0 '1f*wire*cscale'

* ---- static controls ----------------------------------------------------------------------------
* cal, arm and ckv low, so the cal_mux passes start_p and stop_p; tap_prev high for conversion 3
Xt1 0 vdd vdd ctl_lo INVx1_ASAP7_75t_R
Cctl ctl_lo 0 '1f*wire*cscale'
Vtp tps0 0 pwl(0 0 40.37p {vdd} 11300.37p {vdd} 11320.37p 0 14400.37p 0 14420.37p {vdd})
Rtp tps0 tps '200*rscale'
Ctps tps 0 '1f*wire*cscale'
Xt2 0 vdd tps tp INVx1_ASAP7_75t_R
Ctp tp 0 '1f*wire*cscale'

* ---- pfd, cal_mux, tdc --------------------------------------------------------------------------
Xpfd ref div clr start_p stop_p lead vdd 0 pfd
Cstp start_p 0 '1f*wire*cscale'
Csop stop_p 0 '1f*wire*cscale'
Clead lead 0 '1f*wire*cscale'
Xll 0 vdd lead leadb INVx1_ASAP7_75t_R
Xmux start_p stop_p ctl_lo ctl_lo ctl_lo start stop vdd 0 cal_mux
Cst start 0 '1f*wire*cscale'
Cso stop 0 '1f*wire*cscale'
Xtdc start stop clr tp qc39 qc38 qc37 qc36 qc35 qc34 qc33 qc32 qc31 qc30 qc29 qc28 qc27 qc26 qc25
+ qc24 qc23 qc22 qc21 qc20 qc19 qc18 qc17 qc16 qc15 qc14 qc13 qc12 qc11 qc10 qc9 qc8 qc7 qc6 qc5
+ qc4 qc3 qc2 qc1 qc0 qf23 qf22 qf21 qf20 qf19 qf18 qf17 qf16 qf15 qf14 qf13 qf12 qf11 qf10 qf9
+ qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 vdd 0 tdc

* ---- register-input loads -----------------------------------------------------------------------
Xlc0  0 vdd qc0  lc0  INVx1_ASAP7_75t_R
Xlc1  0 vdd qc1  lc1  INVx1_ASAP7_75t_R
Xlc2  0 vdd qc2  lc2  INVx1_ASAP7_75t_R
Xlc3  0 vdd qc3  lc3  INVx1_ASAP7_75t_R
Xlc4  0 vdd qc4  lc4  INVx1_ASAP7_75t_R
Xlc5  0 vdd qc5  lc5  INVx1_ASAP7_75t_R
Xlc6  0 vdd qc6  lc6  INVx1_ASAP7_75t_R
Xlc7  0 vdd qc7  lc7  INVx1_ASAP7_75t_R
Xlc8  0 vdd qc8  lc8  INVx1_ASAP7_75t_R
Xlc9  0 vdd qc9  lc9  INVx1_ASAP7_75t_R
Xlc10 0 vdd qc10 lc10 INVx1_ASAP7_75t_R
Xlc11 0 vdd qc11 lc11 INVx1_ASAP7_75t_R
Xlc12 0 vdd qc12 lc12 INVx1_ASAP7_75t_R
Xlc13 0 vdd qc13 lc13 INVx1_ASAP7_75t_R
Xlc14 0 vdd qc14 lc14 INVx1_ASAP7_75t_R
Xlc15 0 vdd qc15 lc15 INVx1_ASAP7_75t_R
Xlc16 0 vdd qc16 lc16 INVx1_ASAP7_75t_R
Xlc17 0 vdd qc17 lc17 INVx1_ASAP7_75t_R
Xlc18 0 vdd qc18 lc18 INVx1_ASAP7_75t_R
Xlc19 0 vdd qc19 lc19 INVx1_ASAP7_75t_R
Xlc20 0 vdd qc20 lc20 INVx1_ASAP7_75t_R
Xlc21 0 vdd qc21 lc21 INVx1_ASAP7_75t_R
Xlc22 0 vdd qc22 lc22 INVx1_ASAP7_75t_R
Xlc23 0 vdd qc23 lc23 INVx1_ASAP7_75t_R
Xlc24 0 vdd qc24 lc24 INVx1_ASAP7_75t_R
Xlc25 0 vdd qc25 lc25 INVx1_ASAP7_75t_R
Xlc26 0 vdd qc26 lc26 INVx1_ASAP7_75t_R
Xlc27 0 vdd qc27 lc27 INVx1_ASAP7_75t_R
Xlc28 0 vdd qc28 lc28 INVx1_ASAP7_75t_R
Xlc29 0 vdd qc29 lc29 INVx1_ASAP7_75t_R
Xlc30 0 vdd qc30 lc30 INVx1_ASAP7_75t_R
Xlc31 0 vdd qc31 lc31 INVx1_ASAP7_75t_R
Xlc32 0 vdd qc32 lc32 INVx1_ASAP7_75t_R
Xlc33 0 vdd qc33 lc33 INVx1_ASAP7_75t_R
Xlc34 0 vdd qc34 lc34 INVx1_ASAP7_75t_R
Xlc35 0 vdd qc35 lc35 INVx1_ASAP7_75t_R
Xlc36 0 vdd qc36 lc36 INVx1_ASAP7_75t_R
Xlc37 0 vdd qc37 lc37 INVx1_ASAP7_75t_R
Xlc38 0 vdd qc38 lc38 INVx1_ASAP7_75t_R
Xlc39 0 vdd qc39 lc39 INVx1_ASAP7_75t_R
Xlf0  0 vdd qf0  lf0  INVx1_ASAP7_75t_R
Xlf1  0 vdd qf1  lf1  INVx1_ASAP7_75t_R
Xlf2  0 vdd qf2  lf2  INVx1_ASAP7_75t_R
Xlf3  0 vdd qf3  lf3  INVx1_ASAP7_75t_R
Xlf4  0 vdd qf4  lf4  INVx1_ASAP7_75t_R
Xlf5  0 vdd qf5  lf5  INVx1_ASAP7_75t_R
Xlf6  0 vdd qf6  lf6  INVx1_ASAP7_75t_R
Xlf7  0 vdd qf7  lf7  INVx1_ASAP7_75t_R
Xlf8  0 vdd qf8  lf8  INVx1_ASAP7_75t_R
Xlf9  0 vdd qf9  lf9  INVx1_ASAP7_75t_R
Xlf10 0 vdd qf10 lf10 INVx1_ASAP7_75t_R
Xlf11 0 vdd qf11 lf11 INVx1_ASAP7_75t_R
Xlf12 0 vdd qf12 lf12 INVx1_ASAP7_75t_R
Xlf13 0 vdd qf13 lf13 INVx1_ASAP7_75t_R
Xlf14 0 vdd qf14 lf14 INVx1_ASAP7_75t_R
Xlf15 0 vdd qf15 lf15 INVx1_ASAP7_75t_R
Xlf16 0 vdd qf16 lf16 INVx1_ASAP7_75t_R
Xlf17 0 vdd qf17 lf17 INVx1_ASAP7_75t_R
Xlf18 0 vdd qf18 lf18 INVx1_ASAP7_75t_R
Xlf19 0 vdd qf19 lf19 INVx1_ASAP7_75t_R
Xlf20 0 vdd qf20 lf20 INVx1_ASAP7_75t_R
Xlf21 0 vdd qf21 lf21 INVx1_ASAP7_75t_R
Xlf22 0 vdd qf22 lf22 INVx1_ASAP7_75t_R
Xlf23 0 vdd qf23 lf23 INVx1_ASAP7_75t_R

* KLU: about a quarter less CPU than the default sparse solver, with the same codes
.option klu

* ------------------------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------------------------
.control
set num_threads=1
* wait for a simulation slot (benches/slot.py), behind the shorter decks
shell python3 $ROOT/benches/slot.py 1

* ---- simulator ----------------------------------------------------------------------------------
* chgtol 1e-17 through the conversions, 1e-18 through the ramp and the first clear, where every
* node starts from 0 V. The ceiling is 20 ps: against 1 ps at chgtol 1e-18, one conversion in loop
* conditions (dt = 5 ps) read stop - start 0.14 ps long at tt and 0.02 ps at ff, the residue 0.02 ps
* long, the Vernier's stage steps within 0.04 ps and the same codes.
set tmax = 20p
option chgtol=1e-18

* ---- conversions --------------------------------------------------------------------------------
* 0     dt = 0: the operating point, and the Vernier's stage steps
* 1, 2  either side of the coarse boundary one count above dt = 0 (residue near 0.05 and 0.95)
* 3     tap_prev high at the dt of the pair's lower count
* 4     count 34, the top of the range, residue near half a coarse step
* 5     div first by 1.5 coarse steps at the flops, for lead
let tref = 300.37e-12 + 4e-9*vector(6)
let d0 = 0
let d1 = 20
let d2 = 18
let d3 = 18
let d4 = 1500
let d5 = -70
let tend = tref[5] + 1.96e-9

* ---- stops --------------------------------------------------------------------------------------
let ts1 = tref[1] - 0.5e-9
let ts2 = tref[2] - 0.5e-9
stop when time = 250p
stop when time = $&ts1
stop when time = $&ts2
tran 1p $&tend 0 $tmax uic
option chgtol=1e-17

* ---- placement from conversion 0 ----------------------------------------------------------------
resume
let vh = 0.5*v(vdd)[length(time)-1]
let vddv = 2*vh
let ta = tref[0]
meas tran sta0 when v(start)=$&vh rise=1 td=$&ta
meas tran sto0 when v(stop)=$&vh rise=1 td=$&ta
meas tran ra0 when v(xtdc.res_a)=$&vh rise=1 td=$&ta
meas tran rb0 when v(xtdc.res_b)=$&vh rise=1 td=$&ta
* the coarse line stops once stop has sampled it, so its step comes from the replica cells
meas tran tp0 when v(xtdc.tap[0])=$&vh rise=1 td=$&ta
meas tran sd0 when v(xtdc.sdly[0])=$&vh rise=1 td=$&ta
meas tran sd6 when v(xtdc.sdly[6])=$&vh rise=1 td=$&ta
let tc = tref[0] + 1.95e-9
let nc0 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  meas tran qv find v(qc$k) at=$&tc
  let nc0 = nc0 + (qv gt vh)
end
let tau0 = (sd6 - sd0)/6
let int0 = sto0 - sta0
let res0 = rb0 - ra0
let j0 = nc0
let jm = j0 - 1
meas tran tlast0 when v(xtdc.tap[$&jm])=$&vh rise=1 td=$&ta
* stop + ds is the latches' sampling instant, taken as the instant a zero residue is read
let ds = res0 + tlast0 - sto0
let d1 = (2.05*tau0 - res0)*1e12
let d2 = d1 - 0.15*tau0*1e12
let d3 = d2
let d5 = (-int0 - 1.5*tau0)*1e12
echo "tdcplace 0 $&tau0 $&int0 $&res0 $&j0 $&ds"
set dl = ""
foreach k 0 1 2 3 4 5
  let tr = tref[$k] + d$k*1e-12
  let tq = tr + 20e-12
  let tg = tr + 2e-9
  let tf = tg + 20e-12
  set dl = "$dl $&tr 0 $&tq $&vddv $&tg $&vddv $&tf 0"
end
alter @vdiv[pwl] = [ 0 0 $dl ]

* ---- pair and tap_prev from conversion 1 --------------------------------------------------------
resume
let ta = tref[1]
meas tran sta1 when v(start)=$&vh rise=1 td=$&ta
meas tran sto1 when v(stop)=$&vh rise=1 td=$&ta
meas tran ra1 when v(xtdc.res_a)=$&vh rise=1 td=$&ta
meas tran rb1 when v(xtdc.res_b)=$&vh rise=1 td=$&ta
let tc = tref[1] + 1.95e-9
let j1 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  meas tran qv find v(qc$k) at=$&tc
  let j1 = j1 + (qv gt vh)
end
let res1 = rb1 - ra1
if j1 > j0 + 1
  let d2 = d1 - (res1 + 0.1*tau0)*1e12
  let d3 = d2
else
  let d2 = d1 + 0.15*tau0*1e12
  let d3 = d1
end
* conversion 4: the coarse line of conversion 4 is read while it runs, before stop, so its taps
* carry the step of a transparent latch; tap 33 is extrapolated from taps 14 to 20
let ts3 = tref[4] + (tp0 - tref[0]) + 21.5*tau0
echo "tdcplace 1 $&j1 $&res1 $&ts3"
set dl = ""
foreach k 0 1 2 3 4 5
  let tr = tref[$k] + d$k*1e-12
  let tq = tr + 20e-12
  let tg = tr + 2e-9
  let tf = tg + 20e-12
  set dl = "$dl $&tr 0 $&tq $&vddv $&tg $&vddv $&tf 0"
end
alter @vdiv[pwl] = [ 0 0 $dl ]
stop when time = $&ts3

* ---- range conversion from its own line ---------------------------------------------------------
resume
let ta = tref[4]
meas tran sta4 when v(start)=$&vh rise=1 td=$&ta
meas tran tq14 when v(xtdc.tap[14])=$&vh rise=1 td=$&ta
meas tran tq20 when v(xtdc.tap[20])=$&vh rise=1 td=$&ta
let tau4 = (tq20 - tq14)/6
let tst4 = tq20 + 13.5*tau4 - ds
let d4 = (tst4 - sta4 - int0)*1e12
echo "tdcplace 4 $&tau4 $&tst4"
let tr4 = tref[4] + d4*1e-12
if tr4 < ts3 + 5e-12
  echo "tdcfail placement of conversion 4"
end
set dl = ""
foreach k 0 1 2 3 4 5
  let tr = tref[$k] + d$k*1e-12
  let tq = tr + 20e-12
  let tg = tr + 2e-9
  let tf = tg + 20e-12
  set dl = "$dl $&tr 0 $&tq $&vddv $&tg $&vddv $&tf 0"
end
alter @vdiv[pwl] = [ 0 0 $dl ]
resume

* ---- readings -----------------------------------------------------------------------------------
* One line a conversion:
*   tdcrun K DT_PS TAP_PREV NC NF NC2 NF2 LEAD DIN_PS RES_PS
* (counts at 1.5 ns and 1.95 ns after ref, DIN = stop - start at the tdc, RES = res_b - res_a),
* and the lag f[n] - s[n] of the Vernier's two lines at every node, launch to last arbiter, in ps:
*   tdclag K L0 .. L24
* tra and trb are preset before every search, so a missing edge reads far off, not stale.
* The range conversion is judged on the 1.95 ns counts, the last before the TDC register samples
* on ref falling: its interval alone is over 1 ns at ss, so its fine code can come after 1.5 ns. The
* coarse line's stop does not cut it short, because the line runs until the replica line started
* by stop has run its length, so tap 38 (the residue tap of count 34) still rises.
foreach k 0 1 2 3 4 5
  let ta = tref[$k]
  let t1 = tref[$k] + 1.5e-9
  let t2 = tref[$k] + 1.95e-9
  meas tran sta when v(start)=$&vh rise=1 td=$&ta
  meas tran sto when v(stop)=$&vh rise=1 td=$&ta
  let tra = 1
  let trb = 2
  meas tran tra when v(xtdc.res_a)=$&vh rise=1 td=$&ta
  meas tran trb when v(xtdc.res_b)=$&vh rise=1 td=$&ta
  let din = (sto - sta)*1e12
  let res = (trb - tra)*1e12
  let nc1 = 0
  let nc2 = 0
  let nf1 = 0
  let nf2 = 0
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    meas tran qa find v(qc$b) at=$&t1
    meas tran qb find v(qc$b) at=$&t2
    let nc1 = nc1 + (qa gt vh)
    let nc2 = nc2 + (qb gt vh)
  end
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    meas tran qa find v(qf$b) at=$&t1
    meas tran qb find v(qf$b) at=$&t2
    let nf1 = nf1 + (qa gt vh)
    let nf2 = nf2 + (qb gt vh)
  end
  meas tran qa find v(lead) at=$&t2
  let ld = qa gt vh
  let dtk = d$k
  let kk = $k
  let pv = kk eq 3
  echo "tdcrun $k $&dtk $&pv $&nc1 $&nf1 $&nc2 $&nf2 $&ld $&din $&res"
  set lags = ""
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
    let tra = 1
    let trb = 2
    meas tran tra when v(xtdc.xv.s[$n])=$&vh rise=1 td=$&ta
    meas tran trb when v(xtdc.xv.f[$n])=$&vh rise=1 td=$&ta
    let lag = (trb - tra)*1e12
    set lags = "$lags $&lag"
  end
  echo "tdclag $k $lags"
end

* ---- coarse step --------------------------------------------------------------------------------
* From the range conversion, whose taps 4 to 30 all rise before stop, as the taps of a count do
let ta = tref[4]
meas tran tp4 when v(xtdc.tap[4])=$&vh rise=1 td=$&ta
meas tran tp30 when v(xtdc.tap[30])=$&vh rise=1 td=$&ta
let tau = (tp30 - tp4)/26*1e12
echo "coarse_step_ps = $&tau"

* ---- time points --------------------------------------------------------------------------------
* Accepted points of the ramp and of each conversion, from its ref edge to the next
let inw = time lt tref[0]
let np = mean(inw)*length(inw)
echo "tdcpoints ramp $&np"
foreach k 0 1 2 3 4 5
  let ta = tref[$k]
  let tb = ta + 4e-9
  let inw = (time ge ta) and (time lt tb)
  let np = mean(inw)*length(inw)
  echo "tdcpoints $k $&np"
end
rusage all
.endc
.end
