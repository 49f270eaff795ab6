v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: phase-frequency detector for the coarse/fine TDC. Two kit flops with asynchronous reset mark the ref and div rising edges (QN falls); each QN is inverted once (xa, xb); start = not NOR(xa,xb) rises at the first edge, stop = not NAND(xa,xb) at the second, through equal drivers. lead = 1 when ref came first at the flops, from a symmetric NAND mutex. div reaches its flop through a fixed delay (divd), so in lock ref always comes first and the TDC never sees coincident edges. clr (active high, asynchronous) resets all three through a five-inverter chain of >= 30 ps.} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=div}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=clr}
C {opin.sym} -400 -140 0 0 {name=p4 lab=start}
C {opin.sym} -400 -100 0 0 {name=p5 lab=stop}
C {opin.sym} -400 -60 0 0 {name=p6 lab=lead}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p8 lab=vss}
C {kit/TIEHIx1_ASAP7_75t_R.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -40 40 0 0 {name=l3 lab=hia}
T {one tie cell a flop: D and SETN held high, no shared net between the sides} 80 0 0 0 0.2 0.2 {}
C {kit/TIEHIx1_ASAP7_75t_R.sym} 600 0 0 0 {name=X2}
C {lab_pin.sym} 560 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 560 20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 560 40 0 0 {name=l6 lab=hib}
C {kit/DFFASRHQNx1_ASAP7_75t_R.sym} 1200 0 0 0 {name=X3}
C {lab_pin.sym} 1160 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1160 20 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 1160 40 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 1160 60 0 0 {name=l10 lab=hia}
C {lab_pin.sym} 1160 80 0 0 {name=l11 lab=rstn}
C {lab_pin.sym} 1160 100 0 0 {name=l12 lab=hia}
C {lab_pin.sym} 1160 120 0 0 {name=l13 lab=qna}
T {ref-side flop: QN falls at the ref rising edge and holds until clr} 1280 0 0 0 0.2 0.2 {}
C {kit/DFFASRHQNx1_ASAP7_75t_R.sym} 1800 0 0 0 {name=X4}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1760 20 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1760 40 0 0 {name=l16 lab=divd}
C {lab_pin.sym} 1760 60 0 0 {name=l17 lab=hib}
C {lab_pin.sym} 1760 80 0 0 {name=l18 lab=rstn}
C {lab_pin.sym} 1760 100 0 0 {name=l19 lab=hib}
C {lab_pin.sym} 1760 120 0 0 {name=l20 lab=qnb}
T {div-side flop: same cell and loads as the ref side, clocked by the delayed div} 1880 0 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 lab=xa}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=qna}
C {lab_pin.sym} 2420 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 3000 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=qna}
C {lab_pin.sym} 3020 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=vss}
T {xa = not qna, 3/3 fins: a sharp edge into the gates (the QN pin is slow), so the start gate's speed-up when both edges come together stays small; also the mutex input} 3140 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N3 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=xb}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=qnb}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vdd}
C {nfet.sym} 600 300 0 0 {name=N4 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=qnb}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {xb = not qnb, same as xa} 740 280 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N5 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=xa}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {start NOR pull-downs: 4 fins, one of them alone pulls sn down at the first edge; strong against a light load, so the gate is fast and two devices at once (e near 0) gain it little} 1340 280 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=N6 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 270 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 1820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l44 lab=vss}
C {pfet.sym} 2400 300 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 270 0 0 {name=l45 lab=sn}
C {lab_pin.sym} 2380 300 0 0 {name=l46 lab=xa}
C {lab_pin.sym} 2420 330 0 0 {name=l47 lab=ps1}
C {lab_pin.sym} 2420 300 0 0 {name=l48 lab=vdd}
T {start NOR pull-ups: two legs of two in series, 1 fin, stack order swapped; only reset speed rests on them, and their drains are load on sn} 2540 280 0 0 0.2 0.2 {}
C {pfet.sym} 3000 300 0 0 {name=N8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3020 270 0 0 {name=l49 lab=ps1}
C {lab_pin.sym} 2980 300 0 0 {name=l50 lab=xb}
C {lab_pin.sym} 3020 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 3020 300 0 0 {name=l52 lab=vdd}
C {pfet.sym} 0 600 0 0 {name=N9 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l53 lab=sn}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=xb}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=ps2}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=vdd}
C {pfet.sym} 600 600 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=ps2}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=N11 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=tn}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=xa}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=nt1}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
T {stop NAND pull-downs: two legs of two in series, stack order swapped between legs, so ref-last and div-last see one delay; 6 fins a device: with 4 on the start NOR it centres the start-stop skew (scratch, 1 ps step: -1.2 ps at |e| = 20 ps, +1.3 ps at 1 ps, tt; -1.7 / +2.2 ps at ss)} 1340 580 0 0 0.2 0.2 {}
C {nfet.sym} 1800 600 0 0 {name=N12 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1820 570 0 0 {name=l65 lab=nt1}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=xb}
C {lab_pin.sym} 1820 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l68 lab=vss}
C {nfet.sym} 2400 600 0 0 {name=N13 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2420 570 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 2380 600 0 0 {name=l70 lab=xb}
C {lab_pin.sym} 2420 630 0 0 {name=l71 lab=nt2}
C {lab_pin.sym} 2420 600 0 0 {name=l72 lab=vss}
C {nfet.sym} 3000 600 0 0 {name=N14 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 3020 570 0 0 {name=l73 lab=nt2}
C {lab_pin.sym} 2980 600 0 0 {name=l74 lab=xa}
C {lab_pin.sym} 3020 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l76 lab=vss}
C {pfet.sym} 0 900 0 0 {name=N15 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l77 lab=tn}
C {lab_pin.sym} -20 900 0 0 {name=l78 lab=xa}
C {lab_pin.sym} 20 930 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l80 lab=vdd}
T {stop NAND pull-ups: 1 fin each, only reset speed rests on them} 140 880 0 0 0.2 0.2 {}
C {pfet.sym} 600 900 0 0 {name=N16 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=tn}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=xb}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1200 900 0 0 {name=N17 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=start}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=sn}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1800 900 0 0 {name=N18 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1820 870 0 0 {name=l89 lab=start}
C {lab_pin.sym} 1780 900 0 0 {name=l90 lab=sn}
C {lab_pin.sym} 1820 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l92 lab=vss}
T {start driver: 3/3 fins into the cal_mux input (2-fin NAND) and 1 fF of wire} 1940 880 0 0 0.2 0.2 {}
C {pfet.sym} 2400 900 0 0 {name=N19 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2420 870 0 0 {name=l93 lab=stop}
C {lab_pin.sym} 2380 900 0 0 {name=l94 lab=tn}
C {lab_pin.sym} 2420 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2420 900 0 0 {name=l96 lab=vdd}
C {nfet.sym} 3000 900 0 0 {name=N20 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 3020 870 0 0 {name=l97 lab=stop}
C {lab_pin.sym} 2980 900 0 0 {name=l98 lab=tn}
C {lab_pin.sym} 3020 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3020 900 0 0 {name=l100 lab=vss}
T {stop driver: 3/3 fins, same as start's} 3140 880 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=N21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=o1}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=o2}
C {lab_pin.sym} 20 1230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l104 lab=vdd}
C {pfet.sym} 600 1200 0 0 {name=N22 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l105 lab=o1}
C {lab_pin.sym} 580 1200 0 0 {name=l106 lab=xa}
C {lab_pin.sym} 620 1230 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1200 1200 0 0 {name=N23 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=o1}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=o2}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=m1}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vss}
T {mutex half on the ref side: o1 falls when xa rises first, holds while xa and xb stay high} 1340 1180 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=N24 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 1170 0 0 {name=l113 lab=m1}
C {lab_pin.sym} 1780 1200 0 0 {name=l114 lab=xa}
C {lab_pin.sym} 1820 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l116 lab=vss}
C {pfet.sym} 2400 1200 0 0 {name=N25 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 1170 0 0 {name=l117 lab=o2}
C {lab_pin.sym} 2380 1200 0 0 {name=l118 lab=o1}
C {lab_pin.sym} 2420 1230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l120 lab=vdd}
C {pfet.sym} 3000 1200 0 0 {name=N26 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 1170 0 0 {name=l121 lab=o2}
C {lab_pin.sym} 2980 1200 0 0 {name=l122 lab=xb}
C {lab_pin.sym} 3020 1230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3020 1200 0 0 {name=l124 lab=vdd}
C {nfet.sym} 0 1500 0 0 {name=N27 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l125 lab=o2}
C {lab_pin.sym} -20 1500 0 0 {name=l126 lab=o1}
C {lab_pin.sym} 20 1530 0 0 {name=l127 lab=m2}
C {lab_pin.sym} 20 1500 0 0 {name=l128 lab=vss}
T {mutex half on the div side, same sizes} 140 1480 0 0 0.2 0.2 {}
C {nfet.sym} 600 1500 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1470 0 0 {name=l129 lab=m2}
C {lab_pin.sym} 580 1500 0 0 {name=l130 lab=xb}
C {lab_pin.sym} 620 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l132 lab=vss}
C {pfet.sym} 1200 1500 0 0 {name=N29 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=lead}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=o1}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vdd}
C {nfet.sym} 1800 1500 0 0 {name=N30 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 1470 0 0 {name=l137 lab=lead}
C {lab_pin.sym} 1780 1500 0 0 {name=l138 lab=o1}
C {lab_pin.sym} 1820 1530 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l140 lab=vss}
T {lead = not o1: 1 when ref came first} 1940 1480 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1500 0 0 {name=N31 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 1470 0 0 {name=l141 lab=o2b}
C {lab_pin.sym} 2380 1500 0 0 {name=l142 lab=o2}
C {lab_pin.sym} 2420 1530 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2420 1500 0 0 {name=l144 lab=vdd}
C {nfet.sym} 3000 1500 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 1470 0 0 {name=l145 lab=o2b}
C {lab_pin.sym} 2980 1500 0 0 {name=l146 lab=o2}
C {lab_pin.sym} 3020 1530 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 3020 1500 0 0 {name=l148 lab=vss}
T {dummy on o2: the mutex sees equal loads on both halves} 3140 1480 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=N33 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l149 lab=r1}
C {lab_pin.sym} -20 1800 0 0 {name=l150 lab=clr}
C {lab_pin.sym} 20 1830 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l152 lab=vdd}
C {nfet.sym} 600 1800 0 0 {name=N34 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 620 1770 0 0 {name=l153 lab=r1}
C {lab_pin.sym} 580 1800 0 0 {name=l154 lab=clr}
C {lab_pin.sym} 620 1830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l156 lab=vss}
T {reset delay chain: five 1-fin inverters at 2x length, clr to rstn 52 ps at tt, 36 ps at ff (>= 30 ps); odd count gives rstn = not clr} 740 1780 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1800 0 0 {name=N35 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 1770 0 0 {name=l157 lab=r2}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=r1}
C {lab_pin.sym} 1220 1830 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l160 lab=vdd}
C {nfet.sym} 1800 1800 0 0 {name=N36 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1820 1770 0 0 {name=l161 lab=r2}
C {lab_pin.sym} 1780 1800 0 0 {name=l162 lab=r1}
C {lab_pin.sym} 1820 1830 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l164 lab=vss}
C {pfet.sym} 2400 1800 0 0 {name=N37 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2420 1770 0 0 {name=l165 lab=r3}
C {lab_pin.sym} 2380 1800 0 0 {name=l166 lab=r2}
C {lab_pin.sym} 2420 1830 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2420 1800 0 0 {name=l168 lab=vdd}
C {nfet.sym} 3000 1800 0 0 {name=N38 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 3020 1770 0 0 {name=l169 lab=r3}
C {lab_pin.sym} 2980 1800 0 0 {name=l170 lab=r2}
C {lab_pin.sym} 3020 1830 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 3020 1800 0 0 {name=l172 lab=vss}
C {pfet.sym} 0 2100 0 0 {name=N39 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l173 lab=r4}
C {lab_pin.sym} -20 2100 0 0 {name=l174 lab=r3}
C {lab_pin.sym} 20 2130 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l176 lab=vdd}
C {nfet.sym} 600 2100 0 0 {name=N40 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 620 2070 0 0 {name=l177 lab=r4}
C {lab_pin.sym} 580 2100 0 0 {name=l178 lab=r3}
C {lab_pin.sym} 620 2130 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l180 lab=vss}
C {pfet.sym} 1200 2100 0 0 {name=N41 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 2070 0 0 {name=l181 lab=rstn}
C {lab_pin.sym} 1180 2100 0 0 {name=l182 lab=r4}
C {lab_pin.sym} 1220 2130 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1220 2100 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1800 2100 0 0 {name=N42 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 2070 0 0 {name=l185 lab=rstn}
C {lab_pin.sym} 1780 2100 0 0 {name=l186 lab=r4}
C {lab_pin.sym} 1820 2130 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l188 lab=vss}
T {last stage 2/2 fins at min length drives both RESETN pins} 1940 2080 0 0 0.2 0.2 {}
C {wload.sym} 2400 2100 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 2400 2100 0 0 {name=l189 lab=hia}
C {wload.sym} 3000 2100 0 0 {name=C2 c=0.15f}
C {lab_pin.sym} 3000 2100 0 0 {name=l190 lab=hib}
C {wload.sym} 0 2400 0 0 {name=C3 c=0.15f}
C {lab_pin.sym} 0 2400 0 0 {name=l191 lab=qna}
C {wload.sym} 600 2400 0 0 {name=C4 c=0.15f}
C {lab_pin.sym} 600 2400 0 0 {name=l192 lab=qnb}
C {wload.sym} 1200 2400 0 0 {name=C5 c=0.15f}
C {lab_pin.sym} 1200 2400 0 0 {name=l193 lab=xa}
C {wload.sym} 1800 2400 0 0 {name=C6 c=0.15f}
C {lab_pin.sym} 1800 2400 0 0 {name=l194 lab=xb}
C {wload.sym} 2400 2400 0 0 {name=C7 c=0.15f}
C {lab_pin.sym} 2400 2400 0 0 {name=l195 lab=sn}
C {wload.sym} 3000 2400 0 0 {name=C8 c=0.15f}
C {lab_pin.sym} 3000 2400 0 0 {name=l196 lab=tn}
C {wload.sym} 0 2700 0 0 {name=C9 c=0.15f}
C {lab_pin.sym} 0 2700 0 0 {name=l197 lab=ps1}
C {wload.sym} 600 2700 0 0 {name=C10 c=0.15f}
C {lab_pin.sym} 600 2700 0 0 {name=l198 lab=ps2}
C {wload.sym} 1200 2700 0 0 {name=C11 c=0.15f}
C {lab_pin.sym} 1200 2700 0 0 {name=l199 lab=nt1}
C {wload.sym} 1800 2700 0 0 {name=C12 c=0.15f}
C {lab_pin.sym} 1800 2700 0 0 {name=l200 lab=nt2}
C {wload.sym} 2400 2700 0 0 {name=C13 c=0.15f}
C {lab_pin.sym} 2400 2700 0 0 {name=l201 lab=o1}
C {wload.sym} 3000 2700 0 0 {name=C14 c=0.15f}
C {lab_pin.sym} 3000 2700 0 0 {name=l202 lab=o2}
C {wload.sym} 0 3000 0 0 {name=C15 c=0.15f}
C {lab_pin.sym} 0 3000 0 0 {name=l203 lab=m1}
C {wload.sym} 600 3000 0 0 {name=C16 c=0.15f}
C {lab_pin.sym} 600 3000 0 0 {name=l204 lab=m2}
C {wload.sym} 1200 3000 0 0 {name=C17 c=0.15f}
C {lab_pin.sym} 1200 3000 0 0 {name=l205 lab=o2b}
C {wload.sym} 1800 3000 0 0 {name=C18 c=0.15f}
C {lab_pin.sym} 1800 3000 0 0 {name=l206 lab=r1}
C {wload.sym} 2400 3000 0 0 {name=C19 c=0.15f}
C {lab_pin.sym} 2400 3000 0 0 {name=l207 lab=r2}
C {wload.sym} 3000 3000 0 0 {name=C20 c=0.15f}
C {lab_pin.sym} 3000 3000 0 0 {name=l208 lab=r3}
C {wload.sym} 0 3300 0 0 {name=C21 c=0.15f}
C {lab_pin.sym} 0 3300 0 0 {name=l209 lab=r4}
C {wload.sym} 600 3300 0 0 {name=C22 c=0.15f}
C {lab_pin.sym} 600 3300 0 0 {name=l210 lab=rstn}
C {pfet.sym} 0 3600 0 0 {name=N43 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l211 lab=dl1}
C {lab_pin.sym} -20 3600 0 0 {name=l212 lab=div}
C {lab_pin.sym} 20 3630 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l214 lab=vdd}
C {nfet.sym} 600 3600 0 0 {name=N44 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 620 3570 0 0 {name=l215 lab=dl1}
C {lab_pin.sym} 580 3600 0 0 {name=l216 lab=div}
C {lab_pin.sym} 620 3630 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 620 3600 0 0 {name=l218 lab=vss}
T {div delay D, four inverters: stop - start at the TDC with ref and div together is 34 ps at tt and 52 ps at ss (1.7 coarse steps), over the 8-LSB lock window (20 ps tt, 28 ss, 16 ff) with room for the flops' own compression, so ref reaches its flop first throughout lock. 1-fin 2x-length stages as in the reset chain, so D tracks tau_c over the corners} 1340 3580 0 0 0.2 0.2 {}
C {pfet.sym} 1200 3600 0 0 {name=N45 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 3570 0 0 {name=l219 lab=dl2}
C {lab_pin.sym} 1180 3600 0 0 {name=l220 lab=dl1}
C {lab_pin.sym} 1220 3630 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1220 3600 0 0 {name=l222 lab=vdd}
C {nfet.sym} 1800 3600 0 0 {name=N46 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1820 3570 0 0 {name=l223 lab=dl2}
C {lab_pin.sym} 1780 3600 0 0 {name=l224 lab=dl1}
C {lab_pin.sym} 1820 3630 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1820 3600 0 0 {name=l226 lab=vss}
C {pfet.sym} 2400 3600 0 0 {name=N47 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2420 3570 0 0 {name=l227 lab=dl3}
C {lab_pin.sym} 2380 3600 0 0 {name=l228 lab=dl2}
C {lab_pin.sym} 2420 3630 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2420 3600 0 0 {name=l230 lab=vdd}
C {nfet.sym} 3000 3600 0 0 {name=N48 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 3020 3570 0 0 {name=l231 lab=dl3}
C {lab_pin.sym} 2980 3600 0 0 {name=l232 lab=dl2}
C {lab_pin.sym} 3020 3630 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 3020 3600 0 0 {name=l234 lab=vss}
C {pfet.sym} 0 3900 0 0 {name=N49 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3870 0 0 {name=l235 lab=divd}
C {lab_pin.sym} -20 3900 0 0 {name=l236 lab=dl3}
C {lab_pin.sym} 20 3930 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 20 3900 0 0 {name=l238 lab=vdd}
C {nfet.sym} 600 3900 0 0 {name=N50 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 3870 0 0 {name=l239 lab=divd}
C {lab_pin.sym} 580 3900 0 0 {name=l240 lab=dl3}
C {lab_pin.sym} 620 3930 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 620 3900 0 0 {name=l242 lab=vss}
T {last stage 2/2 fins at min length: the flop's clock pin gets an edge as sharp as ref's} 1340 3880 0 0 0.2 0.2 {}
C {wload.sym} 1200 4200 0 0 {name=C23 c=0.15f}
C {lab_pin.sym} 1200 4200 0 0 {name=l243 lab=dl1}
C {wload.sym} 1800 4200 0 0 {name=C24 c=0.15f}
C {lab_pin.sym} 1800 4200 0 0 {name=l244 lab=dl2}
C {wload.sym} 2400 4200 0 0 {name=C25 c=0.15f}
C {lab_pin.sym} 2400 4200 0 0 {name=l245 lab=dl3}
C {wload.sym} 3000 4200 0 0 {name=C26 c=0.15f}
C {lab_pin.sym} 3000 4200 0 0 {name=l246 lab=divd}
