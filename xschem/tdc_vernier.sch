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
C {lab_pin.sym} 540 160 0 0 {name=l17 lab=fh}
C {lab_pin.sym} 540 180 0 0 {name=l18 lab=f[0]}
C {lab_pin.sym} 540 200 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l20 lab=vss}
T {bias, fast line starts a head stage late} 680 200 0 0 0.2 0.2 {}
C {tdc_vernier_sst.sym} 1400 0 0 0 {name=XS[23:0]}
C {lab_pin.sym} 1340 -40 0 0 {name=l30 lab=s[23:0]}
C {lab_pin.sym} 1340 -20 0 0 {name=l31 lab=s[24:1]}
C {lab_pin.sym} 1340 0 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1340 20 0 0 {name=l33 lab=vss}
T {slow line} 1480 0 0 0 0.2 0.2 {}
C {tdc_vernier_fst.sym} 1400 200 0 0 {name=XF[23:0]}
C {lab_pin.sym} 1340 160 0 0 {name=l34 lab=f[23:0]}
C {lab_pin.sym} 1340 180 0 0 {name=l35 lab=f[24:1]}
C {lab_pin.sym} 1340 200 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1340 220 0 0 {name=l37 lab=vss}
T {fast line} 1480 200 0 0 0.2 0.2 {}
C {tdc_vernier_arb.sym} 1400 400 0 0 {name=XA[23:0]}
C {lab_pin.sym} 1340 360 0 0 {name=l38 lab=s[24:1]}
C {lab_pin.sym} 1340 380 0 0 {name=l39 lab=f[24:1]}
C {lab_pin.sym} 1340 400 0 0 {name=l40 lab=q_f[23:0]}
C {lab_pin.sym} 1340 420 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1340 440 0 0 {name=l42 lab=vss}
T {arbiters, q_f[k] = 1 if the slow edge led at stage k} 1480 400 0 0 0.2 0.2 {}
C {tdc_vernier_sst.sym} 2200 200 0 0 {name=XSE}
C {lab_pin.sym} 2140 160 0 0 {name=l43 lab=s[24]}
C {lab_pin.sym} 2140 180 0 0 {name=l44 lab=se}
C {lab_pin.sym} 2140 200 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2140 220 0 0 {name=l46 lab=vss}
T {end load, slow line} 2280 200 0 0 0.2 0.2 {}
C {tdc_vernier_fst.sym} 2200 400 0 0 {name=XFE}
C {lab_pin.sym} 2140 360 0 0 {name=l47 lab=f[24]}
C {lab_pin.sym} 2140 380 0 0 {name=l48 lab=fe}
C {lab_pin.sym} 2140 400 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2140 420 0 0 {name=l50 lab=vss}
T {end load, fast line} 2280 400 0 0 0.2 0.2 {}
C {wload.sym} 2600 0 0 0 {name=CW0[24:0] c=0.15f}
C {lab_pin.sym} 2600 0 0 0 {name=l52 lab=s[24:0]}
C {wload.sym} 2700 0 0 0 {name=CW1[24:0] c=0.15f}
C {lab_pin.sym} 2700 0 0 0 {name=l54 lab=f[24:0]}
C {wload.sym} 2800 0 0 0 {name=C55 c=0.15f}
C {lab_pin.sym} 2800 0 0 0 {name=l56 lab=fh}
C {wload.sym} 2900 0 0 0 {name=C57 c=0.15f}
C {lab_pin.sym} 2900 0 0 0 {name=l58 lab=se}
C {wload.sym} 3000 0 0 0 {name=C59 c=0.15f}
C {lab_pin.sym} 3000 0 0 0 {name=l60 lab=fe}
T {Use. res_a and res_b start the lines on their rising edges and may stay high, but both must be low
again before clr falls, or the lines launch again. clr high resets both launch latches; the lines then
empty from their inputs, and every node and q_f is low 260 / 350 / 200 ps after clr rises (tt / ss / ff).
q_f is final 160 / 240 / 130 ps after res_b at a residue of 2.2 coarse steps, and held until clr.
Code = floor((res_b - res_a)/t_res + bias) with t_res 2.33 / 3.22 / 1.77 ps (slope of the transfer)
and bias 3.1 to 3.3, so a zero residue reads 3. Simulate with a maximum step of 1 ps: coarser steps
miss the edges by tenths of a ps.} -400 -650 0 0 0.2 0.2 {}
