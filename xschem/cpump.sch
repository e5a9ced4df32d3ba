v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -230 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -290 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -350 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -380 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 -410 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -470 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 -500 0 0 {name=p10 lab=trim0}
C {iopin.sym} -400 -530 0 0 {name=p11 lab=ipump}
C {iopin.sym} -400 -560 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -400 -590 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -620 0 0 {name=p14 lab=vss}
T {Enable inverter} 0 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 180 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=l7 lab=en}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=vss}
T {NMOS reference. The resistor (about 25 kohm) lifts the cascode gate ipump above bn so the sources keep about 0.25 V across them. MIM caps hold both lines against the cascode gate switching} 0 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RN L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l9 lab=ipump}
C {lab_pin.sym} 0 350 0 0 {name=l10 lab=bn}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 320 0 0 {name=MNC0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 290 0 0 {name=l12 lab=bn}
C {lab_pin.sym} 180 350 0 0 {name=l13 lab=nref_c}
C {lab_pin.sym} 140 320 0 0 {name=l14 lab=ipump}
C {lab_pin.sym} 180 320 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=MN0 L=1 W=31 nf=62 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l16 lab=nref_c}
C {lab_pin.sym} 340 350 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 300 320 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 340 320 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=MNOFFA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l20 lab=ipump}
C {lab_pin.sym} 500 350 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 460 320 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 500 320 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MNOFFB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l24 lab=bn}
C {lab_pin.sym} 660 350 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 660 320 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=CN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l28 lab=ipump}
C {lab_pin.sym} 800 350 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 320 0 0 {name=CN2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 960 350 0 0 {name=l31 lab=vss}
T {Copy of the NMOS source sinks the PMOS reference current. No cascode here, to leave room for the resistor (about 20 kohm)} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MN1 L=1 W=31 nf=62 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l32 lab=ap}
C {lab_pin.sym} 20 610 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -20 580 0 0 {name=l34 lab=bn}
C {lab_pin.sym} 20 580 0 0 {name=l35 lab=vss}
T {PMOS reference, the mirror image of the NMOS one. Switching the UP cascode gates feeds about 2 uA into ap at one compare a reference cycle, which lifts it by about 70 mV within some 15 compares, and the resistors leave room for that} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 840 0 0 {name=RP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 810 0 0 {name=l36 lab=bp}
C {lab_pin.sym} 0 870 0 0 {name=l37 lab=ap}
C {lab_pin.sym} -20 840 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 840 0 0 {name=MPC0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 810 0 0 {name=l39 lab=pref_c}
C {lab_pin.sym} 180 870 0 0 {name=l40 lab=bp}
C {lab_pin.sym} 140 840 0 0 {name=l41 lab=ap}
C {lab_pin.sym} 180 840 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 840 0 0 {name=MP0 L=1 W=40 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 340 870 0 0 {name=l44 lab=pref_c}
C {lab_pin.sym} 300 840 0 0 {name=l45 lab=bp}
C {lab_pin.sym} 340 840 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 840 0 0 {name=MPOFFA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 810 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 500 870 0 0 {name=l48 lab=ap}
C {lab_pin.sym} 460 840 0 0 {name=l49 lab=en}
C {lab_pin.sym} 500 840 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 840 0 0 {name=MPOFFB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 660 870 0 0 {name=l52 lab=bp}
C {lab_pin.sym} 620 840 0 0 {name=l53 lab=en}
C {lab_pin.sym} 660 840 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 840 0 0 {name=CP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l55 lab=ap}
C {lab_pin.sym} 800 870 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 840 0 0 {name=CP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 960 870 0 0 {name=l58 lab=vdd}
T {UP source L = 1 for matching. Its current is steered by the gates of two equal cascodes, so tp never floats and no switch charge reaches vctrl. upb alone times the pulse (dump off as it falls, main off as it rises)} 0 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPU L=1 W=40 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l60 lab=tp}
C {lab_pin.sym} -20 1100 0 0 {name=l61 lab=bp}
C {lab_pin.sym} 20 1100 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 1100 0 0 {name=MPCM L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1070 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 180 1130 0 0 {name=l64 lab=vctrl}
C {lab_pin.sym} 140 1100 0 0 {name=l65 lab=gup_main}
C {lab_pin.sym} 180 1100 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=MPCD L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l67 lab=tp}
C {lab_pin.sym} 340 1130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 300 1100 0 0 {name=l69 lab=gup_dump}
C {lab_pin.sym} 340 1100 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=MPGM L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 500 1130 0 0 {name=l72 lab=gup_main}
C {lab_pin.sym} 460 1100 0 0 {name=l73 lab=up}
C {lab_pin.sym} 500 1100 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=MNGMX L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 660 1130 0 0 {name=l76 lab=gup_main}
C {lab_pin.sym} 620 1100 0 0 {name=l77 lab=upb}
C {lab_pin.sym} 660 1100 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MNGM L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l79 lab=gup_main}
C {lab_pin.sym} 820 1130 0 0 {name=l80 lab=ap}
C {lab_pin.sym} 780 1100 0 0 {name=l81 lab=up}
C {lab_pin.sym} 820 1100 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=MPGD L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 980 1130 0 0 {name=l84 lab=gup_dump}
C {lab_pin.sym} 940 1100 0 0 {name=l85 lab=upb}
C {lab_pin.sym} 980 1100 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1100 0 0 {name=MNGD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 0 {name=l87 lab=gup_dump}
C {lab_pin.sym} 1140 1130 0 0 {name=l88 lab=ap}
C {lab_pin.sym} 1100 1100 0 0 {name=l89 lab=upb}
C {lab_pin.sym} 1140 1100 0 0 {name=l90 lab=vss}
T {DN source of 0.75 nominal plus five binary trim units of 1/62, all with 0.5 um fingers so the ratios hold at every corner. The half unit is two fingers in series} 0 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNB L=1 W=23 nf=46 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l91 lab=tn}
C {lab_pin.sym} 20 1390 0 0 {name=l92 lab=vss}
C {lab_pin.sym} -20 1360 0 0 {name=l93 lab=bn}
C {lab_pin.sym} 20 1360 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 1360 0 0 {name=MNH1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1330 0 0 {name=l95 lab=tn}
C {lab_pin.sym} 180 1390 0 0 {name=l96 lab=nbh}
C {lab_pin.sym} 140 1360 0 0 {name=l97 lab=bn}
C {lab_pin.sym} 180 1360 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1360 0 0 {name=MNH2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1330 0 0 {name=l99 lab=nbh}
C {lab_pin.sym} 340 1390 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 300 1360 0 0 {name=l101 lab=bn}
C {lab_pin.sym} 340 1360 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1360 0 0 {name=MNT0 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l103 lab=tk0}
C {lab_pin.sym} 500 1390 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 460 1360 0 0 {name=l105 lab=bn}
C {lab_pin.sym} 500 1360 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1360 0 0 {name=MNTS0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1330 0 0 {name=l107 lab=tn}
C {lab_pin.sym} 660 1390 0 0 {name=l108 lab=tk0}
C {lab_pin.sym} 620 1360 0 0 {name=l109 lab=trim0}
C {lab_pin.sym} 660 1360 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1360 0 0 {name=MNT1 L=1 W=1.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l111 lab=tk1}
C {lab_pin.sym} 820 1390 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 780 1360 0 0 {name=l113 lab=bn}
C {lab_pin.sym} 820 1360 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1360 0 0 {name=MNTS1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l115 lab=tn}
C {lab_pin.sym} 980 1390 0 0 {name=l116 lab=tk1}
C {lab_pin.sym} 940 1360 0 0 {name=l117 lab=trim1}
C {lab_pin.sym} 980 1360 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1360 0 0 {name=MNT2 L=1 W=2.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1330 0 0 {name=l119 lab=tk2}
C {lab_pin.sym} 1140 1390 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1100 1360 0 0 {name=l121 lab=bn}
C {lab_pin.sym} 1140 1360 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1360 0 0 {name=MNTS2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l123 lab=tn}
C {lab_pin.sym} 1300 1390 0 0 {name=l124 lab=tk2}
C {lab_pin.sym} 1260 1360 0 0 {name=l125 lab=trim2}
C {lab_pin.sym} 1300 1360 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1360 0 0 {name=MNT3 L=1 W=4.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l127 lab=tk3}
C {lab_pin.sym} 1460 1390 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1420 1360 0 0 {name=l129 lab=bn}
C {lab_pin.sym} 1460 1360 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1360 0 0 {name=MNTS3 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l131 lab=tn}
C {lab_pin.sym} 1620 1390 0 0 {name=l132 lab=tk3}
C {lab_pin.sym} 1580 1360 0 0 {name=l133 lab=trim3}
C {lab_pin.sym} 1620 1360 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1360 0 0 {name=MNT4 L=1 W=8.0 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1330 0 0 {name=l135 lab=tk4}
C {lab_pin.sym} 1780 1390 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1740 1360 0 0 {name=l137 lab=bn}
C {lab_pin.sym} 1780 1360 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNTS4 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l139 lab=tn}
C {lab_pin.sym} 20 1590 0 0 {name=l140 lab=tk4}
C {lab_pin.sym} -20 1560 0 0 {name=l141 lab=trim4}
C {lab_pin.sym} 20 1560 0 0 {name=l142 lab=vss}
T {DN cascode gates switch between ipump and vss. Wide low-Vt pass gates settle the gate within the shortest pulse at ss. dnb alone times the pulse. The main-off NMOS (3 um) is stronger than the dump-off PMOS (1.5 um) on purpose, to end DN about 20 ps early and centre the untrimmed offset over the control window} 0 1780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MNCM L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l143 lab=vctrl}
C {lab_pin.sym} 20 1850 0 0 {name=l144 lab=tn}
C {lab_pin.sym} -20 1820 0 0 {name=l145 lab=gdn_main}
C {lab_pin.sym} 20 1820 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 1820 0 0 {name=MNCD L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1790 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 180 1850 0 0 {name=l148 lab=tn}
C {lab_pin.sym} 140 1820 0 0 {name=l149 lab=gdn_dump}
C {lab_pin.sym} 180 1820 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1820 0 0 {name=MNGMH L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l151 lab=ipump}
C {lab_pin.sym} 340 1850 0 0 {name=l152 lab=gdn_main}
C {lab_pin.sym} 300 1820 0 0 {name=l153 lab=dn}
C {lab_pin.sym} 340 1820 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1820 0 0 {name=MPGMH L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1790 0 0 {name=l155 lab=ipump}
C {lab_pin.sym} 500 1850 0 0 {name=l156 lab=gdn_main}
C {lab_pin.sym} 460 1820 0 0 {name=l157 lab=dnb}
C {lab_pin.sym} 500 1820 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1820 0 0 {name=MNGML L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l159 lab=gdn_main}
C {lab_pin.sym} 660 1850 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 620 1820 0 0 {name=l161 lab=dnb}
C {lab_pin.sym} 660 1820 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1820 0 0 {name=MNGDH L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1790 0 0 {name=l163 lab=ipump}
C {lab_pin.sym} 820 1850 0 0 {name=l164 lab=gdn_dump}
C {lab_pin.sym} 780 1820 0 0 {name=l165 lab=dnb}
C {lab_pin.sym} 820 1820 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1820 0 0 {name=MPGDH L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1790 0 0 {name=l167 lab=ipump}
C {lab_pin.sym} 980 1850 0 0 {name=l168 lab=gdn_dump}
C {lab_pin.sym} 940 1820 0 0 {name=l169 lab=dn}
C {lab_pin.sym} 980 1820 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1820 0 0 {name=MNGDL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1790 0 0 {name=l171 lab=gdn_dump}
C {lab_pin.sym} 1140 1850 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1100 1820 0 0 {name=l173 lab=dn}
C {lab_pin.sym} 1140 1820 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1820 0 0 {name=MPGDX L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l175 lab=gdn_dump}
C {lab_pin.sym} 1300 1850 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1260 1820 0 0 {name=l177 lab=dnb}
C {lab_pin.sym} 1300 1820 0 0 {name=l178 lab=vdd}
T {wire estimate} 0 2040 0 0 0.25 0.25 {}
C {capa.sym} 0 2080 0 0 {name=CW_enb value=2f m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 0 2110 0 0 {name=l180 lab=vss}
C {capa.sym} 160 2080 0 0 {name=CW_bn value=5f m=1}
C {lab_pin.sym} 160 2050 0 0 {name=l181 lab=bn}
C {lab_pin.sym} 160 2110 0 0 {name=l182 lab=vss}
C {capa.sym} 320 2080 0 0 {name=CW_ipump value=5f m=1}
C {lab_pin.sym} 320 2050 0 0 {name=l183 lab=ipump}
C {lab_pin.sym} 320 2110 0 0 {name=l184 lab=vss}
C {capa.sym} 480 2080 0 0 {name=CW_ap value=5f m=1}
C {lab_pin.sym} 480 2050 0 0 {name=l185 lab=ap}
C {lab_pin.sym} 480 2110 0 0 {name=l186 lab=vss}
C {capa.sym} 640 2080 0 0 {name=CW_bp value=5f m=1}
C {lab_pin.sym} 640 2050 0 0 {name=l187 lab=bp}
C {lab_pin.sym} 640 2110 0 0 {name=l188 lab=vss}
C {capa.sym} 800 2080 0 0 {name=CW_nref_c value=1f m=1}
C {lab_pin.sym} 800 2050 0 0 {name=l189 lab=nref_c}
C {lab_pin.sym} 800 2110 0 0 {name=l190 lab=vss}
C {capa.sym} 960 2080 0 0 {name=CW_pref_c value=1f m=1}
C {lab_pin.sym} 960 2050 0 0 {name=l191 lab=pref_c}
C {lab_pin.sym} 960 2110 0 0 {name=l192 lab=vss}
C {capa.sym} 1120 2080 0 0 {name=CW_tp value=2f m=1}
C {lab_pin.sym} 1120 2050 0 0 {name=l193 lab=tp}
C {lab_pin.sym} 1120 2110 0 0 {name=l194 lab=vss}
C {capa.sym} 1280 2080 0 0 {name=CW_gup_main value=1f m=1}
C {lab_pin.sym} 1280 2050 0 0 {name=l195 lab=gup_main}
C {lab_pin.sym} 1280 2110 0 0 {name=l196 lab=vss}
C {capa.sym} 1440 2080 0 0 {name=CW_gup_dump value=1f m=1}
C {lab_pin.sym} 1440 2050 0 0 {name=l197 lab=gup_dump}
C {lab_pin.sym} 1440 2110 0 0 {name=l198 lab=vss}
C {capa.sym} 1600 2080 0 0 {name=CW_tn value=3f m=1}
C {lab_pin.sym} 1600 2050 0 0 {name=l199 lab=tn}
C {lab_pin.sym} 1600 2110 0 0 {name=l200 lab=vss}
C {capa.sym} 1760 2080 0 0 {name=CW_gdn_main value=1f m=1}
C {lab_pin.sym} 1760 2050 0 0 {name=l201 lab=gdn_main}
C {lab_pin.sym} 1760 2110 0 0 {name=l202 lab=vss}
C {capa.sym} 0 2280 0 0 {name=CW_gdn_dump value=1f m=1}
C {lab_pin.sym} 0 2250 0 0 {name=l203 lab=gdn_dump}
C {lab_pin.sym} 0 2310 0 0 {name=l204 lab=vss}
C {capa.sym} 160 2280 0 0 {name=CW_vctrl value=5f m=1}
C {lab_pin.sym} 160 2250 0 0 {name=l205 lab=vctrl}
C {lab_pin.sym} 160 2310 0 0 {name=l206 lab=vss}
C {capa.sym} 320 2280 0 0 {name=CW_tk0 value=0.5f m=1}
C {lab_pin.sym} 320 2250 0 0 {name=l207 lab=tk0}
C {lab_pin.sym} 320 2310 0 0 {name=l208 lab=vss}
C {capa.sym} 480 2280 0 0 {name=CW_tk1 value=0.5f m=1}
C {lab_pin.sym} 480 2250 0 0 {name=l209 lab=tk1}
C {lab_pin.sym} 480 2310 0 0 {name=l210 lab=vss}
C {capa.sym} 640 2280 0 0 {name=CW_tk2 value=0.5f m=1}
C {lab_pin.sym} 640 2250 0 0 {name=l211 lab=tk2}
C {lab_pin.sym} 640 2310 0 0 {name=l212 lab=vss}
C {capa.sym} 800 2280 0 0 {name=CW_tk3 value=0.5f m=1}
C {lab_pin.sym} 800 2250 0 0 {name=l213 lab=tk3}
C {lab_pin.sym} 800 2310 0 0 {name=l214 lab=vss}
C {capa.sym} 960 2280 0 0 {name=CW_tk4 value=0.5f m=1}
C {lab_pin.sym} 960 2250 0 0 {name=l215 lab=tk4}
C {lab_pin.sym} 960 2310 0 0 {name=l216 lab=vss}
C {capa.sym} 1120 2280 0 0 {name=CW_nbh value=0.5f m=1}
C {lab_pin.sym} 1120 2250 0 0 {name=l217 lab=nbh}
C {lab_pin.sym} 1120 2310 0 0 {name=l218 lab=vss}
