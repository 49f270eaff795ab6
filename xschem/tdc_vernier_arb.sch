v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
tdc_vernier_arb.sch  Vernier arbiter, NAND SR latch
--------------------------------------------------------------------} -400 -450 0 0 0.3 0.3 {}
T {q = 1 when a (slow line) led; both inputs low clear it} -400 -360 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=b}
C {opin.sym} -300 -240 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=Napi model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=qa}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l9 lab=vdd}
T {clear only, small line load} 60 -90 0 0 0.2 0.2 {}
C {pfet.sym} 250 -100 0 0 {name=Napf model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 270 -130 0 0 {name=l10 lab=qa}
C {lab_pin.sym} 230 -100 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 270 -70 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 270 -100 0 0 {name=l13 lab=vdd}
T {holds the loser high} 310 -90 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=Nanf model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 70 0 0 {name=l14 lab=qa}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=qb}
C {lab_pin.sym} 20 130 0 0 {name=l16 lab=sa}
C {lab_pin.sym} 20 100 0 0 {name=l17 lab=vss}
T {feedback, top of stack} 60 110 0 0 0.2 0.2 {}
C {nfet.sym} 0 250 0 0 {name=Nani model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 220 0 0 {name=l18 lab=sa}
C {lab_pin.sym} -20 250 0 0 {name=l19 lab=a}
C {lab_pin.sym} 20 280 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l21 lab=vss}
T {input, bottom of stack. The N stack sets the offset: 0.14 ps sigma at tt, 0.20 ps at ss (0.06 LSB)} 60 260 0 0 0.2 0.2 {}
C {wload.sym} 150 400 0 0 {name=C22 c=0.15f}
C {lab_pin.sym} 150 400 0 0 {name=l23 lab=qa}
C {wload.sym} 250 400 0 0 {name=C24 c=0.15f}
C {lab_pin.sym} 250 400 0 0 {name=l25 lab=sa}
C {pfet.sym} 600 -100 0 0 {name=Nbpi model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 -130 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 580 -100 0 0 {name=l27 lab=b}
C {lab_pin.sym} 620 -70 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l29 lab=vdd}
T {clear only, small line load} 660 -90 0 0 0.2 0.2 {}
C {pfet.sym} 850 -100 0 0 {name=Nbpf model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 870 -130 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 830 -100 0 0 {name=l31 lab=qa}
C {lab_pin.sym} 870 -70 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 870 -100 0 0 {name=l33 lab=vdd}
T {holds the loser high} 910 -90 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=Nbnf model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 620 70 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 580 100 0 0 {name=l35 lab=qa}
C {lab_pin.sym} 620 130 0 0 {name=l36 lab=sb}
C {lab_pin.sym} 620 100 0 0 {name=l37 lab=vss}
T {feedback, top of stack} 660 110 0 0 0.2 0.2 {}
C {nfet.sym} 600 250 0 0 {name=Nbni model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 620 220 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 580 250 0 0 {name=l39 lab=b}
C {lab_pin.sym} 620 280 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l41 lab=vss}
T {input, bottom of stack} 660 260 0 0 0.2 0.2 {}
C {wload.sym} 750 400 0 0 {name=C42 c=0.15f}
C {lab_pin.sym} 750 400 0 0 {name=l43 lab=qb}
C {wload.sym} 850 400 0 0 {name=C44 c=0.15f}
C {lab_pin.sym} 850 400 0 0 {name=l45 lab=sb}
C {pfet.sym} 1400 -100 0 0 {name=Noap model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 -130 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1380 -100 0 0 {name=l47 lab=qa}
C {lab_pin.sym} 1420 -70 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1420 -100 0 0 {name=l49 lab=vdd}
T {output} 1460 -90 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=Noan model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=qa}
C {lab_pin.sym} 1420 30 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l53 lab=vss}
T {2 fins into 1 fF and a register input. qb carries no matching load: the offset this adds
(about 0.6 ps at tt) is the same in every arbiter, so it moves only the bias} 1460 10 0 0 0.2 0.2 {}
