v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STARVED INVERTER} -20 -420 0 0 0.2 0.2 {}
T {BAND BANK} 480 -300 0 0 0.2 0.2 {}
T {wire estimate} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MH L=0.35 W=54 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=np}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {header, 13.5 x the dlbias diode, lvt for headroom at 1.71 V. Sized with MF for 800 MHz in band 0 at ss 125 C with the extracted counter on fb, mux and d1.} 50 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP L=0.35 W=14 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=np}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
T {lvt pull-up, whose threshold follows the nfet over temperature and holds the duty cycle} 50 -210 0 0 0.2 0.2 {}
T {W 14 um so that the header, not the pull-up, sets the edge at 1.71 V and high current. A weaker pull-up makes the frequency follow vdd.} 50 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=10 nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=nn}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {lvt pull-down, strong against the footer so the footer sets the edge at every supply} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MF L=0.3 W=29.65 nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=nn}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
T {footer, 7.41 x the lvt dlbias diode (W 4 um), its ratio to MH sets equal rise and fall} 50 90 0 0 0.2 0.2 {}
T {The wide diode keeps the footer's saturation voltage low, which halves the slowing of the falling edges when hot.} 50 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C0 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l17 lab=out}
C {lab_pin.sym} 500 -120 0 0 {name=l18 lab=s0}
T {1x unit, about 14 fF, small enough that adjacent bands still overlap at 125 C, where the tuning ratio is lowest} 550 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l19 lab=out}
C {lab_pin.sym} 700 -120 0 0 {name=l20 lab=s1}
T {2x} 750 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=C2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l21 lab=out}
C {lab_pin.sym} 900 -120 0 0 {name=l22 lab=s2}
T {4x} 950 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 50 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 500 20 0 0 {name=l23 lab=s0}
C {lab_pin.sym} 460 50 0 0 {name=l24 lab=band0}
C {lab_pin.sym} 500 80 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 500 50 0 0 {name=l26 lab=vss}
T {switch width follows the unit count, so every unit sees the same RC} 530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 50 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 700 20 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 660 50 0 0 {name=l28 lab=band1}
C {lab_pin.sym} 700 80 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 700 50 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 50 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 900 20 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 860 50 0 0 {name=l32 lab=band2}
C {lab_pin.sym} 900 80 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 900 50 0 0 {name=l34 lab=vss}
C {capa.sym} 1100 300 0 0 {name=CW_np value=1f m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l35 lab=np}
C {lab_pin.sym} 1100 330 0 0 {name=l36 lab=vss}
C {capa.sym} 1200 300 0 0 {name=CW_nn value=1f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l37 lab=nn}
C {lab_pin.sym} 1200 330 0 0 {name=l38 lab=vss}
C {capa.sym} 1300 300 0 0 {name=CW_s0 value=0.5f m=1}
C {lab_pin.sym} 1300 270 0 0 {name=l39 lab=s0}
C {lab_pin.sym} 1300 330 0 0 {name=l40 lab=vss}
C {capa.sym} 1400 300 0 0 {name=CW_s1 value=0.5f m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 1400 330 0 0 {name=l42 lab=vss}
C {capa.sym} 1500 300 0 0 {name=CW_s2 value=1f m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 1500 330 0 0 {name=l44 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -570 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=band0}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
