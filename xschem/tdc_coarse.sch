v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_coarse: start line, replica line, sampling clock and strobe} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -470 0 0 {name=p1 lab=start}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=stop}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=clr}
C {opin.sym} -300 -380 0 0 {name=p4 lab=tap[39:0]}
C {opin.sym} -300 -350 0 0 {name=p5 lab=ck}
C {opin.sym} -300 -320 0 0 {name=p6 lab=ckb}
C {opin.sym} -300 -290 0 0 {name=p7 lab=sdly[6:0]}
C {opin.sym} -300 -260 0 0 {name=p8 lab=stbn}
C {iopin.sym} -300 -230 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p10 lab=vss}
T {buffers} 0 -100 0 0 0.3 0.3 {}
C {tdc_coarse_cell.sym} 0 0 0 0 {name=XB}
C {lab_pin.sym} -60 -40 0 0 {name=l1 lab=start}
C {lab_pin.sym} -60 -20 0 0 {name=l2 lab=l0}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=clr}
C {lab_pin.sym} -60 20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -60 40 0 0 {name=l6 lab=vss}
T {start buffer: a line cell, as the replica's} 50 -60 0 0 0.15 0.15 {}
C {tdc_coarse_cell.sym} 400 0 0 0 {name=XRB}
C {lab_pin.sym} 340 -40 0 0 {name=l7 lab=stop}
C {lab_pin.sym} 340 -20 0 0 {name=l8 lab=r0}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=clr}
C {lab_pin.sym} 340 20 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 40 0 0 {name=l12 lab=vss}
T {stop buffer of the replica line} 450 -60 0 0 0.15 0.15 {}
C {wload.sym} 800 0 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 800 0 0 0 {name=l13 lab=l0}
C {wload.sym} 1200 0 0 0 {name=C2 c=0.15f}
C {lab_pin.sym} 1200 0 0 0 {name=l14 lab=r0}
T {sampling clock} 0 150 0 0 0.3 0.3 {}
C {pfet.sym} 0 250 0 0 {name=Nk1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=k1}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=stop}
C {lab_pin.sym} 20 280 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=vdd}
T {1 fin: light load on stop} 60 290 0 0 0.15 0.15 {}
C {nfet.sym} 400 250 0 0 {name=Nk1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 220 0 0 {name=l19 lab=k1}
C {lab_pin.sym} 380 250 0 0 {name=l20 lab=stop}
C {lab_pin.sym} 420 280 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l22 lab=vss}
C {pfet.sym} 800 250 0 0 {name=Nk1bp model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 820 220 0 0 {name=l23 lab=k1b}
C {lab_pin.sym} 780 250 0 0 {name=l24 lab=k1}
C {lab_pin.sym} 820 280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 250 0 0 {name=l26 lab=vdd}
T {a 2x-length and a plain stage put the sampling instant where the residue window starts just above zero} 860 290 0 0 0.15 0.15 {}
C {nfet.sym} 1200 250 0 0 {name=Nk1bn model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 220 0 0 {name=l27 lab=k1b}
C {lab_pin.sym} 1180 250 0 0 {name=l28 lab=k1}
C {lab_pin.sym} 1220 280 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l30 lab=vss}
C {pfet.sym} 1600 250 0 0 {name=Nk1cp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 220 0 0 {name=l31 lab=k1c}
C {lab_pin.sym} 1580 250 0 0 {name=l32 lab=k1b}
C {lab_pin.sym} 1620 280 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1620 250 0 0 {name=l34 lab=vdd}
C {nfet.sym} 2000 250 0 0 {name=Nk1cn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 220 0 0 {name=l35 lab=k1c}
C {lab_pin.sym} 1980 250 0 0 {name=l36 lab=k1b}
C {lab_pin.sym} 2020 280 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2020 250 0 0 {name=l38 lab=vss}
C {pfet.sym} 2400 250 0 0 {name=Nk2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 220 0 0 {name=l39 lab=k2}
C {lab_pin.sym} 2380 250 0 0 {name=l40 lab=k1c}
C {lab_pin.sym} 2420 280 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2420 250 0 0 {name=l42 lab=vdd}
T {2 fins} 2460 290 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=Nk2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=k2}
C {lab_pin.sym} -20 500 0 0 {name=l44 lab=k1c}
C {lab_pin.sym} 20 530 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l46 lab=vss}
C {pfet.sym} 400 500 0 0 {name=Nk3p model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 420 470 0 0 {name=l47 lab=ckb}
C {lab_pin.sym} 380 500 0 0 {name=l48 lab=k2}
C {lab_pin.sym} 420 530 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l50 lab=vdd}
T {6 fins: 80 latch clock gates, the strobe gate and 1 fF; its fall samples the taps} 460 540 0 0 0.15 0.15 {}
C {nfet.sym} 800 500 0 0 {name=Nk3n model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 820 470 0 0 {name=l51 lab=ckb}
C {lab_pin.sym} 780 500 0 0 {name=l52 lab=k2}
C {lab_pin.sym} 820 530 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l54 lab=vss}
C {pfet.sym} 1200 500 0 0 {name=Nk4p model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1220 470 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 1180 500 0 0 {name=l56 lab=ckb}
C {lab_pin.sym} 1220 530 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l58 lab=vdd}
T {6 fins: 80 latch clock gates and 1 fF} 1260 540 0 0 0.15 0.15 {}
C {nfet.sym} 1600 500 0 0 {name=Nk4n model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1620 470 0 0 {name=l59 lab=ck}
C {lab_pin.sym} 1580 500 0 0 {name=l60 lab=ckb}
C {lab_pin.sym} 1620 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l62 lab=vss}
C {wload.sym} 2000 500 0 0 {name=C3 c=0.15f}
C {lab_pin.sym} 2000 500 0 0 {name=l63 lab=k1}
C {wload.sym} 2400 500 0 0 {name=C4 c=0.15f}
C {lab_pin.sym} 2400 500 0 0 {name=l64 lab=k1b}
C {wload.sym} 0 750 0 0 {name=C5 c=0.15f}
C {lab_pin.sym} 0 750 0 0 {name=l65 lab=k1c}
C {wload.sym} 400 750 0 0 {name=C6 c=0.15f}
C {lab_pin.sym} 400 750 0 0 {name=l66 lab=k2}
T {start-side dummy of the clock's input} 0 900 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Nsd1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l67 lab=sd1}
C {lab_pin.sym} -20 1000 0 0 {name=l68 lab=start}
C {lab_pin.sym} 20 1030 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l70 lab=vdd}
T {dummy: loads start as Nk1 loads stop} 60 1040 0 0 0.15 0.15 {}
C {nfet.sym} 400 1000 0 0 {name=Nsd1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 970 0 0 {name=l71 lab=sd1}
C {lab_pin.sym} 380 1000 0 0 {name=l72 lab=start}
C {lab_pin.sym} 420 1030 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l74 lab=vss}
C {pfet.sym} 800 1000 0 0 {name=Nsd2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 970 0 0 {name=l75 lab=sd2}
C {lab_pin.sym} 780 1000 0 0 {name=l76 lab=sd1}
C {lab_pin.sym} 820 1030 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l78 lab=vdd}
T {dummy: loads sd1 as Nk2 loads k1} 860 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1000 0 0 {name=Nsd2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 0 {name=l79 lab=sd2}
C {lab_pin.sym} 1180 1000 0 0 {name=l80 lab=sd1}
C {lab_pin.sym} 1220 1030 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l82 lab=vss}
C {wload.sym} 1600 1000 0 0 {name=C7 c=0.15f}
C {lab_pin.sym} 1600 1000 0 0 {name=l83 lab=sd1}
C {wload.sym} 2000 1000 0 0 {name=C8 c=0.15f}
C {lab_pin.sym} 2000 1000 0 0 {name=l84 lab=sd2}
T {select-valid strobe} 0 1150 0 0 0.3 0.3 {}
T {strobe from ckb: opens after the select settles and before the earliest tap j+4} 60 1290 0 0 0.15 0.15 {}
C {pfet.sym} 2400 1250 0 0 {name=Nt4p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1220 0 0 {name=l109 lab=t4p}
C {lab_pin.sym} 2380 1250 0 0 {name=l110 lab=clr}
C {lab_pin.sym} 2420 1280 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2420 1250 0 0 {name=l112 lab=vdd}
T {clr closes the strobe at once: the mux node precharges and res_a and res_b fall with the rest of the clear} 2460 1290 0 0 0.15 0.15 {}
C {pfet.sym} 0 1500 0 0 {name=Nt4q model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=t4}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=t4p}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=vdd}
T {1 fin in series: a slow opening edge sets the strobe about half a coarse step later} 60 1540 0 0 0.15 0.15 {}
C {nfet.sym} 400 1500 0 0 {name=Nt4n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1470 0 0 {name=l117 lab=t4}
C {lab_pin.sym} 380 1500 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 420 1530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l120 lab=vss}
C {nfet.sym} 800 1500 0 0 {name=Nt4c model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1470 0 0 {name=l121 lab=t4}
C {lab_pin.sym} 780 1500 0 0 {name=l122 lab=clr}
C {lab_pin.sym} 820 1530 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l124 lab=vss}
C {pfet.sym} 1200 1500 0 0 {name=Nt5p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1470 0 0 {name=l125 lab=stbn}
C {lab_pin.sym} 1180 1500 0 0 {name=l126 lab=t4}
C {lab_pin.sym} 1220 1530 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l128 lab=vdd}
T {2 fins: both output stages, the precharge inverter and 1 fF} 1260 1540 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1500 0 0 {name=Nt5n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 1470 0 0 {name=l129 lab=stbn}
C {lab_pin.sym} 1580 1500 0 0 {name=l130 lab=t4}
C {lab_pin.sym} 1620 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l132 lab=vss}
C {wload.sym} 400 1750 0 0 {name=C12 c=0.15f}
C {lab_pin.sym} 400 1750 0 0 {name=l136 lab=t4p}
C {wload.sym} 800 1750 0 0 {name=C13 c=0.15f}
C {lab_pin.sym} 800 1750 0 0 {name=l137 lab=t4}
T {start line} 0 1900 0 0 0.3 0.3 {}
C {tdc_coarse_cell.sym} 0 2000 0 0 {name=XC0}
C {lab_pin.sym} -60 1960 0 0 {name=l138 lab=l0}
C {lab_pin.sym} -60 1980 0 0 {name=l139 lab=tap[0]}
C {lab_pin.sym} -60 2000 0 0 {name=l140 lab=clr}
C {lab_pin.sym} -60 2020 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} -60 2040 0 0 {name=l143 lab=vss}
C {tdc_coarse_cell.sym} 400 2000 0 0 {name=XC1}
C {lab_pin.sym} 340 1960 0 0 {name=l144 lab=tap[0]}
C {lab_pin.sym} 340 1980 0 0 {name=l145 lab=tap[1]}
C {lab_pin.sym} 340 2000 0 0 {name=l146 lab=clr}
C {lab_pin.sym} 340 2020 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 340 2040 0 0 {name=l149 lab=vss}
C {tdc_coarse_cell.sym} 800 2000 0 0 {name=XC2}
C {lab_pin.sym} 740 1960 0 0 {name=l150 lab=tap[1]}
C {lab_pin.sym} 740 1980 0 0 {name=l151 lab=tap[2]}
C {lab_pin.sym} 740 2000 0 0 {name=l152 lab=clr}
C {lab_pin.sym} 740 2020 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 740 2040 0 0 {name=l155 lab=vss}
C {tdc_coarse_cell.sym} 1200 2000 0 0 {name=XC3}
C {lab_pin.sym} 1140 1960 0 0 {name=l156 lab=tap[2]}
C {lab_pin.sym} 1140 1980 0 0 {name=l157 lab=tap[3]}
C {lab_pin.sym} 1140 2000 0 0 {name=l158 lab=clr}
C {lab_pin.sym} 1140 2020 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1140 2040 0 0 {name=l161 lab=vss}
C {tdc_coarse_cell.sym} 1600 2000 0 0 {name=XC4}
C {lab_pin.sym} 1540 1960 0 0 {name=l162 lab=tap[3]}
C {lab_pin.sym} 1540 1980 0 0 {name=l163 lab=tap[4]}
C {lab_pin.sym} 1540 2000 0 0 {name=l164 lab=clr}
C {lab_pin.sym} 1540 2020 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1540 2040 0 0 {name=l167 lab=vss}
C {tdc_coarse_cell.sym} 2000 2000 0 0 {name=XC5}
C {lab_pin.sym} 1940 1960 0 0 {name=l168 lab=tap[4]}
C {lab_pin.sym} 1940 1980 0 0 {name=l169 lab=tap[5]}
C {lab_pin.sym} 1940 2000 0 0 {name=l170 lab=clr}
C {lab_pin.sym} 1940 2020 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 1940 2040 0 0 {name=l173 lab=vss}
C {tdc_coarse_cell.sym} 2400 2000 0 0 {name=XC6}
C {lab_pin.sym} 2340 1960 0 0 {name=l174 lab=tap[5]}
C {lab_pin.sym} 2340 1980 0 0 {name=l175 lab=tap[6]}
C {lab_pin.sym} 2340 2000 0 0 {name=l176 lab=clr}
C {lab_pin.sym} 2340 2020 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 2340 2040 0 0 {name=l179 lab=vss}
C {tdc_coarse_cell.sym} 0 2250 0 0 {name=XC7}
C {lab_pin.sym} -60 2210 0 0 {name=l180 lab=tap[6]}
C {lab_pin.sym} -60 2230 0 0 {name=l181 lab=tap[7]}
C {lab_pin.sym} -60 2250 0 0 {name=l182 lab=clr}
C {lab_pin.sym} -60 2270 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} -60 2290 0 0 {name=l185 lab=vss}
C {tdc_coarse_cell.sym} 400 2250 0 0 {name=XC8}
C {lab_pin.sym} 340 2210 0 0 {name=l186 lab=tap[7]}
C {lab_pin.sym} 340 2230 0 0 {name=l187 lab=tap[8]}
C {lab_pin.sym} 340 2250 0 0 {name=l188 lab=clr}
C {lab_pin.sym} 340 2270 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 340 2290 0 0 {name=l191 lab=vss}
C {tdc_coarse_cell.sym} 800 2250 0 0 {name=XC9}
C {lab_pin.sym} 740 2210 0 0 {name=l192 lab=tap[8]}
C {lab_pin.sym} 740 2230 0 0 {name=l193 lab=tap[9]}
C {lab_pin.sym} 740 2250 0 0 {name=l194 lab=clr}
C {lab_pin.sym} 740 2270 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 740 2290 0 0 {name=l197 lab=vss}
C {tdc_coarse_cell.sym} 1200 2250 0 0 {name=XC10}
C {lab_pin.sym} 1140 2210 0 0 {name=l198 lab=tap[9]}
C {lab_pin.sym} 1140 2230 0 0 {name=l199 lab=tap[10]}
C {lab_pin.sym} 1140 2250 0 0 {name=l200 lab=clr}
C {lab_pin.sym} 1140 2270 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1140 2290 0 0 {name=l203 lab=vss}
C {tdc_coarse_cell.sym} 1600 2250 0 0 {name=XC11}
C {lab_pin.sym} 1540 2210 0 0 {name=l204 lab=tap[10]}
C {lab_pin.sym} 1540 2230 0 0 {name=l205 lab=tap[11]}
C {lab_pin.sym} 1540 2250 0 0 {name=l206 lab=clr}
C {lab_pin.sym} 1540 2270 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1540 2290 0 0 {name=l209 lab=vss}
C {tdc_coarse_cell.sym} 2000 2250 0 0 {name=XC12}
C {lab_pin.sym} 1940 2210 0 0 {name=l210 lab=tap[11]}
C {lab_pin.sym} 1940 2230 0 0 {name=l211 lab=tap[12]}
C {lab_pin.sym} 1940 2250 0 0 {name=l212 lab=clr}
C {lab_pin.sym} 1940 2270 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1940 2290 0 0 {name=l215 lab=vss}
C {tdc_coarse_cell.sym} 2400 2250 0 0 {name=XC13}
C {lab_pin.sym} 2340 2210 0 0 {name=l216 lab=tap[12]}
C {lab_pin.sym} 2340 2230 0 0 {name=l217 lab=tap[13]}
C {lab_pin.sym} 2340 2250 0 0 {name=l218 lab=clr}
C {lab_pin.sym} 2340 2270 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 2340 2290 0 0 {name=l221 lab=vss}
C {tdc_coarse_cell.sym} 0 2500 0 0 {name=XC14}
C {lab_pin.sym} -60 2460 0 0 {name=l222 lab=tap[13]}
C {lab_pin.sym} -60 2480 0 0 {name=l223 lab=tap[14]}
C {lab_pin.sym} -60 2500 0 0 {name=l224 lab=clr}
C {lab_pin.sym} -60 2520 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} -60 2540 0 0 {name=l227 lab=vss}
C {tdc_coarse_cell.sym} 400 2500 0 0 {name=XC15}
C {lab_pin.sym} 340 2460 0 0 {name=l228 lab=tap[14]}
C {lab_pin.sym} 340 2480 0 0 {name=l229 lab=tap[15]}
C {lab_pin.sym} 340 2500 0 0 {name=l230 lab=clr}
C {lab_pin.sym} 340 2520 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 340 2540 0 0 {name=l233 lab=vss}
T {cells 16, 24 and 32 stop the edge once run falls, so every passed cell is a static buffer} 850 2440 0 0 0.15 0.15 {}
C {tdc_coarse_hold.sym} 800 2500 0 0 {name=XC16}
C {lab_pin.sym} 740 2460 0 0 {name=l234 lab=tap[15]}
C {lab_pin.sym} 740 2480 0 0 {name=l235 lab=tap[16]}
C {lab_pin.sym} 740 2500 0 0 {name=l236 lab=clr}
C {lab_pin.sym} 740 2520 0 0 {name=l237 lab=run}
C {lab_pin.sym} 740 2540 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 740 2560 0 0 {name=l239 lab=vss}
C {tdc_coarse_cell.sym} 1200 2500 0 0 {name=XC17}
C {lab_pin.sym} 1140 2460 0 0 {name=l240 lab=tap[16]}
C {lab_pin.sym} 1140 2480 0 0 {name=l241 lab=tap[17]}
C {lab_pin.sym} 1140 2500 0 0 {name=l242 lab=clr}
C {lab_pin.sym} 1140 2520 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 1140 2540 0 0 {name=l245 lab=vss}
C {tdc_coarse_cell.sym} 1600 2500 0 0 {name=XC18}
C {lab_pin.sym} 1540 2460 0 0 {name=l246 lab=tap[17]}
C {lab_pin.sym} 1540 2480 0 0 {name=l247 lab=tap[18]}
C {lab_pin.sym} 1540 2500 0 0 {name=l248 lab=clr}
C {lab_pin.sym} 1540 2520 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 1540 2540 0 0 {name=l251 lab=vss}
C {tdc_coarse_cell.sym} 2000 2500 0 0 {name=XC19}
C {lab_pin.sym} 1940 2460 0 0 {name=l252 lab=tap[18]}
C {lab_pin.sym} 1940 2480 0 0 {name=l253 lab=tap[19]}
C {lab_pin.sym} 1940 2500 0 0 {name=l254 lab=clr}
C {lab_pin.sym} 1940 2520 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 1940 2540 0 0 {name=l257 lab=vss}
C {tdc_coarse_cell.sym} 2400 2500 0 0 {name=XC20}
C {lab_pin.sym} 2340 2460 0 0 {name=l258 lab=tap[19]}
C {lab_pin.sym} 2340 2480 0 0 {name=l259 lab=tap[20]}
C {lab_pin.sym} 2340 2500 0 0 {name=l260 lab=clr}
C {lab_pin.sym} 2340 2520 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 2340 2540 0 0 {name=l263 lab=vss}
C {tdc_coarse_cell.sym} 0 2750 0 0 {name=XC21}
C {lab_pin.sym} -60 2710 0 0 {name=l264 lab=tap[20]}
C {lab_pin.sym} -60 2730 0 0 {name=l265 lab=tap[21]}
C {lab_pin.sym} -60 2750 0 0 {name=l266 lab=clr}
C {lab_pin.sym} -60 2770 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} -60 2790 0 0 {name=l269 lab=vss}
C {tdc_coarse_cell.sym} 400 2750 0 0 {name=XC22}
C {lab_pin.sym} 340 2710 0 0 {name=l270 lab=tap[21]}
C {lab_pin.sym} 340 2730 0 0 {name=l271 lab=tap[22]}
C {lab_pin.sym} 340 2750 0 0 {name=l272 lab=clr}
C {lab_pin.sym} 340 2770 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 340 2790 0 0 {name=l275 lab=vss}
C {tdc_coarse_cell.sym} 800 2750 0 0 {name=XC23}
C {lab_pin.sym} 740 2710 0 0 {name=l276 lab=tap[22]}
C {lab_pin.sym} 740 2730 0 0 {name=l277 lab=tap[23]}
C {lab_pin.sym} 740 2750 0 0 {name=l278 lab=clr}
C {lab_pin.sym} 740 2770 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 740 2790 0 0 {name=l281 lab=vss}
C {tdc_coarse_hold.sym} 1200 2750 0 0 {name=XC24}
C {lab_pin.sym} 1140 2710 0 0 {name=l282 lab=tap[23]}
C {lab_pin.sym} 1140 2730 0 0 {name=l283 lab=tap[24]}
C {lab_pin.sym} 1140 2750 0 0 {name=l284 lab=clr}
C {lab_pin.sym} 1140 2770 0 0 {name=l285 lab=run}
C {lab_pin.sym} 1140 2790 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 1140 2810 0 0 {name=l287 lab=vss}
C {tdc_coarse_cell.sym} 1600 2750 0 0 {name=XC25}
C {lab_pin.sym} 1540 2710 0 0 {name=l288 lab=tap[24]}
C {lab_pin.sym} 1540 2730 0 0 {name=l289 lab=tap[25]}
C {lab_pin.sym} 1540 2750 0 0 {name=l290 lab=clr}
C {lab_pin.sym} 1540 2770 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 1540 2790 0 0 {name=l293 lab=vss}
C {tdc_coarse_cell.sym} 2000 2750 0 0 {name=XC26}
C {lab_pin.sym} 1940 2710 0 0 {name=l294 lab=tap[25]}
C {lab_pin.sym} 1940 2730 0 0 {name=l295 lab=tap[26]}
C {lab_pin.sym} 1940 2750 0 0 {name=l296 lab=clr}
C {lab_pin.sym} 1940 2770 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 1940 2790 0 0 {name=l299 lab=vss}
C {tdc_coarse_cell.sym} 2400 2750 0 0 {name=XC27}
C {lab_pin.sym} 2340 2710 0 0 {name=l300 lab=tap[26]}
C {lab_pin.sym} 2340 2730 0 0 {name=l301 lab=tap[27]}
C {lab_pin.sym} 2340 2750 0 0 {name=l302 lab=clr}
C {lab_pin.sym} 2340 2770 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 2340 2790 0 0 {name=l305 lab=vss}
C {tdc_coarse_cell.sym} 0 3000 0 0 {name=XC28}
C {lab_pin.sym} -60 2960 0 0 {name=l306 lab=tap[27]}
C {lab_pin.sym} -60 2980 0 0 {name=l307 lab=tap[28]}
C {lab_pin.sym} -60 3000 0 0 {name=l308 lab=clr}
C {lab_pin.sym} -60 3020 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} -60 3040 0 0 {name=l311 lab=vss}
C {tdc_coarse_cell.sym} 400 3000 0 0 {name=XC29}
C {lab_pin.sym} 340 2960 0 0 {name=l312 lab=tap[28]}
C {lab_pin.sym} 340 2980 0 0 {name=l313 lab=tap[29]}
C {lab_pin.sym} 340 3000 0 0 {name=l314 lab=clr}
C {lab_pin.sym} 340 3020 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 340 3040 0 0 {name=l317 lab=vss}
C {tdc_coarse_cell.sym} 800 3000 0 0 {name=XC30}
C {lab_pin.sym} 740 2960 0 0 {name=l318 lab=tap[29]}
C {lab_pin.sym} 740 2980 0 0 {name=l319 lab=tap[30]}
C {lab_pin.sym} 740 3000 0 0 {name=l320 lab=clr}
C {lab_pin.sym} 740 3020 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 740 3040 0 0 {name=l323 lab=vss}
C {tdc_coarse_cell.sym} 1200 3000 0 0 {name=XC31}
C {lab_pin.sym} 1140 2960 0 0 {name=l324 lab=tap[30]}
C {lab_pin.sym} 1140 2980 0 0 {name=l325 lab=tap[31]}
C {lab_pin.sym} 1140 3000 0 0 {name=l326 lab=clr}
C {lab_pin.sym} 1140 3020 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} 1140 3040 0 0 {name=l329 lab=vss}
C {tdc_coarse_hold.sym} 1600 3000 0 0 {name=XC32}
C {lab_pin.sym} 1540 2960 0 0 {name=l330 lab=tap[31]}
C {lab_pin.sym} 1540 2980 0 0 {name=l331 lab=tap[32]}
C {lab_pin.sym} 1540 3000 0 0 {name=l332 lab=clr}
C {lab_pin.sym} 1540 3020 0 0 {name=l333 lab=run}
C {lab_pin.sym} 1540 3040 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 1540 3060 0 0 {name=l335 lab=vss}
C {tdc_coarse_cell.sym} 2000 3000 0 0 {name=XC33}
C {lab_pin.sym} 1940 2960 0 0 {name=l336 lab=tap[32]}
C {lab_pin.sym} 1940 2980 0 0 {name=l337 lab=tap[33]}
C {lab_pin.sym} 1940 3000 0 0 {name=l338 lab=clr}
C {lab_pin.sym} 1940 3020 0 0 {name=l340 lab=vdd}
C {lab_pin.sym} 1940 3040 0 0 {name=l341 lab=vss}
C {tdc_coarse_cell.sym} 2400 3000 0 0 {name=XC34}
C {lab_pin.sym} 2340 2960 0 0 {name=l342 lab=tap[33]}
C {lab_pin.sym} 2340 2980 0 0 {name=l343 lab=tap[34]}
C {lab_pin.sym} 2340 3000 0 0 {name=l344 lab=clr}
C {lab_pin.sym} 2340 3020 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 2340 3040 0 0 {name=l347 lab=vss}
C {tdc_coarse_cell.sym} 0 3250 0 0 {name=XC35}
C {lab_pin.sym} -60 3210 0 0 {name=l348 lab=tap[34]}
C {lab_pin.sym} -60 3230 0 0 {name=l349 lab=tap[35]}
C {lab_pin.sym} -60 3250 0 0 {name=l350 lab=clr}
C {lab_pin.sym} -60 3270 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} -60 3290 0 0 {name=l353 lab=vss}
C {tdc_coarse_cell.sym} 400 3250 0 0 {name=XC36}
C {lab_pin.sym} 340 3210 0 0 {name=l354 lab=tap[35]}
C {lab_pin.sym} 340 3230 0 0 {name=l355 lab=tap[36]}
C {lab_pin.sym} 340 3250 0 0 {name=l356 lab=clr}
C {lab_pin.sym} 340 3270 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 340 3290 0 0 {name=l359 lab=vss}
C {tdc_coarse_cell.sym} 800 3250 0 0 {name=XC37}
C {lab_pin.sym} 740 3210 0 0 {name=l360 lab=tap[36]}
C {lab_pin.sym} 740 3230 0 0 {name=l361 lab=tap[37]}
C {lab_pin.sym} 740 3250 0 0 {name=l362 lab=clr}
C {lab_pin.sym} 740 3270 0 0 {name=l364 lab=vdd}
C {lab_pin.sym} 740 3290 0 0 {name=l365 lab=vss}
C {tdc_coarse_cell.sym} 1200 3250 0 0 {name=XC38}
C {lab_pin.sym} 1140 3210 0 0 {name=l366 lab=tap[37]}
C {lab_pin.sym} 1140 3230 0 0 {name=l367 lab=tap[38]}
C {lab_pin.sym} 1140 3250 0 0 {name=l368 lab=clr}
C {lab_pin.sym} 1140 3270 0 0 {name=l370 lab=vdd}
C {lab_pin.sym} 1140 3290 0 0 {name=l371 lab=vss}
C {tdc_coarse_cell.sym} 1600 3250 0 0 {name=XC39}
C {lab_pin.sym} 1540 3210 0 0 {name=l372 lab=tap[38]}
C {lab_pin.sym} 1540 3230 0 0 {name=l373 lab=tap[39]}
C {lab_pin.sym} 1540 3250 0 0 {name=l374 lab=clr}
C {lab_pin.sym} 1540 3270 0 0 {name=l376 lab=vdd}
C {lab_pin.sym} 1540 3290 0 0 {name=l377 lab=vss}
T {replica line} 0 3900 0 0 0.3 0.3 {}
C {tdc_coarse_cell.sym} 0 4000 0 0 {name=XR0}
C {lab_pin.sym} -60 3960 0 0 {name=l403 lab=r0}
C {lab_pin.sym} -60 3980 0 0 {name=l404 lab=sdly[0]}
C {lab_pin.sym} -60 4000 0 0 {name=l405 lab=clr}
C {lab_pin.sym} -60 4020 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} -60 4040 0 0 {name=l408 lab=vss}
C {tdc_coarse_lload.sym} 400 4000 0 0 {name=XRL0}
C {lab_pin.sym} 340 3960 0 0 {name=l409 lab=sdly[0]}
C {lab_pin.sym} 340 3980 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 340 4000 0 0 {name=l411 lab=vss}
C {tdc_coarse_cell.sym} 800 4000 0 0 {name=XR1}
C {lab_pin.sym} 740 3960 0 0 {name=l412 lab=sdly[0]}
C {lab_pin.sym} 740 3980 0 0 {name=l413 lab=sdly[1]}
C {lab_pin.sym} 740 4000 0 0 {name=l414 lab=clr}
C {lab_pin.sym} 740 4020 0 0 {name=l416 lab=vdd}
C {lab_pin.sym} 740 4040 0 0 {name=l417 lab=vss}
C {tdc_coarse_lload.sym} 1200 4000 0 0 {name=XRL1}
C {lab_pin.sym} 1140 3960 0 0 {name=l418 lab=sdly[1]}
C {lab_pin.sym} 1140 3980 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 1140 4000 0 0 {name=l420 lab=vss}
C {tdc_coarse_cell.sym} 1600 4000 0 0 {name=XR2}
C {lab_pin.sym} 1540 3960 0 0 {name=l421 lab=sdly[1]}
C {lab_pin.sym} 1540 3980 0 0 {name=l422 lab=sdly[2]}
C {lab_pin.sym} 1540 4000 0 0 {name=l423 lab=clr}
C {lab_pin.sym} 1540 4020 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 1540 4040 0 0 {name=l426 lab=vss}
C {tdc_coarse_lload.sym} 2000 4000 0 0 {name=XRL2}
C {lab_pin.sym} 1940 3960 0 0 {name=l427 lab=sdly[2]}
C {lab_pin.sym} 1940 3980 0 0 {name=l428 lab=vdd}
C {lab_pin.sym} 1940 4000 0 0 {name=l429 lab=vss}
C {tdc_coarse_cell.sym} 2400 4000 0 0 {name=XR3}
C {lab_pin.sym} 2340 3960 0 0 {name=l430 lab=sdly[2]}
C {lab_pin.sym} 2340 3980 0 0 {name=l431 lab=sdly[3]}
C {lab_pin.sym} 2340 4000 0 0 {name=l432 lab=clr}
C {lab_pin.sym} 2340 4020 0 0 {name=l434 lab=vdd}
C {lab_pin.sym} 2340 4040 0 0 {name=l435 lab=vss}
C {tdc_coarse_lload.sym} 0 4250 0 0 {name=XRL3}
C {lab_pin.sym} -60 4210 0 0 {name=l436 lab=sdly[3]}
C {lab_pin.sym} -60 4230 0 0 {name=l437 lab=vdd}
C {lab_pin.sym} -60 4250 0 0 {name=l438 lab=vss}
C {tdc_coarse_cell.sym} 400 4250 0 0 {name=XR4}
C {lab_pin.sym} 340 4210 0 0 {name=l439 lab=sdly[3]}
C {lab_pin.sym} 340 4230 0 0 {name=l440 lab=sdly[4]}
C {lab_pin.sym} 340 4250 0 0 {name=l441 lab=clr}
C {lab_pin.sym} 340 4270 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 340 4290 0 0 {name=l444 lab=vss}
C {tdc_coarse_lload.sym} 800 4250 0 0 {name=XRL4}
C {lab_pin.sym} 740 4210 0 0 {name=l445 lab=sdly[4]}
C {lab_pin.sym} 740 4230 0 0 {name=l446 lab=vdd}
C {lab_pin.sym} 740 4250 0 0 {name=l447 lab=vss}
C {tdc_coarse_cell.sym} 1200 4250 0 0 {name=XR5}
C {lab_pin.sym} 1140 4210 0 0 {name=l448 lab=sdly[4]}
C {lab_pin.sym} 1140 4230 0 0 {name=l449 lab=sdly[5]}
C {lab_pin.sym} 1140 4250 0 0 {name=l450 lab=clr}
C {lab_pin.sym} 1140 4270 0 0 {name=l452 lab=vdd}
C {lab_pin.sym} 1140 4290 0 0 {name=l453 lab=vss}
C {tdc_coarse_lload.sym} 1600 4250 0 0 {name=XRL5}
C {lab_pin.sym} 1540 4210 0 0 {name=l454 lab=sdly[5]}
C {lab_pin.sym} 1540 4230 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1540 4250 0 0 {name=l456 lab=vss}
C {tdc_coarse_cell.sym} 2000 4250 0 0 {name=XR6}
C {lab_pin.sym} 1940 4210 0 0 {name=l457 lab=sdly[5]}
C {lab_pin.sym} 1940 4230 0 0 {name=l458 lab=sdly[6]}
C {lab_pin.sym} 1940 4250 0 0 {name=l459 lab=clr}
C {lab_pin.sym} 1940 4270 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 1940 4290 0 0 {name=l462 lab=vss}
T {replica cell 7: loaded as a tap, it delays the line stop one cell} 2050 4190 0 0 0.15 0.15 {}
C {tdc_coarse_lload.sym} 2400 4250 0 0 {name=XRL6}
C {lab_pin.sym} 2340 4210 0 0 {name=l463 lab=sdly[6]}
C {lab_pin.sym} 2340 4230 0 0 {name=l464 lab=vdd}
C {lab_pin.sym} 2340 4250 0 0 {name=l465 lab=vss}
C {tdc_coarse_cell.sym} 0 4500 0 0 {name=XR7}
C {lab_pin.sym} -60 4460 0 0 {name=l466 lab=sdly[6]}
C {lab_pin.sym} -60 4480 0 0 {name=l467 lab=rend}
C {lab_pin.sym} -60 4500 0 0 {name=l468 lab=clr}
C {lab_pin.sym} -60 4520 0 0 {name=l470 lab=vdd}
C {lab_pin.sym} -60 4540 0 0 {name=l471 lab=vss}
T {last cell: loads sdly[6] as a next cell loads a tap, and ends the conversion} 50 4440 0 0 0.15 0.15 {}
C {wload.sym} 1200 4500 0 0 {name=C20 c=0.15f}
C {lab_pin.sym} 1200 4500 0 0 {name=l477 lab=rend}
T {line stop} 0 4650 0 0 0.3 0.3 {}
C {pfet.sym} 0 4750 0 0 {name=Nsp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4720 0 0 {name=l478 lab=run}
C {lab_pin.sym} -20 4750 0 0 {name=l479 lab=rend}
C {lab_pin.sym} 20 4780 0 0 {name=l480 lab=vdd}
C {lab_pin.sym} 20 4750 0 0 {name=l481 lab=vdd}
T {run falls when the replica ends, about 4 cells past the last tap that can be selected; clr restarts it} 60 4790 0 0 0.15 0.15 {}
C {nfet.sym} 400 4750 0 0 {name=Nsn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 4720 0 0 {name=l482 lab=run}
C {lab_pin.sym} 380 4750 0 0 {name=l483 lab=rend}
C {lab_pin.sym} 420 4780 0 0 {name=l484 lab=vss}
C {lab_pin.sym} 420 4750 0 0 {name=l485 lab=vss}
C {wload.sym} 800 4750 0 0 {name=C21 c=0.15f}
C {lab_pin.sym} 800 4750 0 0 {name=l486 lab=run}
