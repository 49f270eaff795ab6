v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sel_out: precharged mux node, strobe gate and driver} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -300 -470 0 0 {name=p1 lab=mx}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=stb}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=stbn}
C {opin.sym} -300 -380 0 0 {name=p4 lab=res}
C {iopin.sym} -300 -350 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Npc model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mx}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=stb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {precharge until the strobe: a stack that conducts on an unsettled select is overridden} 60 40 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=Nkip model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=mxb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=mx}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=Nkin model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=mxb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mx}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=Nkp model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=mx}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=mxb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {keeper, 1 fin at 2x length: holds mx against 34 off stacks, weak against one on} 1260 40 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=Npa model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=pn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=stbn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {res = not mx and not stbn} 1660 40 0 0 0.15 0.15 {}
C {pfet.sym} 2000 0 0 0 {name=Npb model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=mx}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=pn}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 2400 0 0 0 {name=Nna model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=stbn}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 0 250 0 0 {name=Nnb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 220 0 0 {name=l29 lab=y}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=mx}
C {lab_pin.sym} 20 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=vss}
C {pfet.sym} 400 250 0 0 {name=Ni2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 220 0 0 {name=l33 lab=yb}
C {lab_pin.sym} 380 250 0 0 {name=l34 lab=y}
C {lab_pin.sym} 420 280 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l36 lab=vdd}
C {nfet.sym} 800 250 0 0 {name=Ni2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 820 220 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 780 250 0 0 {name=l38 lab=y}
C {lab_pin.sym} 820 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l40 lab=vss}
C {pfet.sym} 1200 250 0 0 {name=Ni3p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 220 0 0 {name=l41 lab=res}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=yb}
C {lab_pin.sym} 1220 280 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=vdd}
T {4 fins: the Vernier's launch input and 1 fF} 1260 290 0 0 0.15 0.15 {}
C {nfet.sym} 1600 250 0 0 {name=Ni3n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 220 0 0 {name=l45 lab=res}
C {lab_pin.sym} 1580 250 0 0 {name=l46 lab=yb}
C {lab_pin.sym} 1620 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 250 0 0 {name=l48 lab=vss}
C {wload.sym} 2000 250 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 2000 250 0 0 {name=l49 lab=mxb}
C {wload.sym} 2400 250 0 0 {name=C2 c=0.15f}
C {lab_pin.sym} 2400 250 0 0 {name=l50 lab=pn}
C {wload.sym} 0 500 0 0 {name=C3 c=0.15f}
C {lab_pin.sym} 0 500 0 0 {name=l51 lab=y}
C {wload.sym} 400 500 0 0 {name=C4 c=0.15f}
C {lab_pin.sym} 400 500 0 0 {name=l52 lab=yb}
