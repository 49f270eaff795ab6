* --------------------------------------------------------------------------------------------------
* tdc.sp: time-to-digital converter and its clear pulse
* --------------------------------------------------------------------------------------------------

* --------------------------------------------------------------------------------------------------
* tdc
* --------------------------------------------------------------------------------------------------
* The residue mux takes tap[j+4] for a count j, so the select and the strobe have 4*tau_c after
* the sampling instant, and 35 counts carry a residue. A count above 34 reads as saturated. With
* tap_prev the extra coarse step is added on the dummy side (sdly[5]), so res_a keeps the select
* and strobe timing of a normal reading. The loop reads e = count(q_c)*R + count(q_f) - 3, with R
* measured through tap_prev.
.subckt tdc start stop clr tap_prev q_c[39] q_c[38] q_c[37] q_c[36] q_c[35] q_c[34] q_c[33] q_c[32]
+ q_c[31] q_c[30] q_c[29] q_c[28] q_c[27] q_c[26] q_c[25] q_c[24] q_c[23] q_c[22] q_c[21] q_c[20]
+ q_c[19] q_c[18] q_c[17] q_c[16] q_c[15] q_c[14] q_c[13] q_c[12] q_c[11] q_c[10] q_c[9] q_c[8]
+ q_c[7] q_c[6] q_c[5] q_c[4] q_c[3] q_c[2] q_c[1] q_c[0] q_f[23] q_f[22] q_f[21] q_f[20] q_f[19]
+ q_f[18] q_f[17] q_f[16] q_f[15] q_f[14] q_f[13] q_f[12] q_f[11] q_f[10] q_f[9] q_f[8] q_f[7]
+ q_f[6] q_f[5] q_f[4] q_f[3] q_f[2] q_f[1] q_f[0] vdd vss

* coarse line
Xc start stop clr tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30]
+ tap[29] tap[28] tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18]
+ tap[17] tap[16] tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5]
+ tap[4] tap[3] tap[2] tap[1] tap[0] ck ckb sdly[6] sdly[5] sdly[4] sdly[3] sdly[2] sdly[1] sdly[0]
+ stbn vdd vss tdc_coarse

* latches and residue selector
Xs tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28]
+ tap[27] tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16]
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3]
+ tap[2] tap[1] tap[0] ck ckb sdly[6] sdly[5] sdly[4] sdly[3] sdly[2] sdly[1] sdly[0] stbn tap_prev
+ q_c[39] q_c[38] q_c[37] q_c[36] q_c[35] q_c[34] q_c[33] q_c[32] q_c[31] q_c[30] q_c[29] q_c[28]
+ q_c[27] q_c[26] q_c[25] q_c[24] q_c[23] q_c[22] q_c[21] q_c[20] q_c[19] q_c[18] q_c[17] q_c[16]
+ q_c[15] q_c[14] q_c[13] q_c[12] q_c[11] q_c[10] q_c[9] q_c[8] q_c[7] q_c[6] q_c[5] q_c[4] q_c[3]
+ q_c[2] q_c[1] q_c[0] res_a res_b vdd vss tdc_sel

* Vernier
Xv res_a res_b clr q_f[23] q_f[22] q_f[21] q_f[20] q_f[19] q_f[18] q_f[17] q_f[16] q_f[15] q_f[14]
+ q_f[13] q_f[12] q_f[11] q_f[10] q_f[9] q_f[8] q_f[7] q_f[6] q_f[5] q_f[4] q_f[3] q_f[2] q_f[1]
+ q_f[0] vdd vss tdc_vernier

* wire between the blocks and to the logic
Cw_tap39     tap[39]   0 '1f*wire*cscale'
Cw_tap38     tap[38]   0 '1f*wire*cscale'
Cw_tap37     tap[37]   0 '1f*wire*cscale'
Cw_tap36     tap[36]   0 '1f*wire*cscale'
Cw_tap35     tap[35]   0 '1f*wire*cscale'
Cw_tap34     tap[34]   0 '1f*wire*cscale'
Cw_tap33     tap[33]   0 '1f*wire*cscale'
Cw_tap32     tap[32]   0 '1f*wire*cscale'
Cw_tap31     tap[31]   0 '1f*wire*cscale'
Cw_tap30     tap[30]   0 '1f*wire*cscale'
Cw_tap29     tap[29]   0 '1f*wire*cscale'
Cw_tap28     tap[28]   0 '1f*wire*cscale'
Cw_tap27     tap[27]   0 '1f*wire*cscale'
Cw_tap26     tap[26]   0 '1f*wire*cscale'
Cw_tap25     tap[25]   0 '1f*wire*cscale'
Cw_tap24     tap[24]   0 '1f*wire*cscale'
Cw_tap23     tap[23]   0 '1f*wire*cscale'
Cw_tap22     tap[22]   0 '1f*wire*cscale'
Cw_tap21     tap[21]   0 '1f*wire*cscale'
Cw_tap20     tap[20]   0 '1f*wire*cscale'
Cw_tap19     tap[19]   0 '1f*wire*cscale'
Cw_tap18     tap[18]   0 '1f*wire*cscale'
Cw_tap17     tap[17]   0 '1f*wire*cscale'
Cw_tap16     tap[16]   0 '1f*wire*cscale'
Cw_tap15     tap[15]   0 '1f*wire*cscale'
Cw_tap14     tap[14]   0 '1f*wire*cscale'
Cw_tap13     tap[13]   0 '1f*wire*cscale'
Cw_tap12     tap[12]   0 '1f*wire*cscale'
Cw_tap11     tap[11]   0 '1f*wire*cscale'
Cw_tap10     tap[10]   0 '1f*wire*cscale'
Cw_tap9      tap[9]    0 '1f*wire*cscale'
Cw_tap8      tap[8]    0 '1f*wire*cscale'
Cw_tap7      tap[7]    0 '1f*wire*cscale'
Cw_tap6      tap[6]    0 '1f*wire*cscale'
Cw_tap5      tap[5]    0 '1f*wire*cscale'
Cw_tap4      tap[4]    0 '1f*wire*cscale'
Cw_tap3      tap[3]    0 '1f*wire*cscale'
Cw_tap2      tap[2]    0 '1f*wire*cscale'
Cw_tap1      tap[1]    0 '1f*wire*cscale'
Cw_tap0      tap[0]    0 '1f*wire*cscale'
Cw_ck        ck        0 '1f*wire*cscale'
Cw_ckb       ckb       0 '1f*wire*cscale'
Cw_sdly6     sdly[6]   0 '1f*wire*cscale'
Cw_sdly5     sdly[5]   0 '1f*wire*cscale'
Cw_sdly4     sdly[4]   0 '1f*wire*cscale'
Cw_sdly3     sdly[3]   0 '1f*wire*cscale'
Cw_sdly2     sdly[2]   0 '1f*wire*cscale'
Cw_sdly1     sdly[1]   0 '1f*wire*cscale'
Cw_sdly0     sdly[0]   0 '1f*wire*cscale'
Cw_stbn      stbn      0 '1f*wire*cscale'
Cw_res_a     res_a     0 '1f*wire*cscale'
Cw_res_b     res_b     0 '1f*wire*cscale'
Cw_q_c39     q_c[39]   0 '1f*wire*cscale'
Cw_q_c38     q_c[38]   0 '1f*wire*cscale'
Cw_q_c37     q_c[37]   0 '1f*wire*cscale'
Cw_q_c36     q_c[36]   0 '1f*wire*cscale'
Cw_q_c35     q_c[35]   0 '1f*wire*cscale'
Cw_q_c34     q_c[34]   0 '1f*wire*cscale'
Cw_q_c33     q_c[33]   0 '1f*wire*cscale'
Cw_q_c32     q_c[32]   0 '1f*wire*cscale'
Cw_q_c31     q_c[31]   0 '1f*wire*cscale'
Cw_q_c30     q_c[30]   0 '1f*wire*cscale'
Cw_q_c29     q_c[29]   0 '1f*wire*cscale'
Cw_q_c28     q_c[28]   0 '1f*wire*cscale'
Cw_q_c27     q_c[27]   0 '1f*wire*cscale'
Cw_q_c26     q_c[26]   0 '1f*wire*cscale'
Cw_q_c25     q_c[25]   0 '1f*wire*cscale'
Cw_q_c24     q_c[24]   0 '1f*wire*cscale'
Cw_q_c23     q_c[23]   0 '1f*wire*cscale'
Cw_q_c22     q_c[22]   0 '1f*wire*cscale'
Cw_q_c21     q_c[21]   0 '1f*wire*cscale'
Cw_q_c20     q_c[20]   0 '1f*wire*cscale'
Cw_q_c19     q_c[19]   0 '1f*wire*cscale'
Cw_q_c18     q_c[18]   0 '1f*wire*cscale'
Cw_q_c17     q_c[17]   0 '1f*wire*cscale'
Cw_q_c16     q_c[16]   0 '1f*wire*cscale'
Cw_q_c15     q_c[15]   0 '1f*wire*cscale'
Cw_q_c14     q_c[14]   0 '1f*wire*cscale'
Cw_q_c13     q_c[13]   0 '1f*wire*cscale'
Cw_q_c12     q_c[12]   0 '1f*wire*cscale'
Cw_q_c11     q_c[11]   0 '1f*wire*cscale'
Cw_q_c10     q_c[10]   0 '1f*wire*cscale'
Cw_q_c9      q_c[9]    0 '1f*wire*cscale'
Cw_q_c8      q_c[8]    0 '1f*wire*cscale'
Cw_q_c7      q_c[7]    0 '1f*wire*cscale'
Cw_q_c6      q_c[6]    0 '1f*wire*cscale'
Cw_q_c5      q_c[5]    0 '1f*wire*cscale'
Cw_q_c4      q_c[4]    0 '1f*wire*cscale'
Cw_q_c3      q_c[3]    0 '1f*wire*cscale'
Cw_q_c2      q_c[2]    0 '1f*wire*cscale'
Cw_q_c1      q_c[1]    0 '1f*wire*cscale'
Cw_q_c0      q_c[0]    0 '1f*wire*cscale'
Cw_q_f23     q_f[23]   0 '1f*wire*cscale'
Cw_q_f22     q_f[22]   0 '1f*wire*cscale'
Cw_q_f21     q_f[21]   0 '1f*wire*cscale'
Cw_q_f20     q_f[20]   0 '1f*wire*cscale'
Cw_q_f19     q_f[19]   0 '1f*wire*cscale'
Cw_q_f18     q_f[18]   0 '1f*wire*cscale'
Cw_q_f17     q_f[17]   0 '1f*wire*cscale'
Cw_q_f16     q_f[16]   0 '1f*wire*cscale'
Cw_q_f15     q_f[15]   0 '1f*wire*cscale'
Cw_q_f14     q_f[14]   0 '1f*wire*cscale'
Cw_q_f13     q_f[13]   0 '1f*wire*cscale'
Cw_q_f12     q_f[12]   0 '1f*wire*cscale'
Cw_q_f11     q_f[11]   0 '1f*wire*cscale'
Cw_q_f10     q_f[10]   0 '1f*wire*cscale'
Cw_q_f9      q_f[9]    0 '1f*wire*cscale'
Cw_q_f8      q_f[8]    0 '1f*wire*cscale'
Cw_q_f7      q_f[7]    0 '1f*wire*cscale'
Cw_q_f6      q_f[6]    0 '1f*wire*cscale'
Cw_q_f5      q_f[5]    0 '1f*wire*cscale'
Cw_q_f4      q_f[4]    0 '1f*wire*cscale'
Cw_q_f3      q_f[3]    0 '1f*wire*cscale'
Cw_q_f2      q_f[2]    0 '1f*wire*cscale'
Cw_q_f1      q_f[1]    0 '1f*wire*cscale'
Cw_q_f0      q_f[0]    0 '1f*wire*cscale'
Cw_tap_prev  tap_prev  0 '1f*wire*cscale'
.ends tdc

* --------------------------------------------------------------------------------------------------
* tdc_clr_gen
* --------------------------------------------------------------------------------------------------
* clr is high from about 200 ps to 470 ps after ref falls at tt: past the hold of the logic's TDC
* register, and long before the next div edge. Each delay is a slow stage (three 2x-length devices
* in series into a gate capacitor) squared up by an inverter, so the timing costs few devices and
* few time points. clr = not a and b, with a and b delayed copies of ref. The squaring
* inverters are 2x length: a softer edge after a slow ramp keeps the simulator's step from
* jumping across it.
.subckt tdc_clr_gen ref clr vdd vss

* first delay, ref to a
Nap1   ap1  ref  vdd  vdd  pmos_rvt l=40n nfin=1
Nap2   ap2  ref  ap1  vdd  pmos_rvt l=40n nfin=1
Nap3   p    ref  ap2  vdd  pmos_rvt l=40n nfin=1
Nan3   p    ref  an2  vss  nmos_rvt l=40n nfin=1
Nan2   an2  ref  an1  vss  nmos_rvt l=40n nfin=1
Nan1   an1  ref  vss  vss  nmos_rvt l=40n nfin=1
* 14 fins a side set the first delay
Nacn   vss  p    vss  vss  nmos_rvt l=40n nfin=14
Nacp   vdd  p    vdd  vdd  pmos_rvt l=40n nfin=14
Nsap   a    p    vdd  vdd  pmos_rvt l=40n nfin=1
Nsan   a    p    vss  vss  nmos_rvt l=40n nfin=1

* second delay, a to b
Nbp1   bp1  a    vdd  vdd  pmos_rvt l=40n nfin=1
Nbp2   bp2  a    bp1  vdd  pmos_rvt l=40n nfin=1
Nbp3   r    a    bp2  vdd  pmos_rvt l=40n nfin=1
Nbn3   r    a    bn2  vss  nmos_rvt l=40n nfin=1
Nbn2   bn2  a    bn1  vss  nmos_rvt l=40n nfin=1
Nbn1   bn1  a    vss  vss  nmos_rvt l=40n nfin=1
* 33 fins a side set the pulse width
Nbcn   vss  r    vss  vss  nmos_rvt l=40n nfin=33
Nbcp   vdd  r    vdd  vdd  pmos_rvt l=40n nfin=33
Nsbp   b    r    vdd  vdd  pmos_rvt l=40n nfin=1
Nsbn   b    r    vss  vss  nmos_rvt l=40n nfin=1

* pulse and driver
Nip    an   a    vdd  vdd  pmos_rvt l=40n nfin=1
Nin    an   a    vss  vss  nmos_rvt l=40n nfin=1
Ngp1   clrn an   vdd  vdd  pmos_rvt l=20n nfin=2
Ngp2   clrn b    vdd  vdd  pmos_rvt l=20n nfin=2
Ngn1   clrn an   gn   vss  nmos_rvt l=20n nfin=2
Ngn2   gn   b    vss  vss  nmos_rvt l=20n nfin=2
* 8 fins: about 235 fins of clear gates (coarse line 153, Vernier 80) and the pfd's flip-flops
Ndp    clr  clrn vdd  vdd  pmos_rvt l=20n nfin=8
Ndn    clr  clrn vss  vss  nmos_rvt l=20n nfin=8

* wire
Cw_ap1   ap1   0 '0.15f*wire*cscale'
Cw_ap2   ap2   0 '0.15f*wire*cscale'
Cw_an1   an1   0 '0.15f*wire*cscale'
Cw_an2   an2   0 '0.15f*wire*cscale'
Cw_p     p     0 '0.15f*wire*cscale'
Cw_a     a     0 '0.15f*wire*cscale'
Cw_bp1   bp1   0 '0.15f*wire*cscale'
Cw_bp2   bp2   0 '0.15f*wire*cscale'
Cw_bn1   bn1   0 '0.15f*wire*cscale'
Cw_bn2   bn2   0 '0.15f*wire*cscale'
Cw_r     r     0 '0.15f*wire*cscale'
Cw_b     b     0 '0.15f*wire*cscale'
Cw_an    an    0 '0.15f*wire*cscale'
Cw_clrn  clrn  0 '0.15f*wire*cscale'
Cw_gn    gn    0 '0.15f*wire*cscale'
.ends tdc_clr_gen
