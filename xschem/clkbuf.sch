v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -500 -600 0 0 {name=p2 lab=en}
C {opin.sym} -400 -600 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -600 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -550 0 0 {name=p5 lab=vss}
T {INPUT GATE} -60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
T {small NAND, since fb is a ring node} -60 230 0 0 0.2 0.2 {}
T {in drives the nfet next to the output, and MP1 sets the threshold so the slow ring edges keep their duty} -60 250 0 0 0.2 0.2 {}
C {capa.sym} 300 50 0 0 {name=CW_n1 value=1f m=1}
C {lab_pin.sym} 300 20 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 300 80 0 0 {name=l18 lab=vss}
T {wire estimate} 320 40 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=CW_ns value=0.5f m=1}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=ns}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=vss}
T {wire estimate} 320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP3 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 520 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 520 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MP4 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -170 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 730 -200 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 770 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 770 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 730 0 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 770 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP5 L=0.15 W=23 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l37 lab=out}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 1020 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN5 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=n3}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vss}
T {TAPERED INVERTERS} 440 -330 0 0 0.2 0.2 {}
T {about 2.6 x a stage into the 100 fF clock pin, pfets sized for equal rise and fall delay} 440 100 0 0 0.2 0.2 {}
C {capa.sym} 620 100 0 0 {name=CW_n2 value=2f m=1}
C {lab_pin.sym} 620 70 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 620 130 0 0 {name=l46 lab=vss}
T {wire estimate} 640 90 0 0 0.2 0.2 {}
C {capa.sym} 870 100 0 0 {name=CW_n3 value=3f m=1}
C {lab_pin.sym} 870 70 0 0 {name=l47 lab=n3}
C {lab_pin.sym} 870 130 0 0 {name=l48 lab=vss}
T {wire estimate} 890 90 0 0 0.2 0.2 {}
