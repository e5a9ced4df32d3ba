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
T {Enable inverter, sized for the six switch gates on enb (MPED, MNEO, MPEP, MNAP, MPEN2, MNIN). en moves half a cycle from any compare, so its edge is not timed} 0 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MPEN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=MNEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 180 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=l7 lab=en}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=vss}
T {NMOS reference, biased whether en is high or low. The resistor (about 25 kohm) lifts the cascode gate ipump above bn so the sources keep about 0.25 V across them} 0 280 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 320 0 0 {name=CN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l20 lab=ipump}
C {lab_pin.sym} 480 350 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 320 0 0 {name=CN2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 640 350 0 0 {name=l23 lab=vss}
T {The DN cascode gates are charged from ipump and discharged into noff, which returns the charge to nref_c below the source device. RNO and CNO copy RN and CN1, so the charge leaves and returns to the branch with the same time constant and bn does not move} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 580 0 0 {name=RNO L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 550 0 0 {name=l24 lab=nref_c}
C {lab_pin.sym} 0 610 0 0 {name=l25 lab=noff}
C {lab_pin.sym} -20 580 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 580 0 0 {name=CNO model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 550 0 0 {name=l27 lab=noff}
C {lab_pin.sym} 160 610 0 0 {name=l28 lab=vss}
T {Copy of the NMOS source sinks the PMOS reference current. No cascode here, to leave room for the resistor (about 20 kohm)} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN1 L=1 W=30.5 nf=61 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 20 870 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -20 840 0 0 {name=l31 lab=bn}
C {lab_pin.sym} 20 840 0 0 {name=l32 lab=vss}
T {PMOS reference, the mirror image of the NMOS one. The UP cascode gates are discharged into ap and recharged from poff, a copy of the ap filter hung on pref_c, so MP0 keeps the full reference current at any compare rate} 0 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=RP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 0 1130 0 0 {name=l34 lab=ap}
C {lab_pin.sym} -20 1100 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 1100 0 0 {name=MPC0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1070 0 0 {name=l36 lab=pref_c}
C {lab_pin.sym} 180 1130 0 0 {name=l37 lab=bp}
C {lab_pin.sym} 140 1100 0 0 {name=l38 lab=ap}
C {lab_pin.sym} 180 1100 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=MP0 L=1 W=40 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 340 1130 0 0 {name=l41 lab=pref_c}
C {lab_pin.sym} 300 1100 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 340 1100 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1100 0 0 {name=CP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l44 lab=ap}
C {lab_pin.sym} 480 1130 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1100 0 0 {name=CP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l46 lab=bp}
C {lab_pin.sym} 640 1130 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1100 0 0 {name=RPO L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1070 0 0 {name=l48 lab=poff}
C {lab_pin.sym} 800 1130 0 0 {name=l49 lab=pref_c}
C {lab_pin.sym} 780 1100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1100 0 0 {name=CPO model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l51 lab=poff}
C {lab_pin.sym} 960 1130 0 0 {name=l52 lab=vdd}
T {Enable switches on the level nodes behind the PFD's pass gates. With en low the main cascodes' on levels (apm, ipm) are tied to their off levels and the dumps' off levels (poff_dump, noff_dump) to their on levels, so UP and DN pulses move no cascode gate and no charge reaches vctrl. The switches that act only with en low are small and of standard Vt, to keep their leakage out of the references. MNEN2 and MPEN2 copy MNED and MPED, since they sit in the DN dump's off path as those sit in the main's on path, and MPEP is twice the width of MPGD, which it feeds} 0 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNEU L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l53 lab=apm}
C {lab_pin.sym} 20 1390 0 0 {name=l54 lab=ap}
C {lab_pin.sym} -20 1360 0 0 {name=l55 lab=en}
C {lab_pin.sym} 20 1360 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 1360 0 0 {name=MNED L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1330 0 0 {name=l57 lab=ipump}
C {lab_pin.sym} 180 1390 0 0 {name=l58 lab=ipm}
C {lab_pin.sym} 140 1360 0 0 {name=l59 lab=en}
C {lab_pin.sym} 180 1360 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1360 0 0 {name=MPED L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1330 0 0 {name=l61 lab=ipump}
C {lab_pin.sym} 340 1390 0 0 {name=l62 lab=ipm}
C {lab_pin.sym} 300 1360 0 0 {name=l63 lab=enb}
C {lab_pin.sym} 340 1360 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1360 0 0 {name=MPEO L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l301 lab=apm}
C {lab_pin.sym} 500 1390 0 0 {name=l302 lab=poff}
C {lab_pin.sym} 460 1360 0 0 {name=l303 lab=en}
C {lab_pin.sym} 500 1360 0 0 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1360 0 0 {name=MNEO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1330 0 0 {name=l305 lab=ipm}
C {lab_pin.sym} 660 1390 0 0 {name=l306 lab=noff}
C {lab_pin.sym} 620 1360 0 0 {name=l307 lab=enb}
C {lab_pin.sym} 660 1360 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1360 0 0 {name=MPEP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l309 lab=poff_dump}
C {lab_pin.sym} 820 1390 0 0 {name=l310 lab=poff}
C {lab_pin.sym} 780 1360 0 0 {name=l311 lab=enb}
C {lab_pin.sym} 820 1360 0 0 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1360 0 0 {name=MNAP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l313 lab=poff_dump}
C {lab_pin.sym} 980 1390 0 0 {name=l314 lab=ap}
C {lab_pin.sym} 940 1360 0 0 {name=l315 lab=enb}
C {lab_pin.sym} 980 1360 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1360 0 0 {name=MPAP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1330 0 0 {name=l317 lab=poff_dump}
C {lab_pin.sym} 1140 1390 0 0 {name=l318 lab=ap}
C {lab_pin.sym} 1100 1360 0 0 {name=l319 lab=en}
C {lab_pin.sym} 1140 1360 0 0 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1360 0 0 {name=MNEN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l321 lab=noff_dump}
C {lab_pin.sym} 1300 1390 0 0 {name=l322 lab=noff}
C {lab_pin.sym} 1260 1360 0 0 {name=l323 lab=en}
C {lab_pin.sym} 1300 1360 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1360 0 0 {name=MPEN2 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l325 lab=noff_dump}
C {lab_pin.sym} 1460 1390 0 0 {name=l326 lab=noff}
C {lab_pin.sym} 1420 1360 0 0 {name=l327 lab=enb}
C {lab_pin.sym} 1460 1360 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1360 0 0 {name=MNIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l329 lab=noff_dump}
C {lab_pin.sym} 1620 1390 0 0 {name=l330 lab=ipump}
C {lab_pin.sym} 1580 1360 0 0 {name=l331 lab=enb}
C {lab_pin.sym} 1620 1360 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1360 0 0 {name=MPIN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1330 0 0 {name=l333 lab=noff_dump}
C {lab_pin.sym} 1780 1390 0 0 {name=l334 lab=ipump}
C {lab_pin.sym} 1740 1360 0 0 {name=l335 lab=en}
C {lab_pin.sym} 1780 1360 0 0 {name=l336 lab=vdd}
T {UP source L = 1 for matching. Its current is steered by the gates of two equal cascodes, so tp never floats and no switch charge reaches vctrl. upb alone times the pulse (dump off as it falls, main off as it rises)} 0 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1620 0 0 {name=MPU L=1 W=40 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1650 0 0 {name=l66 lab=tp}
C {lab_pin.sym} -20 1620 0 0 {name=l67 lab=bp}
C {lab_pin.sym} 20 1620 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 1620 0 0 {name=MPCM L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1590 0 0 {name=l69 lab=tp}
C {lab_pin.sym} 180 1650 0 0 {name=l70 lab=vctrl}
C {lab_pin.sym} 140 1620 0 0 {name=l71 lab=gup_main}
C {lab_pin.sym} 180 1620 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1620 0 0 {name=MPCD L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1590 0 0 {name=l73 lab=tp}
C {lab_pin.sym} 340 1650 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 300 1620 0 0 {name=l75 lab=gup_dump}
C {lab_pin.sym} 340 1620 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1620 0 0 {name=MPGM L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1590 0 0 {name=l77 lab=poff}
C {lab_pin.sym} 500 1650 0 0 {name=l78 lab=gup_main}
C {lab_pin.sym} 460 1620 0 0 {name=l79 lab=up}
C {lab_pin.sym} 500 1620 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1620 0 0 {name=MNGMX L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1590 0 0 {name=l81 lab=poff}
C {lab_pin.sym} 660 1650 0 0 {name=l82 lab=gup_main}
C {lab_pin.sym} 620 1620 0 0 {name=l83 lab=upb}
C {lab_pin.sym} 660 1620 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1620 0 0 {name=MNGM L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1590 0 0 {name=l85 lab=gup_main}
C {lab_pin.sym} 820 1650 0 0 {name=l86 lab=apm}
C {lab_pin.sym} 780 1620 0 0 {name=l87 lab=up}
C {lab_pin.sym} 820 1620 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1620 0 0 {name=MPGD L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l89 lab=poff_dump}
C {lab_pin.sym} 980 1650 0 0 {name=l90 lab=gup_dump}
C {lab_pin.sym} 940 1620 0 0 {name=l91 lab=upb}
C {lab_pin.sym} 980 1620 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1620 0 0 {name=MNGD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1590 0 0 {name=l93 lab=gup_dump}
C {lab_pin.sym} 1140 1650 0 0 {name=l94 lab=ap}
C {lab_pin.sym} 1100 1620 0 0 {name=l95 lab=upb}
C {lab_pin.sym} 1140 1620 0 0 {name=l96 lab=vss}
T {DN source of 0.75 nominal plus five binary trim units of 1/62, all with 0.5 um fingers so the ratios hold at every corner. The half unit is two fingers in series} 0 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1880 0 0 {name=MNB L=1 W=23 nf=46 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l97 lab=tn}
C {lab_pin.sym} 20 1910 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 1880 0 0 {name=l99 lab=bn}
C {lab_pin.sym} 20 1880 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 1880 0 0 {name=MNH1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1850 0 0 {name=l101 lab=tn}
C {lab_pin.sym} 180 1910 0 0 {name=l102 lab=nbh}
C {lab_pin.sym} 140 1880 0 0 {name=l103 lab=bn}
C {lab_pin.sym} 180 1880 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1880 0 0 {name=MNH2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1850 0 0 {name=l105 lab=nbh}
C {lab_pin.sym} 340 1910 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 300 1880 0 0 {name=l107 lab=bn}
C {lab_pin.sym} 340 1880 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1880 0 0 {name=MNT0 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1850 0 0 {name=l109 lab=tk0}
C {lab_pin.sym} 500 1910 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 460 1880 0 0 {name=l111 lab=bn}
C {lab_pin.sym} 500 1880 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1880 0 0 {name=MNTS0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1850 0 0 {name=l113 lab=tn}
C {lab_pin.sym} 660 1910 0 0 {name=l114 lab=tk0}
C {lab_pin.sym} 620 1880 0 0 {name=l115 lab=trim0}
C {lab_pin.sym} 660 1880 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1880 0 0 {name=MNT1 L=1 W=1.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l117 lab=tk1}
C {lab_pin.sym} 820 1910 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 780 1880 0 0 {name=l119 lab=bn}
C {lab_pin.sym} 820 1880 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1880 0 0 {name=MNTS1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1850 0 0 {name=l121 lab=tn}
C {lab_pin.sym} 980 1910 0 0 {name=l122 lab=tk1}
C {lab_pin.sym} 940 1880 0 0 {name=l123 lab=trim1}
C {lab_pin.sym} 980 1880 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1880 0 0 {name=MNT2 L=1 W=2.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1850 0 0 {name=l125 lab=tk2}
C {lab_pin.sym} 1140 1910 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1100 1880 0 0 {name=l127 lab=bn}
C {lab_pin.sym} 1140 1880 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1880 0 0 {name=MNTS2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 0 {name=l129 lab=tn}
C {lab_pin.sym} 1300 1910 0 0 {name=l130 lab=tk2}
C {lab_pin.sym} 1260 1880 0 0 {name=l131 lab=trim2}
C {lab_pin.sym} 1300 1880 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1880 0 0 {name=MNT3 L=1 W=4.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 0 {name=l133 lab=tk3}
C {lab_pin.sym} 1460 1910 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1420 1880 0 0 {name=l135 lab=bn}
C {lab_pin.sym} 1460 1880 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1880 0 0 {name=MNTS3 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 0 {name=l137 lab=tn}
C {lab_pin.sym} 1620 1910 0 0 {name=l138 lab=tk3}
C {lab_pin.sym} 1580 1880 0 0 {name=l139 lab=trim3}
C {lab_pin.sym} 1620 1880 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1880 0 0 {name=MNT4 L=1 W=8.0 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1850 0 0 {name=l141 lab=tk4}
C {lab_pin.sym} 1780 1910 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1740 1880 0 0 {name=l143 lab=bn}
C {lab_pin.sym} 1780 1880 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNTS4 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l145 lab=tn}
C {lab_pin.sym} 20 2110 0 0 {name=l146 lab=tk4}
C {lab_pin.sym} -20 2080 0 0 {name=l147 lab=trim4}
C {lab_pin.sym} 20 2080 0 0 {name=l148 lab=vss}
T {DN cascode gates switch between ipump and the off level. Wide low-Vt pass gates settle the gate within the shortest pulse at ss. dnb alone times the pulse. The main-off NMOS (3 um) is stronger than the dump-off PMOS (1.5 um) on purpose, to end DN about 20 ps early and centre the untrimmed offset over the control window} 0 2300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MNCM L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l149 lab=vctrl}
C {lab_pin.sym} 20 2370 0 0 {name=l150 lab=tn}
C {lab_pin.sym} -20 2340 0 0 {name=l151 lab=gdn_main}
C {lab_pin.sym} 20 2340 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 2340 0 0 {name=MNCD L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2310 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 180 2370 0 0 {name=l154 lab=tn}
C {lab_pin.sym} 140 2340 0 0 {name=l155 lab=gdn_dump}
C {lab_pin.sym} 180 2340 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 2340 0 0 {name=MNGMH L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l157 lab=ipm}
C {lab_pin.sym} 340 2370 0 0 {name=l158 lab=gdn_main}
C {lab_pin.sym} 300 2340 0 0 {name=l159 lab=dn}
C {lab_pin.sym} 340 2340 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 2340 0 0 {name=MPGMH L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 2310 0 0 {name=l161 lab=ipm}
C {lab_pin.sym} 500 2370 0 0 {name=l162 lab=gdn_main}
C {lab_pin.sym} 460 2340 0 0 {name=l163 lab=dnb}
C {lab_pin.sym} 500 2340 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2340 0 0 {name=MNGML L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l165 lab=gdn_main}
C {lab_pin.sym} 660 2370 0 0 {name=l166 lab=noff}
C {lab_pin.sym} 620 2340 0 0 {name=l167 lab=dnb}
C {lab_pin.sym} 660 2340 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2340 0 0 {name=MNGDH L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2310 0 0 {name=l169 lab=ipump}
C {lab_pin.sym} 820 2370 0 0 {name=l170 lab=gdn_dump}
C {lab_pin.sym} 780 2340 0 0 {name=l171 lab=dnb}
C {lab_pin.sym} 820 2340 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2340 0 0 {name=MPGDH L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l173 lab=ipump}
C {lab_pin.sym} 980 2370 0 0 {name=l174 lab=gdn_dump}
C {lab_pin.sym} 940 2340 0 0 {name=l175 lab=dn}
C {lab_pin.sym} 980 2340 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2340 0 0 {name=MNGDL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2310 0 0 {name=l177 lab=gdn_dump}
C {lab_pin.sym} 1140 2370 0 0 {name=l178 lab=noff_dump}
C {lab_pin.sym} 1100 2340 0 0 {name=l179 lab=dn}
C {lab_pin.sym} 1140 2340 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 2340 0 0 {name=MPGDX L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l181 lab=gdn_dump}
C {lab_pin.sym} 1300 2370 0 0 {name=l182 lab=noff_dump}
C {lab_pin.sym} 1260 2340 0 0 {name=l183 lab=dnb}
C {lab_pin.sym} 1300 2340 0 0 {name=l184 lab=vdd}
T {wire estimate} 0 2560 0 0 0.25 0.25 {}
C {capa.sym} 0 2600 0 0 {name=CW_enb value=2f m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l185 lab=enb}
C {lab_pin.sym} 0 2630 0 0 {name=l186 lab=vss}
C {capa.sym} 160 2600 0 0 {name=CW_bn value=5f m=1}
C {lab_pin.sym} 160 2570 0 0 {name=l187 lab=bn}
C {lab_pin.sym} 160 2630 0 0 {name=l188 lab=vss}
C {capa.sym} 320 2600 0 0 {name=CW_ipump value=5f m=1}
C {lab_pin.sym} 320 2570 0 0 {name=l189 lab=ipump}
C {lab_pin.sym} 320 2630 0 0 {name=l190 lab=vss}
C {capa.sym} 480 2600 0 0 {name=CW_ap value=5f m=1}
C {lab_pin.sym} 480 2570 0 0 {name=l191 lab=ap}
C {lab_pin.sym} 480 2630 0 0 {name=l192 lab=vss}
C {capa.sym} 640 2600 0 0 {name=CW_bp value=5f m=1}
C {lab_pin.sym} 640 2570 0 0 {name=l193 lab=bp}
C {lab_pin.sym} 640 2630 0 0 {name=l194 lab=vss}
C {capa.sym} 800 2600 0 0 {name=CW_nref_c value=1f m=1}
C {lab_pin.sym} 800 2570 0 0 {name=l195 lab=nref_c}
C {lab_pin.sym} 800 2630 0 0 {name=l196 lab=vss}
C {capa.sym} 960 2600 0 0 {name=CW_pref_c value=1f m=1}
C {lab_pin.sym} 960 2570 0 0 {name=l197 lab=pref_c}
C {lab_pin.sym} 960 2630 0 0 {name=l198 lab=vss}
C {capa.sym} 1120 2600 0 0 {name=CW_noff value=3f m=1}
C {lab_pin.sym} 1120 2570 0 0 {name=l199 lab=noff}
C {lab_pin.sym} 1120 2630 0 0 {name=l200 lab=vss}
C {capa.sym} 1280 2600 0 0 {name=CW_poff value=3f m=1}
C {lab_pin.sym} 1280 2570 0 0 {name=l201 lab=poff}
C {lab_pin.sym} 1280 2630 0 0 {name=l202 lab=vss}
C {capa.sym} 1440 2600 0 0 {name=CW_apm value=1f m=1}
C {lab_pin.sym} 1440 2570 0 0 {name=l203 lab=apm}
C {lab_pin.sym} 1440 2630 0 0 {name=l204 lab=vss}
C {capa.sym} 1600 2600 0 0 {name=CW_ipm value=2f m=1}
C {lab_pin.sym} 1600 2570 0 0 {name=l205 lab=ipm}
C {lab_pin.sym} 1600 2630 0 0 {name=l206 lab=vss}
C {capa.sym} 1760 2600 0 0 {name=CW_tp value=2f m=1}
C {lab_pin.sym} 1760 2570 0 0 {name=l207 lab=tp}
C {lab_pin.sym} 1760 2630 0 0 {name=l208 lab=vss}
C {capa.sym} 0 2800 0 0 {name=CW_gup_main value=1f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l209 lab=gup_main}
C {lab_pin.sym} 0 2830 0 0 {name=l210 lab=vss}
C {capa.sym} 160 2800 0 0 {name=CW_gup_dump value=1f m=1}
C {lab_pin.sym} 160 2770 0 0 {name=l211 lab=gup_dump}
C {lab_pin.sym} 160 2830 0 0 {name=l212 lab=vss}
C {capa.sym} 320 2800 0 0 {name=CW_tn value=3f m=1}
C {lab_pin.sym} 320 2770 0 0 {name=l213 lab=tn}
C {lab_pin.sym} 320 2830 0 0 {name=l214 lab=vss}
C {capa.sym} 480 2800 0 0 {name=CW_gdn_main value=1f m=1}
C {lab_pin.sym} 480 2770 0 0 {name=l215 lab=gdn_main}
C {lab_pin.sym} 480 2830 0 0 {name=l216 lab=vss}
C {capa.sym} 640 2800 0 0 {name=CW_gdn_dump value=1f m=1}
C {lab_pin.sym} 640 2770 0 0 {name=l217 lab=gdn_dump}
C {lab_pin.sym} 640 2830 0 0 {name=l218 lab=vss}
C {capa.sym} 800 2800 0 0 {name=CW_vctrl value=5f m=1}
C {lab_pin.sym} 800 2770 0 0 {name=l219 lab=vctrl}
C {lab_pin.sym} 800 2830 0 0 {name=l220 lab=vss}
C {capa.sym} 960 2800 0 0 {name=CW_tk0 value=0.5f m=1}
C {lab_pin.sym} 960 2770 0 0 {name=l221 lab=tk0}
C {lab_pin.sym} 960 2830 0 0 {name=l222 lab=vss}
C {capa.sym} 1120 2800 0 0 {name=CW_tk1 value=0.5f m=1}
C {lab_pin.sym} 1120 2770 0 0 {name=l223 lab=tk1}
C {lab_pin.sym} 1120 2830 0 0 {name=l224 lab=vss}
C {capa.sym} 1280 2800 0 0 {name=CW_tk2 value=0.5f m=1}
C {lab_pin.sym} 1280 2770 0 0 {name=l225 lab=tk2}
C {lab_pin.sym} 1280 2830 0 0 {name=l226 lab=vss}
C {capa.sym} 1440 2800 0 0 {name=CW_tk3 value=0.5f m=1}
C {lab_pin.sym} 1440 2770 0 0 {name=l227 lab=tk3}
C {lab_pin.sym} 1440 2830 0 0 {name=l228 lab=vss}
C {capa.sym} 1600 2800 0 0 {name=CW_tk4 value=0.5f m=1}
C {lab_pin.sym} 1600 2770 0 0 {name=l229 lab=tk4}
C {lab_pin.sym} 1600 2830 0 0 {name=l230 lab=vss}
C {capa.sym} 1760 2800 0 0 {name=CW_nbh value=0.5f m=1}
C {lab_pin.sym} 1760 2770 0 0 {name=l231 lab=nbh}
C {lab_pin.sym} 1760 2830 0 0 {name=l232 lab=vss}
C {capa.sym} 160 3000 0 0 {name=CW_poff_dump value=4f m=1}
C {lab_pin.sym} 160 2970 0 0 {name=l338 lab=poff_dump}
C {lab_pin.sym} 160 3030 0 0 {name=l339 lab=vss}
C {capa.sym} 0 3000 0 0 {name=CW_noff_dump value=4f m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l341 lab=noff_dump}
C {lab_pin.sym} 0 3030 0 0 {name=l342 lab=vss}
