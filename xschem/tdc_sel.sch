v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_sel: tap latches, one-hot decode and residue mux} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -470 0 0 {name=p1 lab=tap[39:0]}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=ckb}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=sdly[6:0]}
C {ipin.sym} -300 -350 0 0 {name=p5 lab=stbn}
C {ipin.sym} -300 -320 0 0 {name=p6 lab=tap_prev}
C {opin.sym} -300 -290 0 0 {name=p7 lab=q_c[39:0]}
C {opin.sym} -300 -260 0 0 {name=p8 lab=res_a}
C {opin.sym} -300 -230 0 0 {name=p9 lab=res_b}
C {iopin.sym} -300 -200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p11 lab=vss}
T {latches} 0 -100 0 0 0.3 0.3 {}
C {tdc_sel_lat.sym} 0 0 0 0 {name=XL0}
C {lab_pin.sym} -60 -40 0 0 {name=l1 lab=tap[0]}
C {lab_pin.sym} -60 -20 0 0 {name=l2 lab=ck}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} -60 20 0 0 {name=l4 lab=q_c[0]}
C {lab_pin.sym} -60 40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -60 60 0 0 {name=l6 lab=vss}
C {tdc_sel_lat.sym} 400 0 0 0 {name=XL1}
C {lab_pin.sym} 340 -40 0 0 {name=l7 lab=tap[1]}
C {lab_pin.sym} 340 -20 0 0 {name=l8 lab=ck}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 340 20 0 0 {name=l10 lab=q_c[1]}
C {lab_pin.sym} 340 40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 60 0 0 {name=l12 lab=vss}
C {tdc_sel_lat.sym} 800 0 0 0 {name=XL2}
C {lab_pin.sym} 740 -40 0 0 {name=l13 lab=tap[2]}
C {lab_pin.sym} 740 -20 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 740 0 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 740 20 0 0 {name=l16 lab=q_c[2]}
C {lab_pin.sym} 740 40 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 740 60 0 0 {name=l18 lab=vss}
C {tdc_sel_lat.sym} 1200 0 0 0 {name=XL3}
C {lab_pin.sym} 1140 -40 0 0 {name=l19 lab=tap[3]}
C {lab_pin.sym} 1140 -20 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 1140 0 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 1140 20 0 0 {name=l22 lab=q_c[3]}
C {lab_pin.sym} 1140 40 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1140 60 0 0 {name=l24 lab=vss}
C {tdc_sel_lat.sym} 1600 0 0 0 {name=XL4}
C {lab_pin.sym} 1540 -40 0 0 {name=l25 lab=tap[4]}
C {lab_pin.sym} 1540 -20 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=ckb}
C {lab_pin.sym} 1540 20 0 0 {name=l28 lab=q_c[4]}
C {lab_pin.sym} 1540 40 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1540 60 0 0 {name=l30 lab=vss}
C {tdc_sel_lat.sym} 2000 0 0 0 {name=XL5}
C {lab_pin.sym} 1940 -40 0 0 {name=l31 lab=tap[5]}
C {lab_pin.sym} 1940 -20 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 1940 0 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 1940 20 0 0 {name=l34 lab=q_c[5]}
C {lab_pin.sym} 1940 40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1940 60 0 0 {name=l36 lab=vss}
C {tdc_sel_lat.sym} 2400 0 0 0 {name=XL6}
C {lab_pin.sym} 2340 -40 0 0 {name=l37 lab=tap[6]}
C {lab_pin.sym} 2340 -20 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 2340 0 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 2340 20 0 0 {name=l40 lab=q_c[6]}
C {lab_pin.sym} 2340 40 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2340 60 0 0 {name=l42 lab=vss}
C {tdc_sel_lat.sym} 0 250 0 0 {name=XL7}
C {lab_pin.sym} -60 210 0 0 {name=l43 lab=tap[7]}
C {lab_pin.sym} -60 230 0 0 {name=l44 lab=ck}
C {lab_pin.sym} -60 250 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} -60 270 0 0 {name=l46 lab=q_c[7]}
C {lab_pin.sym} -60 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -60 310 0 0 {name=l48 lab=vss}
C {tdc_sel_lat.sym} 400 250 0 0 {name=XL8}
C {lab_pin.sym} 340 210 0 0 {name=l49 lab=tap[8]}
C {lab_pin.sym} 340 230 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 340 250 0 0 {name=l51 lab=ckb}
C {lab_pin.sym} 340 270 0 0 {name=l52 lab=q_c[8]}
C {lab_pin.sym} 340 290 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 340 310 0 0 {name=l54 lab=vss}
C {tdc_sel_lat.sym} 800 250 0 0 {name=XL9}
C {lab_pin.sym} 740 210 0 0 {name=l55 lab=tap[9]}
C {lab_pin.sym} 740 230 0 0 {name=l56 lab=ck}
C {lab_pin.sym} 740 250 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} 740 270 0 0 {name=l58 lab=q_c[9]}
C {lab_pin.sym} 740 290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 740 310 0 0 {name=l60 lab=vss}
C {tdc_sel_lat.sym} 1200 250 0 0 {name=XL10}
C {lab_pin.sym} 1140 210 0 0 {name=l61 lab=tap[10]}
C {lab_pin.sym} 1140 230 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 1140 250 0 0 {name=l63 lab=ckb}
C {lab_pin.sym} 1140 270 0 0 {name=l64 lab=q_c[10]}
C {lab_pin.sym} 1140 290 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1140 310 0 0 {name=l66 lab=vss}
C {tdc_sel_lat.sym} 1600 250 0 0 {name=XL11}
C {lab_pin.sym} 1540 210 0 0 {name=l67 lab=tap[11]}
C {lab_pin.sym} 1540 230 0 0 {name=l68 lab=ck}
C {lab_pin.sym} 1540 250 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 1540 270 0 0 {name=l70 lab=q_c[11]}
C {lab_pin.sym} 1540 290 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1540 310 0 0 {name=l72 lab=vss}
C {tdc_sel_lat.sym} 2000 250 0 0 {name=XL12}
C {lab_pin.sym} 1940 210 0 0 {name=l73 lab=tap[12]}
C {lab_pin.sym} 1940 230 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1940 250 0 0 {name=l75 lab=ckb}
C {lab_pin.sym} 1940 270 0 0 {name=l76 lab=q_c[12]}
C {lab_pin.sym} 1940 290 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1940 310 0 0 {name=l78 lab=vss}
C {tdc_sel_lat.sym} 2400 250 0 0 {name=XL13}
C {lab_pin.sym} 2340 210 0 0 {name=l79 lab=tap[13]}
C {lab_pin.sym} 2340 230 0 0 {name=l80 lab=ck}
C {lab_pin.sym} 2340 250 0 0 {name=l81 lab=ckb}
C {lab_pin.sym} 2340 270 0 0 {name=l82 lab=q_c[13]}
C {lab_pin.sym} 2340 290 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2340 310 0 0 {name=l84 lab=vss}
C {tdc_sel_lat.sym} 0 500 0 0 {name=XL14}
C {lab_pin.sym} -60 460 0 0 {name=l85 lab=tap[14]}
C {lab_pin.sym} -60 480 0 0 {name=l86 lab=ck}
C {lab_pin.sym} -60 500 0 0 {name=l87 lab=ckb}
C {lab_pin.sym} -60 520 0 0 {name=l88 lab=q_c[14]}
C {lab_pin.sym} -60 540 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -60 560 0 0 {name=l90 lab=vss}
C {tdc_sel_lat.sym} 400 500 0 0 {name=XL15}
C {lab_pin.sym} 340 460 0 0 {name=l91 lab=tap[15]}
C {lab_pin.sym} 340 480 0 0 {name=l92 lab=ck}
C {lab_pin.sym} 340 500 0 0 {name=l93 lab=ckb}
C {lab_pin.sym} 340 520 0 0 {name=l94 lab=q_c[15]}
C {lab_pin.sym} 340 540 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 340 560 0 0 {name=l96 lab=vss}
C {tdc_sel_lat.sym} 800 500 0 0 {name=XL16}
C {lab_pin.sym} 740 460 0 0 {name=l97 lab=tap[16]}
C {lab_pin.sym} 740 480 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 740 500 0 0 {name=l99 lab=ckb}
C {lab_pin.sym} 740 520 0 0 {name=l100 lab=q_c[16]}
C {lab_pin.sym} 740 540 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 740 560 0 0 {name=l102 lab=vss}
C {tdc_sel_lat.sym} 1200 500 0 0 {name=XL17}
C {lab_pin.sym} 1140 460 0 0 {name=l103 lab=tap[17]}
C {lab_pin.sym} 1140 480 0 0 {name=l104 lab=ck}
C {lab_pin.sym} 1140 500 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 1140 520 0 0 {name=l106 lab=q_c[17]}
C {lab_pin.sym} 1140 540 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1140 560 0 0 {name=l108 lab=vss}
C {tdc_sel_lat.sym} 1600 500 0 0 {name=XL18}
C {lab_pin.sym} 1540 460 0 0 {name=l109 lab=tap[18]}
C {lab_pin.sym} 1540 480 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 1540 500 0 0 {name=l111 lab=ckb}
C {lab_pin.sym} 1540 520 0 0 {name=l112 lab=q_c[18]}
C {lab_pin.sym} 1540 540 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1540 560 0 0 {name=l114 lab=vss}
C {tdc_sel_lat.sym} 2000 500 0 0 {name=XL19}
C {lab_pin.sym} 1940 460 0 0 {name=l115 lab=tap[19]}
C {lab_pin.sym} 1940 480 0 0 {name=l116 lab=ck}
C {lab_pin.sym} 1940 500 0 0 {name=l117 lab=ckb}
C {lab_pin.sym} 1940 520 0 0 {name=l118 lab=q_c[19]}
C {lab_pin.sym} 1940 540 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1940 560 0 0 {name=l120 lab=vss}
C {tdc_sel_lat.sym} 2400 500 0 0 {name=XL20}
C {lab_pin.sym} 2340 460 0 0 {name=l121 lab=tap[20]}
C {lab_pin.sym} 2340 480 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 2340 500 0 0 {name=l123 lab=ckb}
C {lab_pin.sym} 2340 520 0 0 {name=l124 lab=q_c[20]}
C {lab_pin.sym} 2340 540 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2340 560 0 0 {name=l126 lab=vss}
C {tdc_sel_lat.sym} 0 750 0 0 {name=XL21}
C {lab_pin.sym} -60 710 0 0 {name=l127 lab=tap[21]}
C {lab_pin.sym} -60 730 0 0 {name=l128 lab=ck}
C {lab_pin.sym} -60 750 0 0 {name=l129 lab=ckb}
C {lab_pin.sym} -60 770 0 0 {name=l130 lab=q_c[21]}
C {lab_pin.sym} -60 790 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} -60 810 0 0 {name=l132 lab=vss}
C {tdc_sel_lat.sym} 400 750 0 0 {name=XL22}
C {lab_pin.sym} 340 710 0 0 {name=l133 lab=tap[22]}
C {lab_pin.sym} 340 730 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 340 750 0 0 {name=l135 lab=ckb}
C {lab_pin.sym} 340 770 0 0 {name=l136 lab=q_c[22]}
C {lab_pin.sym} 340 790 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 340 810 0 0 {name=l138 lab=vss}
C {tdc_sel_lat.sym} 800 750 0 0 {name=XL23}
C {lab_pin.sym} 740 710 0 0 {name=l139 lab=tap[23]}
C {lab_pin.sym} 740 730 0 0 {name=l140 lab=ck}
C {lab_pin.sym} 740 750 0 0 {name=l141 lab=ckb}
C {lab_pin.sym} 740 770 0 0 {name=l142 lab=q_c[23]}
C {lab_pin.sym} 740 790 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 740 810 0 0 {name=l144 lab=vss}
C {tdc_sel_lat.sym} 1200 750 0 0 {name=XL24}
C {lab_pin.sym} 1140 710 0 0 {name=l145 lab=tap[24]}
C {lab_pin.sym} 1140 730 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 1140 750 0 0 {name=l147 lab=ckb}
C {lab_pin.sym} 1140 770 0 0 {name=l148 lab=q_c[24]}
C {lab_pin.sym} 1140 790 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1140 810 0 0 {name=l150 lab=vss}
C {tdc_sel_lat.sym} 1600 750 0 0 {name=XL25}
C {lab_pin.sym} 1540 710 0 0 {name=l151 lab=tap[25]}
C {lab_pin.sym} 1540 730 0 0 {name=l152 lab=ck}
C {lab_pin.sym} 1540 750 0 0 {name=l153 lab=ckb}
C {lab_pin.sym} 1540 770 0 0 {name=l154 lab=q_c[25]}
C {lab_pin.sym} 1540 790 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1540 810 0 0 {name=l156 lab=vss}
C {tdc_sel_lat.sym} 2000 750 0 0 {name=XL26}
C {lab_pin.sym} 1940 710 0 0 {name=l157 lab=tap[26]}
C {lab_pin.sym} 1940 730 0 0 {name=l158 lab=ck}
C {lab_pin.sym} 1940 750 0 0 {name=l159 lab=ckb}
C {lab_pin.sym} 1940 770 0 0 {name=l160 lab=q_c[26]}
C {lab_pin.sym} 1940 790 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1940 810 0 0 {name=l162 lab=vss}
C {tdc_sel_lat.sym} 2400 750 0 0 {name=XL27}
C {lab_pin.sym} 2340 710 0 0 {name=l163 lab=tap[27]}
C {lab_pin.sym} 2340 730 0 0 {name=l164 lab=ck}
C {lab_pin.sym} 2340 750 0 0 {name=l165 lab=ckb}
C {lab_pin.sym} 2340 770 0 0 {name=l166 lab=q_c[27]}
C {lab_pin.sym} 2340 790 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2340 810 0 0 {name=l168 lab=vss}
C {tdc_sel_lat.sym} 0 1000 0 0 {name=XL28}
C {lab_pin.sym} -60 960 0 0 {name=l169 lab=tap[28]}
C {lab_pin.sym} -60 980 0 0 {name=l170 lab=ck}
C {lab_pin.sym} -60 1000 0 0 {name=l171 lab=ckb}
C {lab_pin.sym} -60 1020 0 0 {name=l172 lab=q_c[28]}
C {lab_pin.sym} -60 1040 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} -60 1060 0 0 {name=l174 lab=vss}
C {tdc_sel_lat.sym} 400 1000 0 0 {name=XL29}
C {lab_pin.sym} 340 960 0 0 {name=l175 lab=tap[29]}
C {lab_pin.sym} 340 980 0 0 {name=l176 lab=ck}
C {lab_pin.sym} 340 1000 0 0 {name=l177 lab=ckb}
C {lab_pin.sym} 340 1020 0 0 {name=l178 lab=q_c[29]}
C {lab_pin.sym} 340 1040 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 340 1060 0 0 {name=l180 lab=vss}
C {tdc_sel_lat.sym} 800 1000 0 0 {name=XL30}
C {lab_pin.sym} 740 960 0 0 {name=l181 lab=tap[30]}
C {lab_pin.sym} 740 980 0 0 {name=l182 lab=ck}
C {lab_pin.sym} 740 1000 0 0 {name=l183 lab=ckb}
C {lab_pin.sym} 740 1020 0 0 {name=l184 lab=q_c[30]}
C {lab_pin.sym} 740 1040 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 740 1060 0 0 {name=l186 lab=vss}
C {tdc_sel_lat.sym} 1200 1000 0 0 {name=XL31}
C {lab_pin.sym} 1140 960 0 0 {name=l187 lab=tap[31]}
C {lab_pin.sym} 1140 980 0 0 {name=l188 lab=ck}
C {lab_pin.sym} 1140 1000 0 0 {name=l189 lab=ckb}
C {lab_pin.sym} 1140 1020 0 0 {name=l190 lab=q_c[31]}
C {lab_pin.sym} 1140 1040 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1140 1060 0 0 {name=l192 lab=vss}
C {tdc_sel_lat.sym} 1600 1000 0 0 {name=XL32}
C {lab_pin.sym} 1540 960 0 0 {name=l193 lab=tap[32]}
C {lab_pin.sym} 1540 980 0 0 {name=l194 lab=ck}
C {lab_pin.sym} 1540 1000 0 0 {name=l195 lab=ckb}
C {lab_pin.sym} 1540 1020 0 0 {name=l196 lab=q_c[32]}
C {lab_pin.sym} 1540 1040 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1540 1060 0 0 {name=l198 lab=vss}
C {tdc_sel_lat.sym} 2000 1000 0 0 {name=XL33}
C {lab_pin.sym} 1940 960 0 0 {name=l199 lab=tap[33]}
C {lab_pin.sym} 1940 980 0 0 {name=l200 lab=ck}
C {lab_pin.sym} 1940 1000 0 0 {name=l201 lab=ckb}
C {lab_pin.sym} 1940 1020 0 0 {name=l202 lab=q_c[33]}
C {lab_pin.sym} 1940 1040 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1940 1060 0 0 {name=l204 lab=vss}
C {tdc_sel_lat.sym} 2400 1000 0 0 {name=XL34}
C {lab_pin.sym} 2340 960 0 0 {name=l205 lab=tap[34]}
C {lab_pin.sym} 2340 980 0 0 {name=l206 lab=ck}
C {lab_pin.sym} 2340 1000 0 0 {name=l207 lab=ckb}
C {lab_pin.sym} 2340 1020 0 0 {name=l208 lab=q_c[34]}
C {lab_pin.sym} 2340 1040 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2340 1060 0 0 {name=l210 lab=vss}
C {tdc_sel_lat.sym} 0 1250 0 0 {name=XL35}
C {lab_pin.sym} -60 1210 0 0 {name=l211 lab=tap[35]}
C {lab_pin.sym} -60 1230 0 0 {name=l212 lab=ck}
C {lab_pin.sym} -60 1250 0 0 {name=l213 lab=ckb}
C {lab_pin.sym} -60 1270 0 0 {name=l214 lab=q_c[35]}
C {lab_pin.sym} -60 1290 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} -60 1310 0 0 {name=l216 lab=vss}
T {counts above 34 have no residue tap: latches 35 to 39 only count} 50 1190 0 0 0.15 0.15 {}
C {tdc_sel_lat.sym} 400 1250 0 0 {name=XL36}
C {lab_pin.sym} 340 1210 0 0 {name=l217 lab=tap[36]}
C {lab_pin.sym} 340 1230 0 0 {name=l218 lab=ck}
C {lab_pin.sym} 340 1250 0 0 {name=l219 lab=ckb}
C {lab_pin.sym} 340 1270 0 0 {name=l220 lab=q_c[36]}
C {lab_pin.sym} 340 1290 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 340 1310 0 0 {name=l222 lab=vss}
C {tdc_sel_lat.sym} 800 1250 0 0 {name=XL37}
C {lab_pin.sym} 740 1210 0 0 {name=l223 lab=tap[37]}
C {lab_pin.sym} 740 1230 0 0 {name=l224 lab=ck}
C {lab_pin.sym} 740 1250 0 0 {name=l225 lab=ckb}
C {lab_pin.sym} 740 1270 0 0 {name=l226 lab=q_c[37]}
C {lab_pin.sym} 740 1290 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 740 1310 0 0 {name=l228 lab=vss}
C {tdc_sel_lat.sym} 1200 1250 0 0 {name=XL38}
C {lab_pin.sym} 1140 1210 0 0 {name=l229 lab=tap[38]}
C {lab_pin.sym} 1140 1230 0 0 {name=l230 lab=ck}
C {lab_pin.sym} 1140 1250 0 0 {name=l231 lab=ckb}
C {lab_pin.sym} 1140 1270 0 0 {name=l232 lab=q_c[38]}
C {lab_pin.sym} 1140 1290 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1140 1310 0 0 {name=l234 lab=vss}
C {tdc_sel_lat.sym} 1600 1250 0 0 {name=XL39}
C {lab_pin.sym} 1540 1210 0 0 {name=l235 lab=tap[39]}
C {lab_pin.sym} 1540 1230 0 0 {name=l236 lab=ck}
C {lab_pin.sym} 1540 1250 0 0 {name=l237 lab=ckb}
C {lab_pin.sym} 1540 1270 0 0 {name=l238 lab=q_c[39]}
C {lab_pin.sym} 1540 1290 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1540 1310 0 0 {name=l240 lab=vss}
T {decode and line mux} 0 1400 0 0 0.3 0.3 {}
C {tdc_sel_hot.sym} 0 1500 0 0 {name=XH0}
C {lab_pin.sym} -60 1460 0 0 {name=l241 lab=vss}
C {lab_pin.sym} -60 1480 0 0 {name=l242 lab=q_c[0]}
C {lab_pin.sym} -60 1500 0 0 {name=l243 lab=qb0}
C {lab_pin.sym} -60 1520 0 0 {name=l244 lab=hot0}
C {lab_pin.sym} -60 1540 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} -60 1560 0 0 {name=l246 lab=vss}
T {count 0: the latch before it reads 1, its complement tied low} 50 1440 0 0 0.15 0.15 {}
C {tdc_sel_sw.sym} 400 1500 0 0 {name=XS4}
C {lab_pin.sym} 340 1460 0 0 {name=l247 lab=tap[4]}
C {lab_pin.sym} 340 1480 0 0 {name=l248 lab=hot0}
C {lab_pin.sym} 340 1500 0 0 {name=l249 lab=mx}
C {lab_pin.sym} 340 1520 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 340 1540 0 0 {name=l251 lab=vss}
C {tdc_sel_hot.sym} 800 1500 0 0 {name=XH1}
C {lab_pin.sym} 740 1460 0 0 {name=l252 lab=qb0}
C {lab_pin.sym} 740 1480 0 0 {name=l253 lab=q_c[1]}
C {lab_pin.sym} 740 1500 0 0 {name=l254 lab=qb1}
C {lab_pin.sym} 740 1520 0 0 {name=l255 lab=hot1}
C {lab_pin.sym} 740 1540 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 740 1560 0 0 {name=l257 lab=vss}
C {tdc_sel_sw.sym} 1200 1500 0 0 {name=XS5}
C {lab_pin.sym} 1140 1460 0 0 {name=l258 lab=tap[5]}
C {lab_pin.sym} 1140 1480 0 0 {name=l259 lab=hot1}
C {lab_pin.sym} 1140 1500 0 0 {name=l260 lab=mx}
C {lab_pin.sym} 1140 1520 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1140 1540 0 0 {name=l262 lab=vss}
C {tdc_sel_hot.sym} 1600 1500 0 0 {name=XH2}
C {lab_pin.sym} 1540 1460 0 0 {name=l263 lab=qb1}
C {lab_pin.sym} 1540 1480 0 0 {name=l264 lab=q_c[2]}
C {lab_pin.sym} 1540 1500 0 0 {name=l265 lab=qb2}
C {lab_pin.sym} 1540 1520 0 0 {name=l266 lab=hot2}
C {lab_pin.sym} 1540 1540 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1540 1560 0 0 {name=l268 lab=vss}
C {tdc_sel_sw.sym} 2000 1500 0 0 {name=XS6}
C {lab_pin.sym} 1940 1460 0 0 {name=l269 lab=tap[6]}
C {lab_pin.sym} 1940 1480 0 0 {name=l270 lab=hot2}
C {lab_pin.sym} 1940 1500 0 0 {name=l271 lab=mx}
C {lab_pin.sym} 1940 1520 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1940 1540 0 0 {name=l273 lab=vss}
C {tdc_sel_hot.sym} 2400 1500 0 0 {name=XH3}
C {lab_pin.sym} 2340 1460 0 0 {name=l274 lab=qb2}
C {lab_pin.sym} 2340 1480 0 0 {name=l275 lab=q_c[3]}
C {lab_pin.sym} 2340 1500 0 0 {name=l276 lab=qb3}
C {lab_pin.sym} 2340 1520 0 0 {name=l277 lab=hot3}
C {lab_pin.sym} 2340 1540 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 2340 1560 0 0 {name=l279 lab=vss}
C {tdc_sel_sw.sym} 0 1750 0 0 {name=XS7}
C {lab_pin.sym} -60 1710 0 0 {name=l280 lab=tap[7]}
C {lab_pin.sym} -60 1730 0 0 {name=l281 lab=hot3}
C {lab_pin.sym} -60 1750 0 0 {name=l282 lab=mx}
C {lab_pin.sym} -60 1770 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} -60 1790 0 0 {name=l284 lab=vss}
C {tdc_sel_hot.sym} 400 1750 0 0 {name=XH4}
C {lab_pin.sym} 340 1710 0 0 {name=l285 lab=qb3}
C {lab_pin.sym} 340 1730 0 0 {name=l286 lab=q_c[4]}
C {lab_pin.sym} 340 1750 0 0 {name=l287 lab=qb4}
C {lab_pin.sym} 340 1770 0 0 {name=l288 lab=hot4}
C {lab_pin.sym} 340 1790 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 340 1810 0 0 {name=l290 lab=vss}
C {tdc_sel_sw.sym} 800 1750 0 0 {name=XS8}
C {lab_pin.sym} 740 1710 0 0 {name=l291 lab=tap[8]}
C {lab_pin.sym} 740 1730 0 0 {name=l292 lab=hot4}
C {lab_pin.sym} 740 1750 0 0 {name=l293 lab=mx}
C {lab_pin.sym} 740 1770 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 740 1790 0 0 {name=l295 lab=vss}
C {tdc_sel_hot.sym} 1200 1750 0 0 {name=XH5}
C {lab_pin.sym} 1140 1710 0 0 {name=l296 lab=qb4}
C {lab_pin.sym} 1140 1730 0 0 {name=l297 lab=q_c[5]}
C {lab_pin.sym} 1140 1750 0 0 {name=l298 lab=qb5}
C {lab_pin.sym} 1140 1770 0 0 {name=l299 lab=hot5}
C {lab_pin.sym} 1140 1790 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 1140 1810 0 0 {name=l301 lab=vss}
C {tdc_sel_sw.sym} 1600 1750 0 0 {name=XS9}
C {lab_pin.sym} 1540 1710 0 0 {name=l302 lab=tap[9]}
C {lab_pin.sym} 1540 1730 0 0 {name=l303 lab=hot5}
C {lab_pin.sym} 1540 1750 0 0 {name=l304 lab=mx}
C {lab_pin.sym} 1540 1770 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1540 1790 0 0 {name=l306 lab=vss}
C {tdc_sel_hot.sym} 2000 1750 0 0 {name=XH6}
C {lab_pin.sym} 1940 1710 0 0 {name=l307 lab=qb5}
C {lab_pin.sym} 1940 1730 0 0 {name=l308 lab=q_c[6]}
C {lab_pin.sym} 1940 1750 0 0 {name=l309 lab=qb6}
C {lab_pin.sym} 1940 1770 0 0 {name=l310 lab=hot6}
C {lab_pin.sym} 1940 1790 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1940 1810 0 0 {name=l312 lab=vss}
C {tdc_sel_sw.sym} 2400 1750 0 0 {name=XS10}
C {lab_pin.sym} 2340 1710 0 0 {name=l313 lab=tap[10]}
C {lab_pin.sym} 2340 1730 0 0 {name=l314 lab=hot6}
C {lab_pin.sym} 2340 1750 0 0 {name=l315 lab=mx}
C {lab_pin.sym} 2340 1770 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 2340 1790 0 0 {name=l317 lab=vss}
C {tdc_sel_hot.sym} 0 2000 0 0 {name=XH7}
C {lab_pin.sym} -60 1960 0 0 {name=l318 lab=qb6}
C {lab_pin.sym} -60 1980 0 0 {name=l319 lab=q_c[7]}
C {lab_pin.sym} -60 2000 0 0 {name=l320 lab=qb7}
C {lab_pin.sym} -60 2020 0 0 {name=l321 lab=hot7}
C {lab_pin.sym} -60 2040 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} -60 2060 0 0 {name=l323 lab=vss}
C {tdc_sel_sw.sym} 400 2000 0 0 {name=XS11}
C {lab_pin.sym} 340 1960 0 0 {name=l324 lab=tap[11]}
C {lab_pin.sym} 340 1980 0 0 {name=l325 lab=hot7}
C {lab_pin.sym} 340 2000 0 0 {name=l326 lab=mx}
C {lab_pin.sym} 340 2020 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 340 2040 0 0 {name=l328 lab=vss}
C {tdc_sel_hot.sym} 800 2000 0 0 {name=XH8}
C {lab_pin.sym} 740 1960 0 0 {name=l329 lab=qb7}
C {lab_pin.sym} 740 1980 0 0 {name=l330 lab=q_c[8]}
C {lab_pin.sym} 740 2000 0 0 {name=l331 lab=qb8}
C {lab_pin.sym} 740 2020 0 0 {name=l332 lab=hot8}
C {lab_pin.sym} 740 2040 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 740 2060 0 0 {name=l334 lab=vss}
C {tdc_sel_sw.sym} 1200 2000 0 0 {name=XS12}
C {lab_pin.sym} 1140 1960 0 0 {name=l335 lab=tap[12]}
C {lab_pin.sym} 1140 1980 0 0 {name=l336 lab=hot8}
C {lab_pin.sym} 1140 2000 0 0 {name=l337 lab=mx}
C {lab_pin.sym} 1140 2020 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 1140 2040 0 0 {name=l339 lab=vss}
C {tdc_sel_hot.sym} 1600 2000 0 0 {name=XH9}
C {lab_pin.sym} 1540 1960 0 0 {name=l340 lab=qb8}
C {lab_pin.sym} 1540 1980 0 0 {name=l341 lab=q_c[9]}
C {lab_pin.sym} 1540 2000 0 0 {name=l342 lab=qb9}
C {lab_pin.sym} 1540 2020 0 0 {name=l343 lab=hot9}
C {lab_pin.sym} 1540 2040 0 0 {name=l344 lab=vdd}
C {lab_pin.sym} 1540 2060 0 0 {name=l345 lab=vss}
C {tdc_sel_sw.sym} 2000 2000 0 0 {name=XS13}
C {lab_pin.sym} 1940 1960 0 0 {name=l346 lab=tap[13]}
C {lab_pin.sym} 1940 1980 0 0 {name=l347 lab=hot9}
C {lab_pin.sym} 1940 2000 0 0 {name=l348 lab=mx}
C {lab_pin.sym} 1940 2020 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 1940 2040 0 0 {name=l350 lab=vss}
C {tdc_sel_hot.sym} 2400 2000 0 0 {name=XH10}
C {lab_pin.sym} 2340 1960 0 0 {name=l351 lab=qb9}
C {lab_pin.sym} 2340 1980 0 0 {name=l352 lab=q_c[10]}
C {lab_pin.sym} 2340 2000 0 0 {name=l353 lab=qb10}
C {lab_pin.sym} 2340 2020 0 0 {name=l354 lab=hot10}
C {lab_pin.sym} 2340 2040 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 2340 2060 0 0 {name=l356 lab=vss}
C {tdc_sel_sw.sym} 0 2250 0 0 {name=XS14}
C {lab_pin.sym} -60 2210 0 0 {name=l357 lab=tap[14]}
C {lab_pin.sym} -60 2230 0 0 {name=l358 lab=hot10}
C {lab_pin.sym} -60 2250 0 0 {name=l359 lab=mx}
C {lab_pin.sym} -60 2270 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} -60 2290 0 0 {name=l361 lab=vss}
C {tdc_sel_hot.sym} 400 2250 0 0 {name=XH11}
C {lab_pin.sym} 340 2210 0 0 {name=l362 lab=qb10}
C {lab_pin.sym} 340 2230 0 0 {name=l363 lab=q_c[11]}
C {lab_pin.sym} 340 2250 0 0 {name=l364 lab=qb11}
C {lab_pin.sym} 340 2270 0 0 {name=l365 lab=hot11}
C {lab_pin.sym} 340 2290 0 0 {name=l366 lab=vdd}
C {lab_pin.sym} 340 2310 0 0 {name=l367 lab=vss}
C {tdc_sel_sw.sym} 800 2250 0 0 {name=XS15}
C {lab_pin.sym} 740 2210 0 0 {name=l368 lab=tap[15]}
C {lab_pin.sym} 740 2230 0 0 {name=l369 lab=hot11}
C {lab_pin.sym} 740 2250 0 0 {name=l370 lab=mx}
C {lab_pin.sym} 740 2270 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 740 2290 0 0 {name=l372 lab=vss}
C {tdc_sel_hot.sym} 1200 2250 0 0 {name=XH12}
C {lab_pin.sym} 1140 2210 0 0 {name=l373 lab=qb11}
C {lab_pin.sym} 1140 2230 0 0 {name=l374 lab=q_c[12]}
C {lab_pin.sym} 1140 2250 0 0 {name=l375 lab=qb12}
C {lab_pin.sym} 1140 2270 0 0 {name=l376 lab=hot12}
C {lab_pin.sym} 1140 2290 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1140 2310 0 0 {name=l378 lab=vss}
C {tdc_sel_sw.sym} 1600 2250 0 0 {name=XS16}
C {lab_pin.sym} 1540 2210 0 0 {name=l379 lab=tap[16]}
C {lab_pin.sym} 1540 2230 0 0 {name=l380 lab=hot12}
C {lab_pin.sym} 1540 2250 0 0 {name=l381 lab=mx}
C {lab_pin.sym} 1540 2270 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 1540 2290 0 0 {name=l383 lab=vss}
C {tdc_sel_hot.sym} 2000 2250 0 0 {name=XH13}
C {lab_pin.sym} 1940 2210 0 0 {name=l384 lab=qb12}
C {lab_pin.sym} 1940 2230 0 0 {name=l385 lab=q_c[13]}
C {lab_pin.sym} 1940 2250 0 0 {name=l386 lab=qb13}
C {lab_pin.sym} 1940 2270 0 0 {name=l387 lab=hot13}
C {lab_pin.sym} 1940 2290 0 0 {name=l388 lab=vdd}
C {lab_pin.sym} 1940 2310 0 0 {name=l389 lab=vss}
C {tdc_sel_sw.sym} 2400 2250 0 0 {name=XS17}
C {lab_pin.sym} 2340 2210 0 0 {name=l390 lab=tap[17]}
C {lab_pin.sym} 2340 2230 0 0 {name=l391 lab=hot13}
C {lab_pin.sym} 2340 2250 0 0 {name=l392 lab=mx}
C {lab_pin.sym} 2340 2270 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 2340 2290 0 0 {name=l394 lab=vss}
C {tdc_sel_hot.sym} 0 2500 0 0 {name=XH14}
C {lab_pin.sym} -60 2460 0 0 {name=l395 lab=qb13}
C {lab_pin.sym} -60 2480 0 0 {name=l396 lab=q_c[14]}
C {lab_pin.sym} -60 2500 0 0 {name=l397 lab=qb14}
C {lab_pin.sym} -60 2520 0 0 {name=l398 lab=hot14}
C {lab_pin.sym} -60 2540 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} -60 2560 0 0 {name=l400 lab=vss}
C {tdc_sel_sw.sym} 400 2500 0 0 {name=XS18}
C {lab_pin.sym} 340 2460 0 0 {name=l401 lab=tap[18]}
C {lab_pin.sym} 340 2480 0 0 {name=l402 lab=hot14}
C {lab_pin.sym} 340 2500 0 0 {name=l403 lab=mx}
C {lab_pin.sym} 340 2520 0 0 {name=l404 lab=vdd}
C {lab_pin.sym} 340 2540 0 0 {name=l405 lab=vss}
C {tdc_sel_hot.sym} 800 2500 0 0 {name=XH15}
C {lab_pin.sym} 740 2460 0 0 {name=l406 lab=qb14}
C {lab_pin.sym} 740 2480 0 0 {name=l407 lab=q_c[15]}
C {lab_pin.sym} 740 2500 0 0 {name=l408 lab=qb15}
C {lab_pin.sym} 740 2520 0 0 {name=l409 lab=hot15}
C {lab_pin.sym} 740 2540 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 740 2560 0 0 {name=l411 lab=vss}
C {tdc_sel_sw.sym} 1200 2500 0 0 {name=XS19}
C {lab_pin.sym} 1140 2460 0 0 {name=l412 lab=tap[19]}
C {lab_pin.sym} 1140 2480 0 0 {name=l413 lab=hot15}
C {lab_pin.sym} 1140 2500 0 0 {name=l414 lab=mx}
C {lab_pin.sym} 1140 2520 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 1140 2540 0 0 {name=l416 lab=vss}
C {tdc_sel_hot.sym} 1600 2500 0 0 {name=XH16}
C {lab_pin.sym} 1540 2460 0 0 {name=l417 lab=qb15}
C {lab_pin.sym} 1540 2480 0 0 {name=l418 lab=q_c[16]}
C {lab_pin.sym} 1540 2500 0 0 {name=l419 lab=qb16}
C {lab_pin.sym} 1540 2520 0 0 {name=l420 lab=hot16}
C {lab_pin.sym} 1540 2540 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 1540 2560 0 0 {name=l422 lab=vss}
C {tdc_sel_sw.sym} 2000 2500 0 0 {name=XS20}
C {lab_pin.sym} 1940 2460 0 0 {name=l423 lab=tap[20]}
C {lab_pin.sym} 1940 2480 0 0 {name=l424 lab=hot16}
C {lab_pin.sym} 1940 2500 0 0 {name=l425 lab=mx}
C {lab_pin.sym} 1940 2520 0 0 {name=l426 lab=vdd}
C {lab_pin.sym} 1940 2540 0 0 {name=l427 lab=vss}
C {tdc_sel_hot.sym} 2400 2500 0 0 {name=XH17}
C {lab_pin.sym} 2340 2460 0 0 {name=l428 lab=qb16}
C {lab_pin.sym} 2340 2480 0 0 {name=l429 lab=q_c[17]}
C {lab_pin.sym} 2340 2500 0 0 {name=l430 lab=qb17}
C {lab_pin.sym} 2340 2520 0 0 {name=l431 lab=hot17}
C {lab_pin.sym} 2340 2540 0 0 {name=l432 lab=vdd}
C {lab_pin.sym} 2340 2560 0 0 {name=l433 lab=vss}
C {tdc_sel_sw.sym} 0 2750 0 0 {name=XS21}
C {lab_pin.sym} -60 2710 0 0 {name=l434 lab=tap[21]}
C {lab_pin.sym} -60 2730 0 0 {name=l435 lab=hot17}
C {lab_pin.sym} -60 2750 0 0 {name=l436 lab=mx}
C {lab_pin.sym} -60 2770 0 0 {name=l437 lab=vdd}
C {lab_pin.sym} -60 2790 0 0 {name=l438 lab=vss}
C {tdc_sel_hot.sym} 400 2750 0 0 {name=XH18}
C {lab_pin.sym} 340 2710 0 0 {name=l439 lab=qb17}
C {lab_pin.sym} 340 2730 0 0 {name=l440 lab=q_c[18]}
C {lab_pin.sym} 340 2750 0 0 {name=l441 lab=qb18}
C {lab_pin.sym} 340 2770 0 0 {name=l442 lab=hot18}
C {lab_pin.sym} 340 2790 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 340 2810 0 0 {name=l444 lab=vss}
C {tdc_sel_sw.sym} 800 2750 0 0 {name=XS22}
C {lab_pin.sym} 740 2710 0 0 {name=l445 lab=tap[22]}
C {lab_pin.sym} 740 2730 0 0 {name=l446 lab=hot18}
C {lab_pin.sym} 740 2750 0 0 {name=l447 lab=mx}
C {lab_pin.sym} 740 2770 0 0 {name=l448 lab=vdd}
C {lab_pin.sym} 740 2790 0 0 {name=l449 lab=vss}
C {tdc_sel_hot.sym} 1200 2750 0 0 {name=XH19}
C {lab_pin.sym} 1140 2710 0 0 {name=l450 lab=qb18}
C {lab_pin.sym} 1140 2730 0 0 {name=l451 lab=q_c[19]}
C {lab_pin.sym} 1140 2750 0 0 {name=l452 lab=qb19}
C {lab_pin.sym} 1140 2770 0 0 {name=l453 lab=hot19}
C {lab_pin.sym} 1140 2790 0 0 {name=l454 lab=vdd}
C {lab_pin.sym} 1140 2810 0 0 {name=l455 lab=vss}
C {tdc_sel_sw.sym} 1600 2750 0 0 {name=XS23}
C {lab_pin.sym} 1540 2710 0 0 {name=l456 lab=tap[23]}
C {lab_pin.sym} 1540 2730 0 0 {name=l457 lab=hot19}
C {lab_pin.sym} 1540 2750 0 0 {name=l458 lab=mx}
C {lab_pin.sym} 1540 2770 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 1540 2790 0 0 {name=l460 lab=vss}
C {tdc_sel_hot.sym} 2000 2750 0 0 {name=XH20}
C {lab_pin.sym} 1940 2710 0 0 {name=l461 lab=qb19}
C {lab_pin.sym} 1940 2730 0 0 {name=l462 lab=q_c[20]}
C {lab_pin.sym} 1940 2750 0 0 {name=l463 lab=qb20}
C {lab_pin.sym} 1940 2770 0 0 {name=l464 lab=hot20}
C {lab_pin.sym} 1940 2790 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} 1940 2810 0 0 {name=l466 lab=vss}
C {tdc_sel_sw.sym} 2400 2750 0 0 {name=XS24}
C {lab_pin.sym} 2340 2710 0 0 {name=l467 lab=tap[24]}
C {lab_pin.sym} 2340 2730 0 0 {name=l468 lab=hot20}
C {lab_pin.sym} 2340 2750 0 0 {name=l469 lab=mx}
C {lab_pin.sym} 2340 2770 0 0 {name=l470 lab=vdd}
C {lab_pin.sym} 2340 2790 0 0 {name=l471 lab=vss}
C {tdc_sel_hot.sym} 0 3000 0 0 {name=XH21}
C {lab_pin.sym} -60 2960 0 0 {name=l472 lab=qb20}
C {lab_pin.sym} -60 2980 0 0 {name=l473 lab=q_c[21]}
C {lab_pin.sym} -60 3000 0 0 {name=l474 lab=qb21}
C {lab_pin.sym} -60 3020 0 0 {name=l475 lab=hot21}
C {lab_pin.sym} -60 3040 0 0 {name=l476 lab=vdd}
C {lab_pin.sym} -60 3060 0 0 {name=l477 lab=vss}
C {tdc_sel_sw.sym} 400 3000 0 0 {name=XS25}
C {lab_pin.sym} 340 2960 0 0 {name=l478 lab=tap[25]}
C {lab_pin.sym} 340 2980 0 0 {name=l479 lab=hot21}
C {lab_pin.sym} 340 3000 0 0 {name=l480 lab=mx}
C {lab_pin.sym} 340 3020 0 0 {name=l481 lab=vdd}
C {lab_pin.sym} 340 3040 0 0 {name=l482 lab=vss}
C {tdc_sel_hot.sym} 800 3000 0 0 {name=XH22}
C {lab_pin.sym} 740 2960 0 0 {name=l483 lab=qb21}
C {lab_pin.sym} 740 2980 0 0 {name=l484 lab=q_c[22]}
C {lab_pin.sym} 740 3000 0 0 {name=l485 lab=qb22}
C {lab_pin.sym} 740 3020 0 0 {name=l486 lab=hot22}
C {lab_pin.sym} 740 3040 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 740 3060 0 0 {name=l488 lab=vss}
C {tdc_sel_sw.sym} 1200 3000 0 0 {name=XS26}
C {lab_pin.sym} 1140 2960 0 0 {name=l489 lab=tap[26]}
C {lab_pin.sym} 1140 2980 0 0 {name=l490 lab=hot22}
C {lab_pin.sym} 1140 3000 0 0 {name=l491 lab=mx}
C {lab_pin.sym} 1140 3020 0 0 {name=l492 lab=vdd}
C {lab_pin.sym} 1140 3040 0 0 {name=l493 lab=vss}
C {tdc_sel_hot.sym} 1600 3000 0 0 {name=XH23}
C {lab_pin.sym} 1540 2960 0 0 {name=l494 lab=qb22}
C {lab_pin.sym} 1540 2980 0 0 {name=l495 lab=q_c[23]}
C {lab_pin.sym} 1540 3000 0 0 {name=l496 lab=qb23}
C {lab_pin.sym} 1540 3020 0 0 {name=l497 lab=hot23}
C {lab_pin.sym} 1540 3040 0 0 {name=l498 lab=vdd}
C {lab_pin.sym} 1540 3060 0 0 {name=l499 lab=vss}
C {tdc_sel_sw.sym} 2000 3000 0 0 {name=XS27}
C {lab_pin.sym} 1940 2960 0 0 {name=l500 lab=tap[27]}
C {lab_pin.sym} 1940 2980 0 0 {name=l501 lab=hot23}
C {lab_pin.sym} 1940 3000 0 0 {name=l502 lab=mx}
C {lab_pin.sym} 1940 3020 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 1940 3040 0 0 {name=l504 lab=vss}
C {tdc_sel_hot.sym} 2400 3000 0 0 {name=XH24}
C {lab_pin.sym} 2340 2960 0 0 {name=l505 lab=qb23}
C {lab_pin.sym} 2340 2980 0 0 {name=l506 lab=q_c[24]}
C {lab_pin.sym} 2340 3000 0 0 {name=l507 lab=qb24}
C {lab_pin.sym} 2340 3020 0 0 {name=l508 lab=hot24}
C {lab_pin.sym} 2340 3040 0 0 {name=l509 lab=vdd}
C {lab_pin.sym} 2340 3060 0 0 {name=l510 lab=vss}
C {tdc_sel_sw.sym} 0 3250 0 0 {name=XS28}
C {lab_pin.sym} -60 3210 0 0 {name=l511 lab=tap[28]}
C {lab_pin.sym} -60 3230 0 0 {name=l512 lab=hot24}
C {lab_pin.sym} -60 3250 0 0 {name=l513 lab=mx}
C {lab_pin.sym} -60 3270 0 0 {name=l514 lab=vdd}
C {lab_pin.sym} -60 3290 0 0 {name=l515 lab=vss}
C {tdc_sel_hot.sym} 400 3250 0 0 {name=XH25}
C {lab_pin.sym} 340 3210 0 0 {name=l516 lab=qb24}
C {lab_pin.sym} 340 3230 0 0 {name=l517 lab=q_c[25]}
C {lab_pin.sym} 340 3250 0 0 {name=l518 lab=qb25}
C {lab_pin.sym} 340 3270 0 0 {name=l519 lab=hot25}
C {lab_pin.sym} 340 3290 0 0 {name=l520 lab=vdd}
C {lab_pin.sym} 340 3310 0 0 {name=l521 lab=vss}
C {tdc_sel_sw.sym} 800 3250 0 0 {name=XS29}
C {lab_pin.sym} 740 3210 0 0 {name=l522 lab=tap[29]}
C {lab_pin.sym} 740 3230 0 0 {name=l523 lab=hot25}
C {lab_pin.sym} 740 3250 0 0 {name=l524 lab=mx}
C {lab_pin.sym} 740 3270 0 0 {name=l525 lab=vdd}
C {lab_pin.sym} 740 3290 0 0 {name=l526 lab=vss}
C {tdc_sel_hot.sym} 1200 3250 0 0 {name=XH26}
C {lab_pin.sym} 1140 3210 0 0 {name=l527 lab=qb25}
C {lab_pin.sym} 1140 3230 0 0 {name=l528 lab=q_c[26]}
C {lab_pin.sym} 1140 3250 0 0 {name=l529 lab=qb26}
C {lab_pin.sym} 1140 3270 0 0 {name=l530 lab=hot26}
C {lab_pin.sym} 1140 3290 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 1140 3310 0 0 {name=l532 lab=vss}
C {tdc_sel_sw.sym} 1600 3250 0 0 {name=XS30}
C {lab_pin.sym} 1540 3210 0 0 {name=l533 lab=tap[30]}
C {lab_pin.sym} 1540 3230 0 0 {name=l534 lab=hot26}
C {lab_pin.sym} 1540 3250 0 0 {name=l535 lab=mx}
C {lab_pin.sym} 1540 3270 0 0 {name=l536 lab=vdd}
C {lab_pin.sym} 1540 3290 0 0 {name=l537 lab=vss}
C {tdc_sel_hot.sym} 2000 3250 0 0 {name=XH27}
C {lab_pin.sym} 1940 3210 0 0 {name=l538 lab=qb26}
C {lab_pin.sym} 1940 3230 0 0 {name=l539 lab=q_c[27]}
C {lab_pin.sym} 1940 3250 0 0 {name=l540 lab=qb27}
C {lab_pin.sym} 1940 3270 0 0 {name=l541 lab=hot27}
C {lab_pin.sym} 1940 3290 0 0 {name=l542 lab=vdd}
C {lab_pin.sym} 1940 3310 0 0 {name=l543 lab=vss}
C {tdc_sel_sw.sym} 2400 3250 0 0 {name=XS31}
C {lab_pin.sym} 2340 3210 0 0 {name=l544 lab=tap[31]}
C {lab_pin.sym} 2340 3230 0 0 {name=l545 lab=hot27}
C {lab_pin.sym} 2340 3250 0 0 {name=l546 lab=mx}
C {lab_pin.sym} 2340 3270 0 0 {name=l547 lab=vdd}
C {lab_pin.sym} 2340 3290 0 0 {name=l548 lab=vss}
C {tdc_sel_hot.sym} 0 3500 0 0 {name=XH28}
C {lab_pin.sym} -60 3460 0 0 {name=l549 lab=qb27}
C {lab_pin.sym} -60 3480 0 0 {name=l550 lab=q_c[28]}
C {lab_pin.sym} -60 3500 0 0 {name=l551 lab=qb28}
C {lab_pin.sym} -60 3520 0 0 {name=l552 lab=hot28}
C {lab_pin.sym} -60 3540 0 0 {name=l553 lab=vdd}
C {lab_pin.sym} -60 3560 0 0 {name=l554 lab=vss}
C {tdc_sel_sw.sym} 400 3500 0 0 {name=XS32}
C {lab_pin.sym} 340 3460 0 0 {name=l555 lab=tap[32]}
C {lab_pin.sym} 340 3480 0 0 {name=l556 lab=hot28}
C {lab_pin.sym} 340 3500 0 0 {name=l557 lab=mx}
C {lab_pin.sym} 340 3520 0 0 {name=l558 lab=vdd}
C {lab_pin.sym} 340 3540 0 0 {name=l559 lab=vss}
C {tdc_sel_hot.sym} 800 3500 0 0 {name=XH29}
C {lab_pin.sym} 740 3460 0 0 {name=l560 lab=qb28}
C {lab_pin.sym} 740 3480 0 0 {name=l561 lab=q_c[29]}
C {lab_pin.sym} 740 3500 0 0 {name=l562 lab=qb29}
C {lab_pin.sym} 740 3520 0 0 {name=l563 lab=hot29}
C {lab_pin.sym} 740 3540 0 0 {name=l564 lab=vdd}
C {lab_pin.sym} 740 3560 0 0 {name=l565 lab=vss}
C {tdc_sel_sw.sym} 1200 3500 0 0 {name=XS33}
C {lab_pin.sym} 1140 3460 0 0 {name=l566 lab=tap[33]}
C {lab_pin.sym} 1140 3480 0 0 {name=l567 lab=hot29}
C {lab_pin.sym} 1140 3500 0 0 {name=l568 lab=mx}
C {lab_pin.sym} 1140 3520 0 0 {name=l569 lab=vdd}
C {lab_pin.sym} 1140 3540 0 0 {name=l570 lab=vss}
C {tdc_sel_hot.sym} 1600 3500 0 0 {name=XH30}
C {lab_pin.sym} 1540 3460 0 0 {name=l571 lab=qb29}
C {lab_pin.sym} 1540 3480 0 0 {name=l572 lab=q_c[30]}
C {lab_pin.sym} 1540 3500 0 0 {name=l573 lab=qb30}
C {lab_pin.sym} 1540 3520 0 0 {name=l574 lab=hot30}
C {lab_pin.sym} 1540 3540 0 0 {name=l575 lab=vdd}
C {lab_pin.sym} 1540 3560 0 0 {name=l576 lab=vss}
C {tdc_sel_sw.sym} 2000 3500 0 0 {name=XS34}
C {lab_pin.sym} 1940 3460 0 0 {name=l577 lab=tap[34]}
C {lab_pin.sym} 1940 3480 0 0 {name=l578 lab=hot30}
C {lab_pin.sym} 1940 3500 0 0 {name=l579 lab=mx}
C {lab_pin.sym} 1940 3520 0 0 {name=l580 lab=vdd}
C {lab_pin.sym} 1940 3540 0 0 {name=l581 lab=vss}
C {tdc_sel_hot.sym} 2400 3500 0 0 {name=XH31}
C {lab_pin.sym} 2340 3460 0 0 {name=l582 lab=qb30}
C {lab_pin.sym} 2340 3480 0 0 {name=l583 lab=q_c[31]}
C {lab_pin.sym} 2340 3500 0 0 {name=l584 lab=qb31}
C {lab_pin.sym} 2340 3520 0 0 {name=l585 lab=hot31}
C {lab_pin.sym} 2340 3540 0 0 {name=l586 lab=vdd}
C {lab_pin.sym} 2340 3560 0 0 {name=l587 lab=vss}
C {tdc_sel_sw.sym} 0 3750 0 0 {name=XS35}
C {lab_pin.sym} -60 3710 0 0 {name=l588 lab=tap[35]}
C {lab_pin.sym} -60 3730 0 0 {name=l589 lab=hot31}
C {lab_pin.sym} -60 3750 0 0 {name=l590 lab=mx}
C {lab_pin.sym} -60 3770 0 0 {name=l591 lab=vdd}
C {lab_pin.sym} -60 3790 0 0 {name=l592 lab=vss}
C {tdc_sel_hot.sym} 400 3750 0 0 {name=XH32}
C {lab_pin.sym} 340 3710 0 0 {name=l593 lab=qb31}
C {lab_pin.sym} 340 3730 0 0 {name=l594 lab=q_c[32]}
C {lab_pin.sym} 340 3750 0 0 {name=l595 lab=qb32}
C {lab_pin.sym} 340 3770 0 0 {name=l596 lab=hot32}
C {lab_pin.sym} 340 3790 0 0 {name=l597 lab=vdd}
C {lab_pin.sym} 340 3810 0 0 {name=l598 lab=vss}
C {tdc_sel_sw.sym} 800 3750 0 0 {name=XS36}
C {lab_pin.sym} 740 3710 0 0 {name=l599 lab=tap[36]}
C {lab_pin.sym} 740 3730 0 0 {name=l600 lab=hot32}
C {lab_pin.sym} 740 3750 0 0 {name=l601 lab=mx}
C {lab_pin.sym} 740 3770 0 0 {name=l602 lab=vdd}
C {lab_pin.sym} 740 3790 0 0 {name=l603 lab=vss}
C {tdc_sel_hot.sym} 1200 3750 0 0 {name=XH33}
C {lab_pin.sym} 1140 3710 0 0 {name=l604 lab=qb32}
C {lab_pin.sym} 1140 3730 0 0 {name=l605 lab=q_c[33]}
C {lab_pin.sym} 1140 3750 0 0 {name=l606 lab=qb33}
C {lab_pin.sym} 1140 3770 0 0 {name=l607 lab=hot33}
C {lab_pin.sym} 1140 3790 0 0 {name=l608 lab=vdd}
C {lab_pin.sym} 1140 3810 0 0 {name=l609 lab=vss}
C {tdc_sel_sw.sym} 1600 3750 0 0 {name=XS37}
C {lab_pin.sym} 1540 3710 0 0 {name=l610 lab=tap[37]}
C {lab_pin.sym} 1540 3730 0 0 {name=l611 lab=hot33}
C {lab_pin.sym} 1540 3750 0 0 {name=l612 lab=mx}
C {lab_pin.sym} 1540 3770 0 0 {name=l613 lab=vdd}
C {lab_pin.sym} 1540 3790 0 0 {name=l614 lab=vss}
C {tdc_sel_hot.sym} 2000 3750 0 0 {name=XH34}
C {lab_pin.sym} 1940 3710 0 0 {name=l615 lab=qb33}
C {lab_pin.sym} 1940 3730 0 0 {name=l616 lab=q_c[34]}
C {lab_pin.sym} 1940 3750 0 0 {name=l617 lab=qb34}
C {lab_pin.sym} 1940 3770 0 0 {name=l618 lab=hot34}
C {lab_pin.sym} 1940 3790 0 0 {name=l619 lab=vdd}
C {lab_pin.sym} 1940 3810 0 0 {name=l620 lab=vss}
C {tdc_sel_sw.sym} 2400 3750 0 0 {name=XS38}
C {lab_pin.sym} 2340 3710 0 0 {name=l621 lab=tap[38]}
C {lab_pin.sym} 2340 3730 0 0 {name=l622 lab=hot34}
C {lab_pin.sym} 2340 3750 0 0 {name=l623 lab=mx}
C {lab_pin.sym} 2340 3770 0 0 {name=l624 lab=vdd}
C {lab_pin.sym} 2340 3790 0 0 {name=l625 lab=vss}
C {nfet.sym} 0 4000 0 0 {name=Nzt0 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 3970 0 0 {name=l626 lab=vss}
C {lab_pin.sym} -20 4000 0 0 {name=l627 lab=tap[0]}
C {lab_pin.sym} 20 4030 0 0 {name=l628 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l629 lab=vss}
T {taps 0 to 3 and 39 are never selected: one stack gate each keeps their load} 60 4040 0 0 0.15 0.15 {}
C {nfet.sym} 400 4000 0 0 {name=Nzt1 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 3970 0 0 {name=l630 lab=vss}
C {lab_pin.sym} 380 4000 0 0 {name=l631 lab=tap[1]}
C {lab_pin.sym} 420 4030 0 0 {name=l632 lab=vss}
C {lab_pin.sym} 420 4000 0 0 {name=l633 lab=vss}
C {nfet.sym} 800 4000 0 0 {name=Nzt2 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 820 3970 0 0 {name=l634 lab=vss}
C {lab_pin.sym} 780 4000 0 0 {name=l635 lab=tap[2]}
C {lab_pin.sym} 820 4030 0 0 {name=l636 lab=vss}
C {lab_pin.sym} 820 4000 0 0 {name=l637 lab=vss}
C {nfet.sym} 1200 4000 0 0 {name=Nzt3 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 3970 0 0 {name=l638 lab=vss}
C {lab_pin.sym} 1180 4000 0 0 {name=l639 lab=tap[3]}
C {lab_pin.sym} 1220 4030 0 0 {name=l640 lab=vss}
C {lab_pin.sym} 1220 4000 0 0 {name=l641 lab=vss}
C {nfet.sym} 1600 4000 0 0 {name=Nzt39 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 3970 0 0 {name=l642 lab=vss}
C {lab_pin.sym} 1580 4000 0 0 {name=l643 lab=tap[39]}
C {lab_pin.sym} 1620 4030 0 0 {name=l644 lab=vss}
C {lab_pin.sym} 1620 4000 0 0 {name=l645 lab=vss}
C {wload.sym} 2000 4000 0 0 {name=C1 c=0.15f}
C {lab_pin.sym} 2000 4000 0 0 {name=l646 lab=mx}
T {dummy mux} 0 4150 0 0 0.3 0.3 {}
C {pfet.sym} 0 4250 0 0 {name=Npv1p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4220 0 0 {name=l647 lab=prevb}
C {lab_pin.sym} -20 4250 0 0 {name=l648 lab=tap_prev}
C {lab_pin.sym} 20 4280 0 0 {name=l649 lab=vdd}
C {lab_pin.sym} 20 4250 0 0 {name=l650 lab=vdd}
C {nfet.sym} 400 4250 0 0 {name=Npv1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 4220 0 0 {name=l651 lab=prevb}
C {lab_pin.sym} 380 4250 0 0 {name=l652 lab=tap_prev}
C {lab_pin.sym} 420 4280 0 0 {name=l653 lab=vss}
C {lab_pin.sym} 420 4250 0 0 {name=l654 lab=vss}
C {pfet.sym} 800 4250 0 0 {name=Npv2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 4220 0 0 {name=l655 lab=prev}
C {lab_pin.sym} 780 4250 0 0 {name=l656 lab=prevb}
C {lab_pin.sym} 820 4280 0 0 {name=l657 lab=vdd}
C {lab_pin.sym} 820 4250 0 0 {name=l658 lab=vdd}
C {nfet.sym} 1200 4250 0 0 {name=Npv2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 4220 0 0 {name=l659 lab=prev}
C {lab_pin.sym} 1180 4250 0 0 {name=l660 lab=prevb}
C {lab_pin.sym} 1220 4280 0 0 {name=l661 lab=vss}
C {lab_pin.sym} 1220 4250 0 0 {name=l662 lab=vss}
C {wload.sym} 1600 4250 0 0 {name=C2 c=0.15f}
C {lab_pin.sym} 1600 4250 0 0 {name=l663 lab=prevb}
C {wload.sym} 2000 4250 0 0 {name=C3 c=0.15f}
C {lab_pin.sym} 2000 4250 0 0 {name=l664 lab=prev}
C {tdc_sel_sw.sym} 2400 4250 0 0 {name=XD4}
C {lab_pin.sym} 2340 4210 0 0 {name=l665 lab=sdly[4]}
C {lab_pin.sym} 2340 4230 0 0 {name=l666 lab=prevb}
C {lab_pin.sym} 2340 4250 0 0 {name=l667 lab=mxd}
C {lab_pin.sym} 2340 4270 0 0 {name=l668 lab=vdd}
C {lab_pin.sym} 2340 4290 0 0 {name=l669 lab=vss}
T {res_b from sdly[4], or sdly[5] with tap_prev} 2450 4190 0 0 0.15 0.15 {}
C {tdc_sel_sw.sym} 0 4500 0 0 {name=XD5}
C {lab_pin.sym} -60 4460 0 0 {name=l670 lab=sdly[5]}
C {lab_pin.sym} -60 4480 0 0 {name=l671 lab=prev}
C {lab_pin.sym} -60 4500 0 0 {name=l672 lab=mxd}
C {lab_pin.sym} -60 4520 0 0 {name=l673 lab=vdd}
C {lab_pin.sym} -60 4540 0 0 {name=l674 lab=vss}
C {nfet.sym} 400 4500 0 0 {name=Ndo model=nmos_slvt l=20n nfin=99}
C {lab_pin.sym} 420 4470 0 0 {name=l675 lab=mxd}
C {lab_pin.sym} 380 4500 0 0 {name=l676 lab=vss}
C {lab_pin.sym} 420 4530 0 0 {name=l677 lab=vss}
C {lab_pin.sym} 420 4500 0 0 {name=l678 lab=vss}
T {99 fins: the drains of the 33 three-fin select devices that are off in the line's mux, so mxd carries the load of mx} 460 4540 0 0 0.15 0.15 {}
C {nfet.sym} 800 4500 0 0 {name=Nzd0 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 820 4470 0 0 {name=l679 lab=vss}
C {lab_pin.sym} 780 4500 0 0 {name=l680 lab=sdly[0]}
C {lab_pin.sym} 820 4530 0 0 {name=l681 lab=vss}
C {lab_pin.sym} 820 4500 0 0 {name=l682 lab=vss}
T {a stack gate on every replica tap, as on the line's taps} 860 4540 0 0 0.15 0.15 {}
C {nfet.sym} 1200 4500 0 0 {name=Nzd1 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 4470 0 0 {name=l683 lab=vss}
C {lab_pin.sym} 1180 4500 0 0 {name=l684 lab=sdly[1]}
C {lab_pin.sym} 1220 4530 0 0 {name=l685 lab=vss}
C {lab_pin.sym} 1220 4500 0 0 {name=l686 lab=vss}
C {nfet.sym} 1600 4500 0 0 {name=Nzd2 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 4470 0 0 {name=l687 lab=vss}
C {lab_pin.sym} 1580 4500 0 0 {name=l688 lab=sdly[2]}
C {lab_pin.sym} 1620 4530 0 0 {name=l689 lab=vss}
C {lab_pin.sym} 1620 4500 0 0 {name=l690 lab=vss}
C {nfet.sym} 2000 4500 0 0 {name=Nzd3 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2020 4470 0 0 {name=l691 lab=vss}
C {lab_pin.sym} 1980 4500 0 0 {name=l692 lab=sdly[3]}
C {lab_pin.sym} 2020 4530 0 0 {name=l693 lab=vss}
C {lab_pin.sym} 2020 4500 0 0 {name=l694 lab=vss}
C {nfet.sym} 2400 4500 0 0 {name=Nzd6 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2420 4470 0 0 {name=l695 lab=vss}
C {lab_pin.sym} 2380 4500 0 0 {name=l696 lab=sdly[6]}
C {lab_pin.sym} 2420 4530 0 0 {name=l697 lab=vss}
C {lab_pin.sym} 2420 4500 0 0 {name=l698 lab=vss}
C {wload.sym} 0 4750 0 0 {name=C4 c=0.15f}
C {lab_pin.sym} 0 4750 0 0 {name=l699 lab=mxd}
T {strobe and outputs} 0 4900 0 0 0.3 0.3 {}
C {pfet.sym} 0 5000 0 0 {name=Nsbp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4970 0 0 {name=l700 lab=stb}
C {lab_pin.sym} -20 5000 0 0 {name=l701 lab=stbn}
C {lab_pin.sym} 20 5030 0 0 {name=l702 lab=vdd}
C {lab_pin.sym} 20 5000 0 0 {name=l703 lab=vdd}
C {nfet.sym} 400 5000 0 0 {name=Nsbn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 4970 0 0 {name=l704 lab=stb}
C {lab_pin.sym} 380 5000 0 0 {name=l705 lab=stbn}
C {lab_pin.sym} 420 5030 0 0 {name=l706 lab=vss}
C {lab_pin.sym} 420 5000 0 0 {name=l707 lab=vss}
C {wload.sym} 800 5000 0 0 {name=C5 c=0.15f}
C {lab_pin.sym} 800 5000 0 0 {name=l708 lab=stb}
C {tdc_sel_out.sym} 1200 5000 0 0 {name=XOA}
C {lab_pin.sym} 1140 4960 0 0 {name=l709 lab=mx}
C {lab_pin.sym} 1140 4980 0 0 {name=l710 lab=stb}
C {lab_pin.sym} 1140 5000 0 0 {name=l711 lab=stbn}
C {lab_pin.sym} 1140 5020 0 0 {name=l712 lab=res_a}
C {lab_pin.sym} 1140 5040 0 0 {name=l713 lab=vdd}
C {lab_pin.sym} 1140 5060 0 0 {name=l714 lab=vss}
C {tdc_sel_out.sym} 1600 5000 0 0 {name=XOB}
C {lab_pin.sym} 1540 4960 0 0 {name=l715 lab=mxd}
C {lab_pin.sym} 1540 4980 0 0 {name=l716 lab=stb}
C {lab_pin.sym} 1540 5000 0 0 {name=l717 lab=stbn}
C {lab_pin.sym} 1540 5020 0 0 {name=l718 lab=res_b}
C {lab_pin.sym} 1540 5040 0 0 {name=l719 lab=vdd}
C {lab_pin.sym} 1540 5060 0 0 {name=l720 lab=vss}
T {identical to XOA} 1650 4940 0 0 0.15 0.15 {}
