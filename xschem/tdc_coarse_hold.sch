v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_coarse_hold: line cell that holds the line once stopped} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -470 0 0 {name=p1 lab=in}
C {opin.sym} -300 -440 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=clr}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=run}
C {iopin.sym} -300 -350 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1p model=pmos_slvt l=100n nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {as tdc_coarse_cell} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=N1n model=nmos_slvt l=100n nfin=12}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=src}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {12 fins over an 18-fin stack device: the cell and the one ahead of it read 0.4 and 0.5 ps over a plain cell at ff} 460 40 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=Ngo model=nmos_slvt l=100n nfin=18}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=src}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=run}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {run low stops an edge that has not reached this cell} 860 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=Nhn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=src}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {hold: once passed, the cell keeps mid low with run low} 1260 40 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=Nhp1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=hp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=run}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {hold: a stopped edge leaves mid high, not floating} 1660 40 0 0 0.15 0.15 {}
C {pfet.sym} 2000 0 0 0 {name=Nhp2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=hp}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {pfet.sym} 0 250 0 0 {name=N2p model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=mid}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
T {as tdc_coarse_cell} 60 290 0 0 0.15 0.15 {}
C {nfet.sym} 400 250 0 0 {name=N2n model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=out}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=mid}
C {lab_pin.sym} 420 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=vss}
C {nfet.sym} 800 250 0 0 {name=Nrn model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=out}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=clr}
C {lab_pin.sym} 820 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l36 lab=vss}
C {wload.sym} 1200 250 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 1200 250 0 0 {name=l37 lab=mid}
C {wload.sym} 1600 250 0 0 {name=C2 c=0.15f}
C {lab_pin.sym} 1600 250 0 0 {name=l38 lab=src}
C {wload.sym} 2000 250 0 0 {name=C3 c=0.15f}
C {lab_pin.sym} 2000 250 0 0 {name=l39 lab=hp}
