v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_coarse_cell: coarse delay cell with clear} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -470 0 0 {name=p1 lab=in}
C {opin.sym} -300 -440 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=clr}
C {iopin.sym} -300 -380 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1p model=pmos_slvt l=100n nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {6 fins: its offset sets the coarse step's mismatch. slvt at 5x length keeps the step near 20 ps, and the gate load it puts on the tap takes ss/ff from 2.02 to 1.82} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=N1n model=nmos_slvt l=100n nfin=6}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {as the P} 460 40 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=N2p model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {5 fins: the tap carries 1 fF to the selector, a latch, the 6-fin mux stack and the next cell's 6-fin gates} 860 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N2n model=nmos_slvt l=40n nfin=5}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {as the P} 1260 40 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=Nrn model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clr}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {clear, 3 fins: pulls out low over the 5-fin 2x-length P. More fins load clr, and the tdc bench's 70 ps power-up clear then left the Vernier's fast line high at ss} 1660 40 0 0 0.15 0.15 {}
C {wload.sym} 2000 0 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 2000 0 0 0 {name=l21 lab=mid}
