v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
tdc_vernier.sch  24-stage Vernier fine TDC
--------------------------------------------------------------------} -400 -450 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=res_a}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=res_b}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=clr}
C {opin.sym} -300 -210 0 0 {name=p4 lab=q_f[23:0]}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {tdc_vernier_launch.sym} 0 0 0 0 {name=XLA}
C {lab_pin.sym} -60 -40 0 0 {name=l7 lab=res_a}
C {lab_pin.sym} -60 -20 0 0 {name=l8 lab=clr}
C {lab_pin.sym} -60 0 0 0 {name=l9 lab=s[0]}
C {lab_pin.sym} -60 20 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -60 40 0 0 {name=l11 lab=vss}
T {slow line launch, res_a} 80 0 0 0 0.2 0.2 {}
C {tdc_vernier_launch.sym} 0 200 0 0 {name=XLB}
C {lab_pin.sym} -60 160 0 0 {name=l12 lab=res_b}
C {lab_pin.sym} -60 180 0 0 {name=l13 lab=clr}
C {lab_pin.sym} -60 200 0 0 {name=l14 lab=fh}
C {lab_pin.sym} -60 220 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -60 240 0 0 {name=l16 lab=vss}
T {fast line launch, res_b} 80 200 0 0 0.2 0.2 {}
C {tdc_vernier_hst.sym} 600 200 0 0 {name=XFH}
C {lab_pin.sym} 540 160 0 0 {name=l100 lab=fh}
C {lab_pin.sym} 540 180 0 0 {name=l101 lab=clrb}
C {lab_pin.sym} 540 200 0 0 {name=l102 lab=f[0]}
C {lab_pin.sym} 540 220 0 0 {name=l103 lab=foot_f}
C {lab_pin.sym} 540 240 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 540 260 0 0 {name=l105 lab=vss}
T {bias, fast line starts a head stage late} 680 200 0 0 0.2 0.2 {}
C {tdc_vernier_sst.sym} 1400 0 0 0 {name=XS[23:0]}
C {lab_pin.sym} 1340 -40 0 0 {name=l106 lab=s[23:0]}
C {lab_pin.sym} 1340 -20 0 0 {name=l107 lab=clrb}
C {lab_pin.sym} 1340 0 0 0 {name=l108 lab=s[24:1]}
C {lab_pin.sym} 1340 20 0 0 {name=l109 lab=foot_s}
C {lab_pin.sym} 1340 40 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1340 60 0 0 {name=l111 lab=vss}
T {slow line} 1480 0 0 0 0.2 0.2 {}
C {tdc_vernier_fst.sym} 1400 200 0 0 {name=XF[23:0]}
C {lab_pin.sym} 1340 160 0 0 {name=l112 lab=f[23:0]}
C {lab_pin.sym} 1340 180 0 0 {name=l113 lab=clrb}
C {lab_pin.sym} 1340 200 0 0 {name=l114 lab=f[24:1]}
C {lab_pin.sym} 1340 220 0 0 {name=l115 lab=foot_f}
C {lab_pin.sym} 1340 240 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1340 260 0 0 {name=l117 lab=vss}
T {fast line} 1480 200 0 0 0.2 0.2 {}
C {tdc_vernier_arb.sym} 1400 400 0 0 {name=XA[23:0]}
C {lab_pin.sym} 1340 360 0 0 {name=l118 lab=s[24:1]}
C {lab_pin.sym} 1340 380 0 0 {name=l119 lab=f[24:1]}
C {lab_pin.sym} 1340 400 0 0 {name=l120 lab=q_f[23:0]}
C {lab_pin.sym} 1340 420 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1340 440 0 0 {name=l122 lab=vss}
T {arbiters, q_f[k] = 1 if the slow edge led at stage k} 1480 400 0 0 0.2 0.2 {}
C {tdc_vernier_sst.sym} 2200 200 0 0 {name=XSE}
C {lab_pin.sym} 2140 160 0 0 {name=l123 lab=s[24]}
C {lab_pin.sym} 2140 180 0 0 {name=l124 lab=clrb}
C {lab_pin.sym} 2140 200 0 0 {name=l125 lab=se}
C {lab_pin.sym} 2140 220 0 0 {name=l126 lab=foot_s}
C {lab_pin.sym} 2140 240 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2140 260 0 0 {name=l128 lab=vss}
T {end load, slow line} 2280 200 0 0 0.2 0.2 {}
C {tdc_vernier_fst.sym} 2200 400 0 0 {name=XFE}
C {lab_pin.sym} 2140 360 0 0 {name=l129 lab=f[24]}
C {lab_pin.sym} 2140 380 0 0 {name=l130 lab=clrb}
C {lab_pin.sym} 2140 400 0 0 {name=l131 lab=fe}
C {lab_pin.sym} 2140 420 0 0 {name=l132 lab=foot_f}
C {lab_pin.sym} 2140 440 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2140 460 0 0 {name=l134 lab=vss}
T {end load, fast line} 2280 400 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=Ncp model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 620 570 0 0 {name=l200 lab=clrb}
C {lab_pin.sym} 580 600 0 0 {name=l201 lab=clr}
C {lab_pin.sym} 620 630 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l203 lab=vdd}
T {clrb drives 204 fins of clear pull-ups and 160 of footer gates} 660 610 0 0 0.2 0.2 {}
C {nfet.sym} 600 700 0 0 {name=Ncn model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 620 670 0 0 {name=l204 lab=clrb}
C {lab_pin.sym} 580 700 0 0 {name=l205 lab=clr}
C {lab_pin.sym} 620 730 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l207 lab=vss}
T {clrb falls as clr rises} 660 710 0 0 0.2 0.2 {}
C {nfet.sym} 1000 700 0 0 {name=Nfs model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1020 670 0 0 {name=l208 lab=foot_s}
C {lab_pin.sym} 980 700 0 0 {name=l209 lab=clrb}
C {lab_pin.sym} 1020 730 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l211 lab=vss}
T {slow line's footer. Off while clr is high, so every mid rises at once without a fight} 1060 710 0 0 0.2 0.2 {}
C {nfet.sym} 1400 700 0 0 {name=Nff model=nmos_rvt l=20n nfin=96}
C {lab_pin.sym} 1420 670 0 0 {name=l212 lab=foot_f}
C {lab_pin.sym} 1380 700 0 0 {name=l213 lab=clrb}
C {lab_pin.sym} 1420 730 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l215 lab=vss}
T {fast line's footer. One stage switches at a time, so each sees the same bounce} 1460 710 0 0 0.2 0.2 {}
C {wload.sym} 2600 0 0 0 {name=CW300[24:0] c=0.15f}
C {lab_pin.sym} 2600 0 0 0 {name=l301 lab=s[24:0]}
C {wload.sym} 2700 0 0 0 {name=CW302[24:0] c=0.15f}
C {lab_pin.sym} 2700 0 0 0 {name=l303 lab=f[24:0]}
C {wload.sym} 2800 0 0 0 {name=C304 c=0.15f}
C {lab_pin.sym} 2800 0 0 0 {name=l305 lab=fh}
C {wload.sym} 2900 0 0 0 {name=C306 c=0.15f}
C {lab_pin.sym} 2900 0 0 0 {name=l307 lab=se}
C {wload.sym} 3000 0 0 0 {name=C308 c=0.15f}
C {lab_pin.sym} 3000 0 0 0 {name=l309 lab=fe}
C {wload.sym} 3100 0 0 0 {name=C310 c=1f}
C {lab_pin.sym} 3100 0 0 0 {name=l311 lab=clrb}
C {wload.sym} 3200 0 0 0 {name=C312 c=1f}
C {lab_pin.sym} 3200 0 0 0 {name=l313 lab=foot_s}
C {wload.sym} 3300 0 0 0 {name=C314 c=1f}
C {lab_pin.sym} 3300 0 0 0 {name=l315 lab=foot_f}
T {Use. res_a and res_b start the lines on their rising edges and may stay high, but both must be low
again before clr falls, or the lines launch again. clr high turns off both lines' footers and pulls every
stage's mid high at once, and resets both launch latches, so every node and q_f is low 52 / 71 / 40 ps
after clr rises (tt / ss / ff) and no edge runs down the lines. At a residue of 20 ps the last line node
rises 127 / 175 / 95 ps after res_b, and q_f is held until clr.
Code = floor((res_b - res_a)/t_res + bias) with t_res 2.41 / 3.28 / 1.84 ps (slope of the stage lags),
and a bias of about 3, so a zero residue reads 3. Simulate with a maximum step of 1 ps: coarser steps
miss the edges by tenths of a ps.} -400 -650 0 0 0.2 0.2 {}
