v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
tdc_vernier_hst.sch  Vernier fast-line head stage, sets the bias
--------------------------------------------------------------------} -400 -450 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
T {A slow stage with less launch drive. It starts the fast line about tau_s late, so the bias is
tau_f/t_res + 1, a ratio of like stages that holds over the corners. 11 launch fins (14 in the slow
stage) make up the arbiters' own offset: the bias is 3.1 to 3.3 LSB at tt, ss and ff.} -400 -180 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {clear edge} 60 10 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=N1n model=nmos_rvt l=20n nfin=11}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
T {launch edge, mid falls} 60 110 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2p model=pmos_rvt l=20n nfin=11}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {launch edge, out rises} 460 10 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=N2n model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
T {clear edge} 460 110 0 0 0.2 0.2 {}
C {wload.sym} 200 250 0 0 {name=C21 c=0.15f}
C {lab_pin.sym} 200 250 0 0 {name=l22 lab=mid}
