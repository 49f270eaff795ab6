v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
tdc_vernier_sst.sch  Vernier slow-line stage, tau_s
--------------------------------------------------------------------} -400 -450 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {clear edge, 16 fins so the slow line clears no later than the fast one} 60 10 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=N1n model=nmos_rvt l=20n nfin=14}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
T {launch edge, mid falls. 14 launch fins against the fast stage's 24 set t_res = tau_s - tau_f
(2.3 ps at tt)} 60 110 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2p model=pmos_rvt l=20n nfin=14}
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
