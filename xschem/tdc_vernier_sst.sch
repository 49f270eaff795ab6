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
C {ipin.sym} -300 -270 0 0 {name=p2 lab=clrb}
C {opin.sym} -300 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=foot}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt l=20n nfin=9}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vdd}
T {holds mid high between conversions. With N2n it is the load that sets tau_s} 60 10 0 0 0.2 0.2 {}
C {pfet.sym} 0 -150 0 0 {name=N1c model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -180 0 0 {name=l11 lab=mid}
C {lab_pin.sym} -20 -150 0 0 {name=l12 lab=clrb}
C {lab_pin.sym} 20 -120 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l14 lab=vdd}
T {clear, mid rises while the footer is off} 60 -140 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=N1n model=nmos_rvt l=20n nfin=14}
C {lab_pin.sym} 20 70 0 0 {name=l15 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l16 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=foot}
C {lab_pin.sym} 20 100 0 0 {name=l18 lab=vss}
T {launch edge, mid falls, through the line's footer} 60 110 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2p model=pmos_rvt l=20n nfin=14}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=mid}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vdd}
T {launch edge, out rises. 14 launch fins against the fast stage's 24 set t_res = tau_s - tau_f
(2.4 ps at tt)} 460 10 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=N2n model=nmos_rvt l=20n nfin=11}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=mid}
C {lab_pin.sym} 420 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=vss}
T {clear edge, out falls} 460 110 0 0 0.2 0.2 {}
C {wload.sym} 200 250 0 0 {name=C27 c=0.15f}
C {lab_pin.sym} 200 250 0 0 {name=l28 lab=mid}
