v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -500 -600 0 0 {name=p2 lab=vpre}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=preset}
C {iopin.sym} -300 -600 0 0 {name=p4 lab=vss}
T {PRESET INVERTER} -360 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -150 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -120 0 0 {name=l1 lab=presetb}
C {lab_pin.sym} -320 -150 0 0 {name=l2 lab=preset}
C {lab_pin.sym} -280 -180 0 0 {name=l3 lab=vpre}
C {lab_pin.sym} -280 -150 0 0 {name=l4 lab=vpre}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l5 lab=presetb}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=preset}
C {lab_pin.sym} -280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l8 lab=vss}
T {runs from vpre, so presetb swings from 0 to vpre and holds MPSW at zero gate-source voltage when open} -360 80 0 0 0.2 0.2 {}
C {capa.sym} -150 -80 0 0 {name=CW_presetb value=1f m=1}
C {lab_pin.sym} -150 -110 0 0 {name=l9 lab=presetb}
C {lab_pin.sym} -150 -50 0 0 {name=l10 lab=vss}
T {wire estimate} -130 -90 0 0 0.2 0.2 {}
T {PRESET SWITCH} -60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNSW L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=preset}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=vpre}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPSW L=0.35 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} -20 -150 0 0 {name=l16 lab=presetb}
C {lab_pin.sym} 20 -180 0 0 {name=l17 lab=vpre}
C {lab_pin.sym} 20 -150 0 0 {name=l18 lab=vpre}
T {lvt nfet for the low part of the swing, pfet for the top, since the cell has no vdd to drive a gate above vpre} -60 80 0 0 0.2 0.2 {}
T {pfet_01v8 at L 0.35 um, because an lvt or minimum-length pfet leaks nanoamps at 125 C with its gate at vpre} -60 100 0 0 0.2 0.2 {}
T {the n and p drain junctions on vctrl are sized so their leakage nearly cancels, under 5 pA at 125 C} -60 120 0 0 0.2 0.2 {}
T {LOOP CAPACITOR} 200 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -100 0 0 {name=C1 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -130 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 250 -70 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -100 0 0 {name=C2 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 -130 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 350 -70 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -100 0 0 {name=C3 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l23 lab=vctrl}
C {lab_pin.sym} 450 -70 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -100 0 0 {name=C4 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -130 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 550 -70 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -100 0 0 {name=C5 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 -130 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 650 -70 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -100 0 0 {name=C6 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 750 -70 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -100 0 0 {name=C7 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -130 0 0 {name=l31 lab=vctrl}
C {lab_pin.sym} 850 -70 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -100 0 0 {name=C8 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 -130 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} 950 -70 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -100 0 0 {name=C9 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 1050 -70 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -100 0 0 {name=C10 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -130 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 1150 -70 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -100 0 0 {name=C11 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 -130 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 1250 -70 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -100 0 0 {name=C12 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -130 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 1350 -70 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -100 0 0 {name=C13 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -130 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 1450 -70 0 0 {name=l44 lab=vss}
T {13 units of about 45 fF (0.59 pF), so that G stays under 0.42 at ff at the bottom of the fastest band's window (loopgain bench, ff, schematic)} 200 -20 0 0 0.2 0.2 {}
