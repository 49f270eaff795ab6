v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sel_lat: tap sampling latch, C2MOS with clocked feedback} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -470 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=ckb}
C {opin.sym} -300 -380 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -350 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nip model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pi}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage, 1 fin: the tap's only latch load} 60 40 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=Nicp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=pi}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {clock devices next to the storage node} 460 40 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=Nicn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=qn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=ni}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=Nin model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ni}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {1 fin: an offset only shifts the residue window} 1260 40 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=Noq model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=q}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {2 fins: 1 fF of wire, a register input, the feedback and two decode gates} 1660 40 0 0 0.15 0.15 {}
C {nfet.sym} 2000 0 0 0 {name=Nonq model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 2400 0 0 0 {name=Nfp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=pf}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=q}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {full clocked feedback, on while stop is high: a tap that met the stop edge resolves either way (a one-sided keeper lost such taps)} 2460 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 250 0 0 {name=Nfcp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 220 0 0 {name=l29 lab=qn}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 20 280 0 0 {name=l31 lab=pf}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=vdd}
C {nfet.sym} 400 250 0 0 {name=Nfcn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 220 0 0 {name=l33 lab=qn}
C {lab_pin.sym} 380 250 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 420 280 0 0 {name=l35 lab=nf}
C {lab_pin.sym} 420 250 0 0 {name=l36 lab=vss}
C {nfet.sym} 800 250 0 0 {name=Nfn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 220 0 0 {name=l37 lab=nf}
C {lab_pin.sym} 780 250 0 0 {name=l38 lab=q}
C {lab_pin.sym} 820 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l40 lab=vss}
C {wload.sym} 1200 250 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 1200 250 0 0 {name=l41 lab=pi}
C {wload.sym} 1600 250 0 0 {name=C2 c=0.15f}
C {lab_pin.sym} 1600 250 0 0 {name=l42 lab=ni}
C {wload.sym} 2000 250 0 0 {name=C3 c=0.15f}
C {lab_pin.sym} 2000 250 0 0 {name=l43 lab=pf}
C {wload.sym} 2400 250 0 0 {name=C4 c=0.15f}
C {lab_pin.sym} 2400 250 0 0 {name=l44 lab=nf}
C {wload.sym} 0 500 0 0 {name=C5 c=0.15f}
C {lab_pin.sym} 0 500 0 0 {name=l45 lab=qn}
