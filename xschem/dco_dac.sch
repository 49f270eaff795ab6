v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_dac: the ring supply. A resistor-set reference (subthreshold PMOS diode, so vdd and temperature move it less) is low-passed onto the mirror gates vbp and mirrored into a fixed base current and, through an NMOS fold, into the bias of a 10-bit binary PMOS current DAC; all into vr. The reference, its filter and the fine bias stay biased while en is low, and en switches only the base leg's drain and the bit switches, so vbp and vbf are settled when en rises. en low: vr held at vss and the ring stops.} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=fine[9:0]}
C {ipin.sym} -600 -770 0 0 {name=p2 lab=en}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=vr}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=vss}
C {pfet.sym} 500 -600 0 0 {name=Nref model=pmos_rvt l=40n nfin=128}
C {lab_pin.sym} 520 -630 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 480 -600 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 520 -570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 -600 0 0 {name=l4 lab=vdd}
T {reference diode, 128 fins: ~0.4 uA a fin, subthreshold; Iref ~ (vdd - Vsg)/R, Vsg falls when hot} 530 -560 0 0 0.15 0.15 {}
C {resr.sym} 520 -480 0 0 {name=Rref r=5.7k}
C {lab_pin.sym} 520 -510 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 520 -450 0 0 {name=l6 lab=rr}
T {sets Iref ~60 uA (tt); 5.7k, not 6.5k, so that band 0 reaches 4.0 GHz at ss and -40 C, where Vsg is highest} 550 -440 0 0 0.15 0.15 {}
C {nfet.sym} 500 -350 0 0 {name=Nren model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 520 -380 0 0 {name=l7 lab=rr}
C {lab_pin.sym} 480 -350 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 520 -320 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 520 -350 0 0 {name=l10 lab=vss}
T {always on, so the reference runs while en is low; kept for the drop that Rref was set with} 530 -310 0 0 0.15 0.15 {}
C {resr.sym} 820 -480 0 0 {name=Rf r=100k}
C {lab_pin.sym} 820 -510 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 820 -450 0 0 {name=l12 lab=vbp}
T {filter, pole ~8 kHz with Cf. Its own noise at 1 MHz, 4kT/(Rf (2 pi f Cf)^2) times the mirror's gm^2, stays under Nbase's. The mirror gates leak ~0.3 nA into vbp, more while en is low (drains at vdd), so Rf is kept low: ~21 uV of slow drift after en rises, about 0.04% of frequency} 850 -440 0 0 0.15 0.15 {}
C {capc.sym} 820 -650 0 0 {name=Cf c=200p}
C {lab_pin.sym} 820 -680 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 820 -620 0 0 {name=l14 lab=vbp}
T {200 pF to vdd. As a PMOS gate array at vsg ~0.35 V (0.048 fF a fin, 54 x 27 nm a fin) it takes about 4.2M fins, 6,100 um^2 of gate and about 9,000 um^2 with its contacts, many times the rest of the DCO} 850 -690 0 0 0.15 0.15 {}
C {pfet.sym} 1100 -600 0 0 {name=Nbase model=pmos_rvt l=40n nfin=1920}
C {lab_pin.sym} 1120 -630 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1080 -600 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1120 -570 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1120 -600 0 0 {name=l18 lab=vdd}
T {base current, 1920/128 x Iref (~0.9 mA tt): sets the band grid at code 0; Vds >= 100 mV at ss} 1130 -560 0 0 0.15 0.15 {}
C {pfet.sym} 1100 -750 0 0 {name=Nswb model=pmos_rvt l=20n nfin=800}
C {lab_pin.sym} 1120 -780 0 0 {name=l231 lab=vr}
C {lab_pin.sym} 1080 -750 0 0 {name=l232 lab=enb}
C {lab_pin.sym} 1120 -720 0 0 {name=l233 lab=nb}
C {lab_pin.sym} 1120 -750 0 0 {name=l234 lab=vdd}
T {base switch, 800 fins (~8 kohm a fin): ~9 mV at 0.9 mA} 1130 -710 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -600 0 0 {name=Nleg model=pmos_rvt l=40n nfin=44}
C {lab_pin.sym} 1420 -630 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1380 -600 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 1420 -570 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1420 -600 0 0 {name=l22 lab=vdd}
T {fine bias leg, 44/128 x Iref: fine span tracks the base; biased while en is low, so vbf and the units' inner nodes are settled when en rises} 1430 -560 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -450 0 0 {name=Nmd model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1420 -480 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 1380 -450 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1420 -420 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1420 -450 0 0 {name=l26 lab=vss}
T {NMOS fold 1:1} 1430 -410 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -450 0 0 {name=Nms model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1720 -480 0 0 {name=l27 lab=vbf}
C {lab_pin.sym} 1680 -450 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1720 -420 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1720 -450 0 0 {name=l30 lab=vss}
C {pfet.sym} 1700 -600 0 0 {name=Nfd model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 1720 -630 0 0 {name=l31 lab=vbf}
C {lab_pin.sym} 1680 -600 0 0 {name=l32 lab=vbf}
C {lab_pin.sym} 1720 -570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1720 -600 0 0 {name=l34 lab=vdd}
T {fine diode, 200 fins: one DAC unit (1 fin) carries 1/200 of the leg current, ~0.09 uA} 1730 -560 0 0 0.15 0.15 {}
C {pfet.sym} 2300 -600 0 0 {name=Nenp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2320 -630 0 0 {name=l235 lab=enb}
C {lab_pin.sym} 2280 -600 0 0 {name=l236 lab=en}
C {lab_pin.sym} 2320 -570 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2320 -600 0 0 {name=l238 lab=vdd}
C {nfet.sym} 2300 -450 0 0 {name=Nenn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2320 -480 0 0 {name=l239 lab=enb}
C {lab_pin.sym} 2280 -450 0 0 {name=l240 lab=en}
C {lab_pin.sym} 2320 -420 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2320 -450 0 0 {name=l242 lab=vss}
T {switch driver: ~55 fF of switch gates} 2330 -410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 -450 0 0 {name=Nvrd model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 3320 -480 0 0 {name=l255 lab=vr}
C {lab_pin.sym} 3280 -450 0 0 {name=l256 lab=enb}
C {lab_pin.sym} 3320 -420 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 3320 -450 0 0 {name=l258 lab=vss}
T {en low: vr held at vss, so the ring stops at once and vr is never left to leakage} 3330 -410 0 0 0.15 0.15 {}
C {pfet.sym} 2600 -600 0 0 {name=Nkp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2620 -630 0 0 {name=l243 lab=enk}
C {lab_pin.sym} 2580 -600 0 0 {name=l244 lab=enb}
C {lab_pin.sym} 2620 -570 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 2620 -600 0 0 {name=l246 lab=vdd}
C {nfet.sym} 2600 -450 0 0 {name=Nkn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2620 -480 0 0 {name=l247 lab=enk}
C {lab_pin.sym} 2580 -450 0 0 {name=l248 lab=enb}
C {lab_pin.sym} 2620 -420 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 2620 -450 0 0 {name=l250 lab=vss}
C {capc.sym} 2900 -550 0 0 {name=Ck c=8f}
C {lab_pin.sym} 2900 -580 0 0 {name=l251 lab=enk}
C {lab_pin.sym} 2900 -520 0 0 {name=l252 lab=vbp}
T {When en rises, Nbase's drain falls from vdd to vr and its Cgd (~22 fF) pulls vbp down, a step that Rf would take ~0.2 ms to remove. Ck takes the same charge back from a buffered en, Cgd (vdd - vr)/vdd} 2930 -510 0 0 0.15 0.15 {}
C {pfet.sym} 0 -100 0 0 {name=Ninp0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 0 {name=l39 lab=fb0}
C {lab_pin.sym} -20 -100 0 0 {name=l40 lab=fine[0]}
C {lab_pin.sym} 20 -70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l42 lab=vdd}
T {bit gate, NAND of the bit and en: en low turns every switch off, and the biased unit holds its inner node at vdd, so no node is left to leakage} 30 -60 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=Ninn0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l43 lab=fb0}
C {lab_pin.sym} -20 0 0 0 {name=l44 lab=fine[0]}
C {lab_pin.sym} 20 30 0 0 {name=l45 lab=x0}
C {lab_pin.sym} 20 0 0 0 {name=l46 lab=vss}
C {pfet.sym} 150 150 0 0 {name=Nu0 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 170 120 0 0 {name=l47 lab=d0}
C {lab_pin.sym} 130 150 0 0 {name=l48 lab=vbf}
C {lab_pin.sym} 170 180 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 170 150 0 0 {name=l50 lab=vdd}
T {bit 0: 2^0 unit fins} 180 190 0 0 0.15 0.15 {}
C {pfet.sym} 150 300 0 0 {name=Nsw0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 170 270 0 0 {name=l51 lab=vr}
C {lab_pin.sym} 130 300 0 0 {name=l52 lab=fb0}
C {lab_pin.sym} 170 330 0 0 {name=l53 lab=d0}
C {lab_pin.sym} 170 300 0 0 {name=l54 lab=vdd}
T {drain-side switch, 1 fin(s): no drop on the source, so no change of the unit current} 180 340 0 0 0.15 0.15 {}
C {wload.sym} 50 100 0 0 {name=Cwfb0 c=0.15f}
C {lab_pin.sym} 50 100 0 0 {name=l55 lab=fb0}
C {pfet.sym} 0 450 0 0 {name=Ninq0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 420 0 0 {name=l300 lab=fb0}
C {lab_pin.sym} -20 450 0 0 {name=l301 lab=en}
C {lab_pin.sym} 20 480 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l303 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Ninm0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l304 lab=x0}
C {lab_pin.sym} -20 600 0 0 {name=l305 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l307 lab=vss}
C {wload.sym} 50 520 0 0 {name=Cwx0 c=0.15f}
C {lab_pin.sym} 50 520 0 0 {name=l308 lab=x0}
C {wload.sym} 250 220 0 0 {name=Cwd0 c=0.15f}
C {lab_pin.sym} 250 220 0 0 {name=l56 lab=d0}
C {pfet.sym} 300 -100 0 0 {name=Ninp1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 -130 0 0 {name=l57 lab=fb1}
C {lab_pin.sym} 280 -100 0 0 {name=l58 lab=fine[1]}
C {lab_pin.sym} 320 -70 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l60 lab=vdd}
C {nfet.sym} 300 0 0 0 {name=Ninn1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l61 lab=fb1}
C {lab_pin.sym} 280 0 0 0 {name=l62 lab=fine[1]}
C {lab_pin.sym} 320 30 0 0 {name=l63 lab=x1}
C {lab_pin.sym} 320 0 0 0 {name=l64 lab=vss}
C {pfet.sym} 450 150 0 0 {name=Nu1 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 470 120 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 430 150 0 0 {name=l66 lab=vbf}
C {lab_pin.sym} 470 180 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 470 150 0 0 {name=l68 lab=vdd}
C {pfet.sym} 450 300 0 0 {name=Nsw1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 470 270 0 0 {name=l69 lab=vr}
C {lab_pin.sym} 430 300 0 0 {name=l70 lab=fb1}
C {lab_pin.sym} 470 330 0 0 {name=l71 lab=d1}
C {lab_pin.sym} 470 300 0 0 {name=l72 lab=vdd}
C {wload.sym} 350 100 0 0 {name=Cwfb1 c=0.15f}
C {lab_pin.sym} 350 100 0 0 {name=l73 lab=fb1}
C {pfet.sym} 300 450 0 0 {name=Ninq1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 420 0 0 {name=l309 lab=fb1}
C {lab_pin.sym} 280 450 0 0 {name=l310 lab=en}
C {lab_pin.sym} 320 480 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 320 450 0 0 {name=l312 lab=vdd}
C {nfet.sym} 300 600 0 0 {name=Ninm1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l313 lab=x1}
C {lab_pin.sym} 280 600 0 0 {name=l314 lab=en}
C {lab_pin.sym} 320 630 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l316 lab=vss}
C {wload.sym} 350 520 0 0 {name=Cwx1 c=0.15f}
C {lab_pin.sym} 350 520 0 0 {name=l317 lab=x1}
C {wload.sym} 550 220 0 0 {name=Cwd1 c=0.15f}
C {lab_pin.sym} 550 220 0 0 {name=l74 lab=d1}
C {pfet.sym} 600 -100 0 0 {name=Ninp2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 -130 0 0 {name=l75 lab=fb2}
C {lab_pin.sym} 580 -100 0 0 {name=l76 lab=fine[2]}
C {lab_pin.sym} 620 -70 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l78 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=Ninn2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l79 lab=fb2}
C {lab_pin.sym} 580 0 0 0 {name=l80 lab=fine[2]}
C {lab_pin.sym} 620 30 0 0 {name=l81 lab=x2}
C {lab_pin.sym} 620 0 0 0 {name=l82 lab=vss}
C {pfet.sym} 750 150 0 0 {name=Nu2 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 770 120 0 0 {name=l83 lab=d2}
C {lab_pin.sym} 730 150 0 0 {name=l84 lab=vbf}
C {lab_pin.sym} 770 180 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 770 150 0 0 {name=l86 lab=vdd}
C {pfet.sym} 750 300 0 0 {name=Nsw2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 770 270 0 0 {name=l87 lab=vr}
C {lab_pin.sym} 730 300 0 0 {name=l88 lab=fb2}
C {lab_pin.sym} 770 330 0 0 {name=l89 lab=d2}
C {lab_pin.sym} 770 300 0 0 {name=l90 lab=vdd}
C {wload.sym} 650 100 0 0 {name=Cwfb2 c=0.15f}
C {lab_pin.sym} 650 100 0 0 {name=l91 lab=fb2}
C {pfet.sym} 600 450 0 0 {name=Ninq2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 420 0 0 {name=l318 lab=fb2}
C {lab_pin.sym} 580 450 0 0 {name=l319 lab=en}
C {lab_pin.sym} 620 480 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 620 450 0 0 {name=l321 lab=vdd}
C {nfet.sym} 600 600 0 0 {name=Ninm2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l322 lab=x2}
C {lab_pin.sym} 580 600 0 0 {name=l323 lab=en}
C {lab_pin.sym} 620 630 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l325 lab=vss}
C {wload.sym} 650 520 0 0 {name=Cwx2 c=0.15f}
C {lab_pin.sym} 650 520 0 0 {name=l326 lab=x2}
C {wload.sym} 850 220 0 0 {name=Cwd2 c=0.15f}
C {lab_pin.sym} 850 220 0 0 {name=l92 lab=d2}
C {pfet.sym} 900 -100 0 0 {name=Ninp3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -130 0 0 {name=l93 lab=fb3}
C {lab_pin.sym} 880 -100 0 0 {name=l94 lab=fine[3]}
C {lab_pin.sym} 920 -70 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l96 lab=vdd}
C {nfet.sym} 900 0 0 0 {name=Ninn3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l97 lab=fb3}
C {lab_pin.sym} 880 0 0 0 {name=l98 lab=fine[3]}
C {lab_pin.sym} 920 30 0 0 {name=l99 lab=x3}
C {lab_pin.sym} 920 0 0 0 {name=l100 lab=vss}
C {pfet.sym} 1050 150 0 0 {name=Nu3 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1070 120 0 0 {name=l101 lab=d3}
C {lab_pin.sym} 1030 150 0 0 {name=l102 lab=vbf}
C {lab_pin.sym} 1070 180 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1070 150 0 0 {name=l104 lab=vdd}
C {pfet.sym} 1050 300 0 0 {name=Nsw3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1070 270 0 0 {name=l105 lab=vr}
C {lab_pin.sym} 1030 300 0 0 {name=l106 lab=fb3}
C {lab_pin.sym} 1070 330 0 0 {name=l107 lab=d3}
C {lab_pin.sym} 1070 300 0 0 {name=l108 lab=vdd}
C {wload.sym} 950 100 0 0 {name=Cwfb3 c=0.15f}
C {lab_pin.sym} 950 100 0 0 {name=l109 lab=fb3}
C {pfet.sym} 900 450 0 0 {name=Ninq3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 420 0 0 {name=l327 lab=fb3}
C {lab_pin.sym} 880 450 0 0 {name=l328 lab=en}
C {lab_pin.sym} 920 480 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 920 450 0 0 {name=l330 lab=vdd}
C {nfet.sym} 900 600 0 0 {name=Ninm3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 570 0 0 {name=l331 lab=x3}
C {lab_pin.sym} 880 600 0 0 {name=l332 lab=en}
C {lab_pin.sym} 920 630 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l334 lab=vss}
C {wload.sym} 950 520 0 0 {name=Cwx3 c=0.15f}
C {lab_pin.sym} 950 520 0 0 {name=l335 lab=x3}
C {wload.sym} 1150 220 0 0 {name=Cwd3 c=0.15f}
C {lab_pin.sym} 1150 220 0 0 {name=l110 lab=d3}
C {pfet.sym} 1200 -100 0 0 {name=Ninp4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 -130 0 0 {name=l111 lab=fb4}
C {lab_pin.sym} 1180 -100 0 0 {name=l112 lab=fine[4]}
C {lab_pin.sym} 1220 -70 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l114 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=Ninn4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l115 lab=fb4}
C {lab_pin.sym} 1180 0 0 0 {name=l116 lab=fine[4]}
C {lab_pin.sym} 1220 30 0 0 {name=l117 lab=x4}
C {lab_pin.sym} 1220 0 0 0 {name=l118 lab=vss}
C {pfet.sym} 1350 150 0 0 {name=Nu4 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1370 120 0 0 {name=l119 lab=d4}
C {lab_pin.sym} 1330 150 0 0 {name=l120 lab=vbf}
C {lab_pin.sym} 1370 180 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1370 150 0 0 {name=l122 lab=vdd}
C {pfet.sym} 1350 300 0 0 {name=Nsw4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1370 270 0 0 {name=l123 lab=vr}
C {lab_pin.sym} 1330 300 0 0 {name=l124 lab=fb4}
C {lab_pin.sym} 1370 330 0 0 {name=l125 lab=d4}
C {lab_pin.sym} 1370 300 0 0 {name=l126 lab=vdd}
C {wload.sym} 1250 100 0 0 {name=Cwfb4 c=0.15f}
C {lab_pin.sym} 1250 100 0 0 {name=l127 lab=fb4}
C {pfet.sym} 1200 450 0 0 {name=Ninq4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 420 0 0 {name=l336 lab=fb4}
C {lab_pin.sym} 1180 450 0 0 {name=l337 lab=en}
C {lab_pin.sym} 1220 480 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 1220 450 0 0 {name=l339 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=Ninm4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 0 {name=l340 lab=x4}
C {lab_pin.sym} 1180 600 0 0 {name=l341 lab=en}
C {lab_pin.sym} 1220 630 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l343 lab=vss}
C {wload.sym} 1250 520 0 0 {name=Cwx4 c=0.15f}
C {lab_pin.sym} 1250 520 0 0 {name=l344 lab=x4}
C {wload.sym} 1450 220 0 0 {name=Cwd4 c=0.15f}
C {lab_pin.sym} 1450 220 0 0 {name=l128 lab=d4}
C {pfet.sym} 1500 -100 0 0 {name=Ninp5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 -130 0 0 {name=l129 lab=fb5}
C {lab_pin.sym} 1480 -100 0 0 {name=l130 lab=fine[5]}
C {lab_pin.sym} 1520 -70 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1500 0 0 0 {name=Ninn5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l133 lab=fb5}
C {lab_pin.sym} 1480 0 0 0 {name=l134 lab=fine[5]}
C {lab_pin.sym} 1520 30 0 0 {name=l135 lab=x5}
C {lab_pin.sym} 1520 0 0 0 {name=l136 lab=vss}
C {pfet.sym} 1650 150 0 0 {name=Nu5 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 1670 120 0 0 {name=l137 lab=d5}
C {lab_pin.sym} 1630 150 0 0 {name=l138 lab=vbf}
C {lab_pin.sym} 1670 180 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1670 150 0 0 {name=l140 lab=vdd}
C {pfet.sym} 1650 300 0 0 {name=Nsw5 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1670 270 0 0 {name=l141 lab=vr}
C {lab_pin.sym} 1630 300 0 0 {name=l142 lab=fb5}
C {lab_pin.sym} 1670 330 0 0 {name=l143 lab=d5}
C {lab_pin.sym} 1670 300 0 0 {name=l144 lab=vdd}
C {wload.sym} 1550 100 0 0 {name=Cwfb5 c=0.15f}
C {lab_pin.sym} 1550 100 0 0 {name=l145 lab=fb5}
C {pfet.sym} 1500 450 0 0 {name=Ninq5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 420 0 0 {name=l345 lab=fb5}
C {lab_pin.sym} 1480 450 0 0 {name=l346 lab=en}
C {lab_pin.sym} 1520 480 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1520 450 0 0 {name=l348 lab=vdd}
C {nfet.sym} 1500 600 0 0 {name=Ninm5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l349 lab=x5}
C {lab_pin.sym} 1480 600 0 0 {name=l350 lab=en}
C {lab_pin.sym} 1520 630 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l352 lab=vss}
C {wload.sym} 1550 520 0 0 {name=Cwx5 c=0.15f}
C {lab_pin.sym} 1550 520 0 0 {name=l353 lab=x5}
C {wload.sym} 1750 220 0 0 {name=Cwd5 c=0.15f}
C {lab_pin.sym} 1750 220 0 0 {name=l146 lab=d5}
C {pfet.sym} 1800 -100 0 0 {name=Ninp6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -130 0 0 {name=l147 lab=fb6}
C {lab_pin.sym} 1780 -100 0 0 {name=l148 lab=fine[6]}
C {lab_pin.sym} 1820 -70 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l150 lab=vdd}
C {nfet.sym} 1800 0 0 0 {name=Ninn6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l151 lab=fb6}
C {lab_pin.sym} 1780 0 0 0 {name=l152 lab=fine[6]}
C {lab_pin.sym} 1820 30 0 0 {name=l153 lab=x6}
C {lab_pin.sym} 1820 0 0 0 {name=l154 lab=vss}
C {pfet.sym} 1950 150 0 0 {name=Nu6 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 1970 120 0 0 {name=l155 lab=d6}
C {lab_pin.sym} 1930 150 0 0 {name=l156 lab=vbf}
C {lab_pin.sym} 1970 180 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1970 150 0 0 {name=l158 lab=vdd}
C {pfet.sym} 1950 300 0 0 {name=Nsw6 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1970 270 0 0 {name=l159 lab=vr}
C {lab_pin.sym} 1930 300 0 0 {name=l160 lab=fb6}
C {lab_pin.sym} 1970 330 0 0 {name=l161 lab=d6}
C {lab_pin.sym} 1970 300 0 0 {name=l162 lab=vdd}
C {wload.sym} 1850 100 0 0 {name=Cwfb6 c=0.15f}
C {lab_pin.sym} 1850 100 0 0 {name=l163 lab=fb6}
C {pfet.sym} 1800 450 0 0 {name=Ninq6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 420 0 0 {name=l354 lab=fb6}
C {lab_pin.sym} 1780 450 0 0 {name=l355 lab=en}
C {lab_pin.sym} 1820 480 0 0 {name=l356 lab=vdd}
C {lab_pin.sym} 1820 450 0 0 {name=l357 lab=vdd}
C {nfet.sym} 1800 600 0 0 {name=Ninm6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l358 lab=x6}
C {lab_pin.sym} 1780 600 0 0 {name=l359 lab=en}
C {lab_pin.sym} 1820 630 0 0 {name=l360 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l361 lab=vss}
C {wload.sym} 1850 520 0 0 {name=Cwx6 c=0.15f}
C {lab_pin.sym} 1850 520 0 0 {name=l362 lab=x6}
C {wload.sym} 2050 220 0 0 {name=Cwd6 c=0.15f}
C {lab_pin.sym} 2050 220 0 0 {name=l164 lab=d6}
C {pfet.sym} 2100 -100 0 0 {name=Ninp7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 -130 0 0 {name=l165 lab=fb7}
C {lab_pin.sym} 2080 -100 0 0 {name=l166 lab=fine[7]}
C {lab_pin.sym} 2120 -70 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2120 -100 0 0 {name=l168 lab=vdd}
C {nfet.sym} 2100 0 0 0 {name=Ninn7 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l169 lab=fb7}
C {lab_pin.sym} 2080 0 0 0 {name=l170 lab=fine[7]}
C {lab_pin.sym} 2120 30 0 0 {name=l171 lab=x7}
C {lab_pin.sym} 2120 0 0 0 {name=l172 lab=vss}
C {pfet.sym} 2250 150 0 0 {name=Nu7 model=pmos_rvt l=40n nfin=128}
C {lab_pin.sym} 2270 120 0 0 {name=l173 lab=d7}
C {lab_pin.sym} 2230 150 0 0 {name=l174 lab=vbf}
C {lab_pin.sym} 2270 180 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2270 150 0 0 {name=l176 lab=vdd}
C {pfet.sym} 2250 300 0 0 {name=Nsw7 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2270 270 0 0 {name=l177 lab=vr}
C {lab_pin.sym} 2230 300 0 0 {name=l178 lab=fb7}
C {lab_pin.sym} 2270 330 0 0 {name=l179 lab=d7}
C {lab_pin.sym} 2270 300 0 0 {name=l180 lab=vdd}
C {wload.sym} 2150 100 0 0 {name=Cwfb7 c=0.15f}
C {lab_pin.sym} 2150 100 0 0 {name=l181 lab=fb7}
C {pfet.sym} 2100 450 0 0 {name=Ninq7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 420 0 0 {name=l363 lab=fb7}
C {lab_pin.sym} 2080 450 0 0 {name=l364 lab=en}
C {lab_pin.sym} 2120 480 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 2120 450 0 0 {name=l366 lab=vdd}
C {nfet.sym} 2100 600 0 0 {name=Ninm7 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 570 0 0 {name=l367 lab=x7}
C {lab_pin.sym} 2080 600 0 0 {name=l368 lab=en}
C {lab_pin.sym} 2120 630 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l370 lab=vss}
C {wload.sym} 2150 520 0 0 {name=Cwx7 c=0.15f}
C {lab_pin.sym} 2150 520 0 0 {name=l371 lab=x7}
C {wload.sym} 2350 220 0 0 {name=Cwd7 c=0.15f}
C {lab_pin.sym} 2350 220 0 0 {name=l182 lab=d7}
C {pfet.sym} 2400 -100 0 0 {name=Ninp8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 -130 0 0 {name=l183 lab=fb8}
C {lab_pin.sym} 2380 -100 0 0 {name=l184 lab=fine[8]}
C {lab_pin.sym} 2420 -70 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2420 -100 0 0 {name=l186 lab=vdd}
C {nfet.sym} 2400 0 0 0 {name=Ninn8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l187 lab=fb8}
C {lab_pin.sym} 2380 0 0 0 {name=l188 lab=fine[8]}
C {lab_pin.sym} 2420 30 0 0 {name=l189 lab=x8}
C {lab_pin.sym} 2420 0 0 0 {name=l190 lab=vss}
C {pfet.sym} 2550 150 0 0 {name=Nu8 model=pmos_rvt l=40n nfin=256}
C {lab_pin.sym} 2570 120 0 0 {name=l191 lab=d8}
C {lab_pin.sym} 2530 150 0 0 {name=l192 lab=vbf}
C {lab_pin.sym} 2570 180 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2570 150 0 0 {name=l194 lab=vdd}
C {pfet.sym} 2550 300 0 0 {name=Nsw8 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2570 270 0 0 {name=l195 lab=vr}
C {lab_pin.sym} 2530 300 0 0 {name=l196 lab=fb8}
C {lab_pin.sym} 2570 330 0 0 {name=l197 lab=d8}
C {lab_pin.sym} 2570 300 0 0 {name=l198 lab=vdd}
C {wload.sym} 2450 100 0 0 {name=Cwfb8 c=0.15f}
C {lab_pin.sym} 2450 100 0 0 {name=l199 lab=fb8}
C {pfet.sym} 2400 450 0 0 {name=Ninq8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 420 0 0 {name=l372 lab=fb8}
C {lab_pin.sym} 2380 450 0 0 {name=l373 lab=en}
C {lab_pin.sym} 2420 480 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 2420 450 0 0 {name=l375 lab=vdd}
C {nfet.sym} 2400 600 0 0 {name=Ninm8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 570 0 0 {name=l376 lab=x8}
C {lab_pin.sym} 2380 600 0 0 {name=l377 lab=en}
C {lab_pin.sym} 2420 630 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l379 lab=vss}
C {wload.sym} 2450 520 0 0 {name=Cwx8 c=0.15f}
C {lab_pin.sym} 2450 520 0 0 {name=l380 lab=x8}
C {wload.sym} 2650 220 0 0 {name=Cwd8 c=0.15f}
C {lab_pin.sym} 2650 220 0 0 {name=l200 lab=d8}
C {pfet.sym} 2700 -100 0 0 {name=Ninp9 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 -130 0 0 {name=l201 lab=fb9}
C {lab_pin.sym} 2680 -100 0 0 {name=l202 lab=fine[9]}
C {lab_pin.sym} 2720 -70 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2720 -100 0 0 {name=l204 lab=vdd}
C {nfet.sym} 2700 0 0 0 {name=Ninn9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l205 lab=fb9}
C {lab_pin.sym} 2680 0 0 0 {name=l206 lab=fine[9]}
C {lab_pin.sym} 2720 30 0 0 {name=l207 lab=x9}
C {lab_pin.sym} 2720 0 0 0 {name=l208 lab=vss}
C {pfet.sym} 2850 150 0 0 {name=Nu9 model=pmos_rvt l=40n nfin=512}
C {lab_pin.sym} 2870 120 0 0 {name=l209 lab=d9}
C {lab_pin.sym} 2830 150 0 0 {name=l210 lab=vbf}
C {lab_pin.sym} 2870 180 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2870 150 0 0 {name=l212 lab=vdd}
T {bit 9: 2^9 unit fins} 2880 190 0 0 0.15 0.15 {}
C {pfet.sym} 2850 300 0 0 {name=Nsw9 model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 2870 270 0 0 {name=l213 lab=vr}
C {lab_pin.sym} 2830 300 0 0 {name=l214 lab=fb9}
C {lab_pin.sym} 2870 330 0 0 {name=l215 lab=d9}
C {lab_pin.sym} 2870 300 0 0 {name=l216 lab=vdd}
T {drain-side switch, 64 fin(s): no drop on the source, so no change of the unit current} 2880 340 0 0 0.15 0.15 {}
C {wload.sym} 2750 100 0 0 {name=Cwfb9 c=0.15f}
C {lab_pin.sym} 2750 100 0 0 {name=l217 lab=fb9}
C {pfet.sym} 2700 450 0 0 {name=Ninq9 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 420 0 0 {name=l381 lab=fb9}
C {lab_pin.sym} 2680 450 0 0 {name=l382 lab=en}
C {lab_pin.sym} 2720 480 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 2720 450 0 0 {name=l384 lab=vdd}
C {nfet.sym} 2700 600 0 0 {name=Ninm9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 570 0 0 {name=l385 lab=x9}
C {lab_pin.sym} 2680 600 0 0 {name=l386 lab=en}
C {lab_pin.sym} 2720 630 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l388 lab=vss}
C {wload.sym} 2750 520 0 0 {name=Cwx9 c=0.15f}
C {lab_pin.sym} 2750 520 0 0 {name=l389 lab=x9}
C {wload.sym} 2950 220 0 0 {name=Cwd9 c=0.15f}
C {lab_pin.sym} 2950 220 0 0 {name=l218 lab=d9}
C {wload.sym} 0 700 0 0 {name=Cwvbp c=0.15f}
C {lab_pin.sym} 0 700 0 0 {name=l219 lab=vbp}
C {wload.sym} 100 700 0 0 {name=Cwrr c=0.15f}
C {lab_pin.sym} 100 700 0 0 {name=l220 lab=rr}
C {wload.sym} 200 700 0 0 {name=Cwvbn c=0.15f}
C {lab_pin.sym} 200 700 0 0 {name=l221 lab=vbn}
C {wload.sym} 300 700 0 0 {name=Cwvbf c=0.15f}
C {lab_pin.sym} 300 700 0 0 {name=l222 lab=vbf}
C {wload.sym} 400 700 0 0 {name=Cwvr c=0.15f}
C {lab_pin.sym} 400 700 0 0 {name=l223 lab=vr}
C {wload.sym} 500 700 0 0 {name=Cwvref c=0.15f}
C {lab_pin.sym} 500 700 0 0 {name=l224 lab=vref}
C {wload.sym} 600 700 0 0 {name=Cwnb c=0.15f}
C {lab_pin.sym} 600 700 0 0 {name=l225 lab=nb}
C {wload.sym} 800 700 0 0 {name=Cwenb c=0.15f}
C {lab_pin.sym} 800 700 0 0 {name=l253 lab=enb}
C {wload.sym} 900 700 0 0 {name=Cwenk c=0.15f}
C {lab_pin.sym} 900 700 0 0 {name=l254 lab=enk}
