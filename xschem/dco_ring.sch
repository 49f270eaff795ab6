v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_ring: three-stage inverter ring supplied from vr (the current DAC sets vr), 6-bit binary switched capacitors on each ring node (band 0: least C, highest f), AC-coupled self-biased level restorer to a full-swing ckv, held low while vr is down (ring stopped)} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vr}
C {ipin.sym} -600 -770 0 0 {name=p2 lab=band[5:0]}
C {opin.sym} -600 -740 0 0 {name=p3 lab=ckv}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -500 0 0 {name=Nrp1 model=pmos_rvt l=40n nfin=300}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=n2}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=vr}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vr}
T {300 fins, 2x min L for flicker: sinks the ~0.9 mA DAC current at vr ~0.5 V; P/N 1.25 for equal edges} 30 -460 0 0 0.15 0.15 {}
C {nfet.sym} 0 -400 0 0 {name=Nrn1 model=nmos_rvt l=40n nfin=240}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=n2}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
T {240 fins, 2x min L} 30 -360 0 0 0.15 0.15 {}
C {wload.sym} 100 -450 0 0 {name=Cwn1 c=0.15f}
C {lab_pin.sym} 100 -450 0 0 {name=l9 lab=n1}
C {capc.sym} 200 -450 0 0 {name=Cf1 c=60f}
C {lab_pin.sym} 200 -480 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 200 -420 0 0 {name=l11 lab=vss}
T {fixed node C: sets the top band with the inverters, top step below 5%, which the fine span of about 7% covers} 230 -410 0 0 0.15 0.15 {}
C {pfet.sym} 500 -500 0 0 {name=Nrp2 model=pmos_rvt l=40n nfin=300}
C {lab_pin.sym} 520 -530 0 0 {name=l12 lab=n3}
C {lab_pin.sym} 480 -500 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 520 -470 0 0 {name=l14 lab=vr}
C {lab_pin.sym} 520 -500 0 0 {name=l15 lab=vr}
C {nfet.sym} 500 -400 0 0 {name=Nrn2 model=nmos_rvt l=40n nfin=240}
C {lab_pin.sym} 520 -430 0 0 {name=l16 lab=n3}
C {lab_pin.sym} 480 -400 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 520 -370 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 520 -400 0 0 {name=l19 lab=vss}
C {wload.sym} 600 -450 0 0 {name=Cwn2 c=0.15f}
C {lab_pin.sym} 600 -450 0 0 {name=l20 lab=n2}
C {capc.sym} 700 -450 0 0 {name=Cf2 c=60f}
C {lab_pin.sym} 700 -480 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 700 -420 0 0 {name=l22 lab=vss}
C {pfet.sym} 1000 -500 0 0 {name=Nrp3 model=pmos_rvt l=40n nfin=300}
C {lab_pin.sym} 1020 -530 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 980 -500 0 0 {name=l24 lab=n3}
C {lab_pin.sym} 1020 -470 0 0 {name=l25 lab=vr}
C {lab_pin.sym} 1020 -500 0 0 {name=l26 lab=vr}
C {nfet.sym} 1000 -400 0 0 {name=Nrn3 model=nmos_rvt l=40n nfin=240}
C {lab_pin.sym} 1020 -430 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 980 -400 0 0 {name=l28 lab=n3}
C {lab_pin.sym} 1020 -370 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l30 lab=vss}
C {wload.sym} 1100 -450 0 0 {name=Cwn3 c=0.15f}
C {lab_pin.sym} 1100 -450 0 0 {name=l31 lab=n3}
C {capc.sym} 1200 -450 0 0 {name=Cf3 c=60f}
C {lab_pin.sym} 1200 -480 0 0 {name=l32 lab=n3}
C {lab_pin.sym} 1200 -420 0 0 {name=l33 lab=vss}
C {capc.sym} 0 -200 0 0 {name=Cb1_0 c=5.5f}
C {lab_pin.sym} 0 -230 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 0 -170 0 0 {name=l35 lab=n1_m0}
T {band bit 0: 5.5f, binary; 63 units put band 63 at code 0 below 2.5 GHz with fast devices at 125 C and 0.735 V, where the DAC's current is highest} 30 -160 0 0 0.15 0.15 {}
C {nfet.sym} 40 -100 0 0 {name=Nsw1_0 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 60 -130 0 0 {name=l36 lab=n1_m0}
C {lab_pin.sym} 20 -100 0 0 {name=l37 lab=band[0]}
C {lab_pin.sym} 60 -70 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 60 -100 0 0 {name=l39 lab=vss}
T {4x2^0 fins: Ron*C the same for every bit, about 8 ps at tt (1.46 kohm); more fins add off-state drain C that slows band 0 at ss and -40 C} 70 -60 0 0 0.15 0.15 {}
C {wload.sym} 100 -140 0 0 {name=Cwn1_m0 c=0.15f}
C {lab_pin.sym} 100 -140 0 0 {name=l40 lab=n1_m0}
C {capc.sym} 160 -200 0 0 {name=Cb1_1 c=11f}
C {lab_pin.sym} 160 -230 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 160 -170 0 0 {name=l42 lab=n1_m1}
T {band bit 1: 11f, binary} 190 -160 0 0 0.15 0.15 {}
C {nfet.sym} 200 -100 0 0 {name=Nsw1_1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 220 -130 0 0 {name=l43 lab=n1_m1}
C {lab_pin.sym} 180 -100 0 0 {name=l44 lab=band[1]}
C {lab_pin.sym} 220 -70 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l46 lab=vss}
C {wload.sym} 260 -140 0 0 {name=Cwn1_m1 c=0.15f}
C {lab_pin.sym} 260 -140 0 0 {name=l47 lab=n1_m1}
C {capc.sym} 320 -200 0 0 {name=Cb1_2 c=22f}
C {lab_pin.sym} 320 -230 0 0 {name=l48 lab=n1}
C {lab_pin.sym} 320 -170 0 0 {name=l49 lab=n1_m2}
T {band bit 2: 22f, binary} 350 -160 0 0 0.15 0.15 {}
C {nfet.sym} 360 -100 0 0 {name=Nsw1_2 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 380 -130 0 0 {name=l50 lab=n1_m2}
C {lab_pin.sym} 340 -100 0 0 {name=l51 lab=band[2]}
C {lab_pin.sym} 380 -70 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l53 lab=vss}
C {wload.sym} 420 -140 0 0 {name=Cwn1_m2 c=0.15f}
C {lab_pin.sym} 420 -140 0 0 {name=l54 lab=n1_m2}
C {capc.sym} 0 0 0 0 {name=Cb1_3 c=44f}
C {lab_pin.sym} 0 -30 0 0 {name=l55 lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l56 lab=n1_m3}
T {band bit 3: 44f, binary} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 40 100 0 0 {name=Nsw1_3 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 60 70 0 0 {name=l57 lab=n1_m3}
C {lab_pin.sym} 20 100 0 0 {name=l58 lab=band[3]}
C {lab_pin.sym} 60 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 60 100 0 0 {name=l60 lab=vss}
C {wload.sym} 100 60 0 0 {name=Cwn1_m3 c=0.15f}
C {lab_pin.sym} 100 60 0 0 {name=l61 lab=n1_m3}
C {capc.sym} 160 0 0 0 {name=Cb1_4 c=88f}
C {lab_pin.sym} 160 -30 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 160 30 0 0 {name=l63 lab=n1_m4}
T {band bit 4: 88f, binary} 190 40 0 0 0.15 0.15 {}
C {nfet.sym} 200 100 0 0 {name=Nsw1_4 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 220 70 0 0 {name=l64 lab=n1_m4}
C {lab_pin.sym} 180 100 0 0 {name=l65 lab=band[4]}
C {lab_pin.sym} 220 130 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l67 lab=vss}
C {wload.sym} 260 60 0 0 {name=Cwn1_m4 c=0.15f}
C {lab_pin.sym} 260 60 0 0 {name=l68 lab=n1_m4}
C {capc.sym} 320 0 0 0 {name=Cb1_5 c=176f}
C {lab_pin.sym} 320 -30 0 0 {name=l69 lab=n1}
C {lab_pin.sym} 320 30 0 0 {name=l70 lab=n1_m5}
T {band bit 5: 176f, binary} 350 40 0 0 0.15 0.15 {}
C {nfet.sym} 360 100 0 0 {name=Nsw1_5 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 380 70 0 0 {name=l71 lab=n1_m5}
C {lab_pin.sym} 340 100 0 0 {name=l72 lab=band[5]}
C {lab_pin.sym} 380 130 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l74 lab=vss}
C {wload.sym} 420 60 0 0 {name=Cwn1_m5 c=0.15f}
C {lab_pin.sym} 420 60 0 0 {name=l75 lab=n1_m5}
C {capc.sym} 500 -200 0 0 {name=Cb2_0 c=5.5f}
C {lab_pin.sym} 500 -230 0 0 {name=l76 lab=n2}
C {lab_pin.sym} 500 -170 0 0 {name=l77 lab=n2_m0}
C {nfet.sym} 540 -100 0 0 {name=Nsw2_0 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 560 -130 0 0 {name=l78 lab=n2_m0}
C {lab_pin.sym} 520 -100 0 0 {name=l79 lab=band[0]}
C {lab_pin.sym} 560 -70 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 560 -100 0 0 {name=l81 lab=vss}
C {wload.sym} 600 -140 0 0 {name=Cwn2_m0 c=0.15f}
C {lab_pin.sym} 600 -140 0 0 {name=l82 lab=n2_m0}
C {capc.sym} 660 -200 0 0 {name=Cb2_1 c=11f}
C {lab_pin.sym} 660 -230 0 0 {name=l83 lab=n2}
C {lab_pin.sym} 660 -170 0 0 {name=l84 lab=n2_m1}
C {nfet.sym} 700 -100 0 0 {name=Nsw2_1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 720 -130 0 0 {name=l85 lab=n2_m1}
C {lab_pin.sym} 680 -100 0 0 {name=l86 lab=band[1]}
C {lab_pin.sym} 720 -70 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l88 lab=vss}
C {wload.sym} 760 -140 0 0 {name=Cwn2_m1 c=0.15f}
C {lab_pin.sym} 760 -140 0 0 {name=l89 lab=n2_m1}
C {capc.sym} 820 -200 0 0 {name=Cb2_2 c=22f}
C {lab_pin.sym} 820 -230 0 0 {name=l90 lab=n2}
C {lab_pin.sym} 820 -170 0 0 {name=l91 lab=n2_m2}
C {nfet.sym} 860 -100 0 0 {name=Nsw2_2 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 880 -130 0 0 {name=l92 lab=n2_m2}
C {lab_pin.sym} 840 -100 0 0 {name=l93 lab=band[2]}
C {lab_pin.sym} 880 -70 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 880 -100 0 0 {name=l95 lab=vss}
C {wload.sym} 920 -140 0 0 {name=Cwn2_m2 c=0.15f}
C {lab_pin.sym} 920 -140 0 0 {name=l96 lab=n2_m2}
C {capc.sym} 500 0 0 0 {name=Cb2_3 c=44f}
C {lab_pin.sym} 500 -30 0 0 {name=l97 lab=n2}
C {lab_pin.sym} 500 30 0 0 {name=l98 lab=n2_m3}
C {nfet.sym} 540 100 0 0 {name=Nsw2_3 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 560 70 0 0 {name=l99 lab=n2_m3}
C {lab_pin.sym} 520 100 0 0 {name=l100 lab=band[3]}
C {lab_pin.sym} 560 130 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 560 100 0 0 {name=l102 lab=vss}
C {wload.sym} 600 60 0 0 {name=Cwn2_m3 c=0.15f}
C {lab_pin.sym} 600 60 0 0 {name=l103 lab=n2_m3}
C {capc.sym} 660 0 0 0 {name=Cb2_4 c=88f}
C {lab_pin.sym} 660 -30 0 0 {name=l104 lab=n2}
C {lab_pin.sym} 660 30 0 0 {name=l105 lab=n2_m4}
C {nfet.sym} 700 100 0 0 {name=Nsw2_4 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 720 70 0 0 {name=l106 lab=n2_m4}
C {lab_pin.sym} 680 100 0 0 {name=l107 lab=band[4]}
C {lab_pin.sym} 720 130 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l109 lab=vss}
C {wload.sym} 760 60 0 0 {name=Cwn2_m4 c=0.15f}
C {lab_pin.sym} 760 60 0 0 {name=l110 lab=n2_m4}
C {capc.sym} 820 0 0 0 {name=Cb2_5 c=176f}
C {lab_pin.sym} 820 -30 0 0 {name=l111 lab=n2}
C {lab_pin.sym} 820 30 0 0 {name=l112 lab=n2_m5}
C {nfet.sym} 860 100 0 0 {name=Nsw2_5 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 880 70 0 0 {name=l113 lab=n2_m5}
C {lab_pin.sym} 840 100 0 0 {name=l114 lab=band[5]}
C {lab_pin.sym} 880 130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l116 lab=vss}
C {wload.sym} 920 60 0 0 {name=Cwn2_m5 c=0.15f}
C {lab_pin.sym} 920 60 0 0 {name=l117 lab=n2_m5}
C {capc.sym} 1000 -200 0 0 {name=Cb3_0 c=5.5f}
C {lab_pin.sym} 1000 -230 0 0 {name=l118 lab=n3}
C {lab_pin.sym} 1000 -170 0 0 {name=l119 lab=n3_m0}
C {nfet.sym} 1040 -100 0 0 {name=Nsw3_0 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 -130 0 0 {name=l120 lab=n3_m0}
C {lab_pin.sym} 1020 -100 0 0 {name=l121 lab=band[0]}
C {lab_pin.sym} 1060 -70 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1060 -100 0 0 {name=l123 lab=vss}
C {wload.sym} 1100 -140 0 0 {name=Cwn3_m0 c=0.15f}
C {lab_pin.sym} 1100 -140 0 0 {name=l124 lab=n3_m0}
C {capc.sym} 1160 -200 0 0 {name=Cb3_1 c=11f}
C {lab_pin.sym} 1160 -230 0 0 {name=l125 lab=n3}
C {lab_pin.sym} 1160 -170 0 0 {name=l126 lab=n3_m1}
C {nfet.sym} 1200 -100 0 0 {name=Nsw3_1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 -130 0 0 {name=l127 lab=n3_m1}
C {lab_pin.sym} 1180 -100 0 0 {name=l128 lab=band[1]}
C {lab_pin.sym} 1220 -70 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l130 lab=vss}
C {wload.sym} 1260 -140 0 0 {name=Cwn3_m1 c=0.15f}
C {lab_pin.sym} 1260 -140 0 0 {name=l131 lab=n3_m1}
C {capc.sym} 1320 -200 0 0 {name=Cb3_2 c=22f}
C {lab_pin.sym} 1320 -230 0 0 {name=l132 lab=n3}
C {lab_pin.sym} 1320 -170 0 0 {name=l133 lab=n3_m2}
C {nfet.sym} 1360 -100 0 0 {name=Nsw3_2 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1380 -130 0 0 {name=l134 lab=n3_m2}
C {lab_pin.sym} 1340 -100 0 0 {name=l135 lab=band[2]}
C {lab_pin.sym} 1380 -70 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1380 -100 0 0 {name=l137 lab=vss}
C {wload.sym} 1420 -140 0 0 {name=Cwn3_m2 c=0.15f}
C {lab_pin.sym} 1420 -140 0 0 {name=l138 lab=n3_m2}
C {capc.sym} 1000 0 0 0 {name=Cb3_3 c=44f}
C {lab_pin.sym} 1000 -30 0 0 {name=l139 lab=n3}
C {lab_pin.sym} 1000 30 0 0 {name=l140 lab=n3_m3}
C {nfet.sym} 1040 100 0 0 {name=Nsw3_3 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1060 70 0 0 {name=l141 lab=n3_m3}
C {lab_pin.sym} 1020 100 0 0 {name=l142 lab=band[3]}
C {lab_pin.sym} 1060 130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l144 lab=vss}
C {wload.sym} 1100 60 0 0 {name=Cwn3_m3 c=0.15f}
C {lab_pin.sym} 1100 60 0 0 {name=l145 lab=n3_m3}
C {capc.sym} 1160 0 0 0 {name=Cb3_4 c=88f}
C {lab_pin.sym} 1160 -30 0 0 {name=l146 lab=n3}
C {lab_pin.sym} 1160 30 0 0 {name=l147 lab=n3_m4}
C {nfet.sym} 1200 100 0 0 {name=Nsw3_4 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1220 70 0 0 {name=l148 lab=n3_m4}
C {lab_pin.sym} 1180 100 0 0 {name=l149 lab=band[4]}
C {lab_pin.sym} 1220 130 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l151 lab=vss}
C {wload.sym} 1260 60 0 0 {name=Cwn3_m4 c=0.15f}
C {lab_pin.sym} 1260 60 0 0 {name=l152 lab=n3_m4}
C {capc.sym} 1320 0 0 0 {name=Cb3_5 c=176f}
C {lab_pin.sym} 1320 -30 0 0 {name=l153 lab=n3}
C {lab_pin.sym} 1320 30 0 0 {name=l154 lab=n3_m5}
C {nfet.sym} 1360 100 0 0 {name=Nsw3_5 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 1380 70 0 0 {name=l155 lab=n3_m5}
C {lab_pin.sym} 1340 100 0 0 {name=l156 lab=band[5]}
C {lab_pin.sym} 1380 130 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l158 lab=vss}
C {wload.sym} 1420 60 0 0 {name=Cwn3_m5 c=0.15f}
C {lab_pin.sym} 1420 60 0 0 {name=l159 lab=n3_m5}
C {capc.sym} 1500 -450 0 0 {name=Cvr c=0.4p}
C {lab_pin.sym} 1500 -480 0 0 {name=l160 lab=vr}
C {lab_pin.sym} 1500 -420 0 0 {name=l161 lab=vss}
T {vr decap: holds the ring supply ripple down; pole near 3 GHz, far above the loop} 1530 -410 0 0 0.15 0.15 {}
C {wload.sym} 1600 -450 0 0 {name=Cwvr c=0.15f}
C {lab_pin.sym} 1600 -450 0 0 {name=l162 lab=vr}
C {capc.sym} 0 400 0 0 {name=Cc c=4f}
C {lab_pin.sym} 0 370 0 0 {name=l163 lab=n1}
C {lab_pin.sym} 0 430 0 0 {name=l164 lab=x1i}
T {AC coupling: x1i swings about the trip point of x1} 30 440 0 0 0.15 0.15 {}
C {capc.sym} 100 400 0 0 {name=Cd2 c=4f}
C {lab_pin.sym} 100 370 0 0 {name=l165 lab=n2}
C {lab_pin.sym} 100 430 0 0 {name=l166 lab=vss}
T {dummies: same load on n2, n3 as Cc puts on n1} 130 440 0 0 0.15 0.15 {}
C {capc.sym} 200 400 0 0 {name=Cd3 c=4f}
C {lab_pin.sym} 200 370 0 0 {name=l167 lab=n3}
C {lab_pin.sym} 200 430 0 0 {name=l168 lab=vss}
C {resr.sym} 300 400 0 0 {name=Rf r=500k}
C {lab_pin.sym} 300 370 0 0 {name=l169 lab=x1o}
C {lab_pin.sym} 300 430 0 0 {name=l170 lab=x1i}
T {self-bias at the trip point: settles in ~0.5 ns, HP corner (1+A)/(2pi Rf (Cc+Cin)) ~0.4 GHz} 330 440 0 0 0.15 0.15 {}
C {pfet.sym} 500 400 0 0 {name=Nx1p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 520 370 0 0 {name=l171 lab=x1o}
C {lab_pin.sym} 480 400 0 0 {name=l172 lab=x1i}
C {lab_pin.sym} 520 430 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l174 lab=vdd}
T {x1: 3P/2N, trip near mid-rail, gain ~5} 530 440 0 0 0.15 0.15 {}
C {nfet.sym} 500 500 0 0 {name=Nx1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 520 470 0 0 {name=l175 lab=x1o}
C {lab_pin.sym} 480 500 0 0 {name=l176 lab=x1i}
C {lab_pin.sym} 520 530 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l178 lab=vss}
C {pfet.sym} 800 400 0 0 {name=Nx2p model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 820 370 0 0 {name=l179 lab=ckv}
C {lab_pin.sym} 780 400 0 0 {name=l180 lab=x1o}
C {lab_pin.sym} 820 430 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l182 lab=vdd}
T {x2 drives ckv: 6P/4N for ~4 fF (TSPC input, buffer, two flop clocks, wire) with equal edges} 830 440 0 0 0.15 0.15 {}
C {nfet.sym} 800 500 0 0 {name=Nx2n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 470 0 0 {name=l183 lab=ckv}
C {lab_pin.sym} 780 500 0 0 {name=l184 lab=x1o}
C {lab_pin.sym} 820 530 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l186 lab=vss}
C {nfet.sym} 300 600 0 0 {name=Nst model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l187 lab=x1i}
C {lab_pin.sym} 280 600 0 0 {name=l188 lab=det}
C {lab_pin.sym} 320 630 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l190 lab=vss}
T {stopped (det high): x1i to vss, so x1o high and ckv low, no crowbar} 330 640 0 0 0.15 0.15 {}
C {pfet.sym} 1100 400 0 0 {name=Ndp model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1120 370 0 0 {name=l191 lab=det}
C {lab_pin.sym} 1080 400 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 1120 430 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l194 lab=vdd}
T {weak pull-up, 2x L} 1130 440 0 0 0.15 0.15 {}
C {nfet.sym} 1100 500 0 0 {name=Ndn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 470 0 0 {name=l195 lab=det}
C {lab_pin.sym} 1080 500 0 0 {name=l196 lab=vr}
C {lab_pin.sym} 1120 530 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1120 500 0 0 {name=l198 lab=vss}
T {SLVT pull-down: det low once vr passes ~0.2 V (ring running)} 1130 540 0 0 0.15 0.15 {}
C {wload.sym} 0 750 0 0 {name=Cwx1i c=0.15f}
C {lab_pin.sym} 0 750 0 0 {name=l199 lab=x1i}
C {wload.sym} 100 750 0 0 {name=Cwx1o c=0.15f}
C {lab_pin.sym} 100 750 0 0 {name=l200 lab=x1o}
C {wload.sym} 200 750 0 0 {name=Cwckv c=0.15f}
C {lab_pin.sym} 200 750 0 0 {name=l201 lab=ckv}
C {wload.sym} 300 750 0 0 {name=Cwdet c=0.15f}
C {lab_pin.sym} 300 750 0 0 {name=l202 lab=det}
