v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT NANDS} -20 -420 0 0 0.2 0.2 {}
T {OUTPUT NAND} 980 -420 0 0 0.2 0.2 {}
T {wire estimate} 1500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MA3 L=0.35 W=6 nf=5 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {lvt pull-ups centre the threshold for the slow fb edge over temperature} 50 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MA4 L=0.35 W=6 nf=5 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=na}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MA1 L=0.15 W=6 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=na}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=xa}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=vss}
T {data input at the top of the stack} 50 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA2 L=0.15 W=6 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MB3 L=0.35 W=6 nf=5 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 520 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 520 -270 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 520 -300 0 0 {name=l20 lab=vdd}
T {fb NAND is a copy of the ref NAND} 550 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MB4 L=0.35 W=6 nf=5 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 720 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 720 -270 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 720 -300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MB1 L=0.15 W=6 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 -180 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 480 -150 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 520 -120 0 0 {name=l27 lab=xb}
C {lab_pin.sym} 520 -150 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MB2 L=0.15 W=6 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 -30 0 0 {name=l29 lab=xb}
C {lab_pin.sym} 480 0 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MO5 L=0.15 W=12 nf=5 mult=1 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1020 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=na}
C {lab_pin.sym} 1020 -270 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1020 -300 0 0 {name=l36 lab=vdd}
T {drives the first stage, about 45 fF} 1050 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MO6 L=0.15 W=12 nf=5 mult=1 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1220 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1220 -270 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1220 -300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MO1 L=0.15 W=4 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1020 -180 0 0 {name=l41 lab=out}
C {lab_pin.sym} 980 -150 0 0 {name=l42 lab=na}
C {lab_pin.sym} 1020 -120 0 0 {name=l43 lab=xo1}
C {lab_pin.sym} 1020 -150 0 0 {name=l44 lab=vss}
T {two stacks in swapped order, so na and nb see the same delay} 1050 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MO2 L=0.15 W=4 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=xo1}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MO3 L=0.15 W=4 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 -180 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1180 -150 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1220 -120 0 0 {name=l51 lab=xo2}
C {lab_pin.sym} 1220 -150 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MO4 L=0.15 W=4 nf=5 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=xo2}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=na}
C {lab_pin.sym} 1220 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=vss}
C {capa.sym} 1500 300 0 0 {name=CW_na value=1f m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l57 lab=na}
C {lab_pin.sym} 1500 330 0 0 {name=l58 lab=vss}
C {capa.sym} 1600 300 0 0 {name=CW_nb value=1f m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 1600 330 0 0 {name=l60 lab=vss}
C {capa.sym} 1700 300 0 0 {name=CW_xa value=0.5f m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l61 lab=xa}
C {lab_pin.sym} 1700 330 0 0 {name=l62 lab=vss}
C {capa.sym} 1800 300 0 0 {name=CW_xb value=0.5f m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l63 lab=xb}
C {lab_pin.sym} 1800 330 0 0 {name=l64 lab=vss}
C {capa.sym} 1900 300 0 0 {name=CW_xo1 value=0.5f m=1}
C {lab_pin.sym} 1900 270 0 0 {name=l65 lab=xo1}
C {lab_pin.sym} 1900 330 0 0 {name=l66 lab=vss}
C {capa.sym} 2000 300 0 0 {name=CW_xo2 value=0.5f m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l67 lab=xo2}
C {lab_pin.sym} 2000 330 0 0 {name=l68 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=selb}
C {opin.sym} -400 -480 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
T {Every device in five fingers, so that each finger is as wide as the one-fifth copies of this mux at the PFD's inputs (1.2, 2.4 and 0.8 um). The copies then see the same narrow-width threshold, which on the slow fb edge had moved their delay up to 18 ps away from the mux's. The input NANDs are 6 um because five 1 um fingers slowed the fb path by 10 to 20 ps} -20 -500 0 0 0.2 0.2 {}
