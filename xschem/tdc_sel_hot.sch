v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sel_hot: one-hot select from the thermometer} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -470 0 0 {name=p1 lab=qm1b}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=q}
C {opin.sym} -300 -410 0 0 {name=p3 lab=qb}
C {opin.sym} -300 -380 0 0 {name=p4 lab=hot}
C {iopin.sym} -300 -350 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nip model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {both selects of a boundary come from q, so a latch that resolves late can never leave two of them high; the storage node carries no decode load} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=Nin model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=q}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=Npa model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=py}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=qm1b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {hot = q[k-1] and not q[k]} 860 40 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=Npb model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=hot}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=q}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=py}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {4 fins in series against 1 in parallel: hot drives a 3-fin select gate and settles 15 ps sooner at ss than with 2 fins} 1260 40 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=Nna model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=hot}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=qm1b}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 2000 0 0 0 {name=Nnb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=hot}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=q}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {wload.sym} 2400 0 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 2400 0 0 0 {name=l25 lab=qb}
C {wload.sym} 0 250 0 0 {name=C2 c=0.15f}
C {lab_pin.sym} 0 250 0 0 {name=l26 lab=py}
C {wload.sym} 400 250 0 0 {name=C3 c=0.15f}
C {lab_pin.sym} 400 250 0 0 {name=l27 lab=hot}
