v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sel_sw: mux stack, tap k+4 under hot k} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -470 0 0 {name=p1 lab=tap}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=sel}
C {iopin.sym} -300 -410 0 0 {name=p3 lab=mx}
C {iopin.sym} -300 -380 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nst model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mx}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {select on top: an unselected stack adds only its drain to mx, so the mux load is the same for every count. 3 fins: 6 loaded hot so much that a select from a late latch came after tap k+4 at ss} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=Nsb model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=tap}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {6 fins: the offsets of the two stacks at a boundary set most of its DNL (1-fin stacks gave 0.74 LSB rms)} 460 40 0 0 0.15 0.15 {}
C {wload.sym} 800 0 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 800 0 0 0 {name=l9 lab=x}
