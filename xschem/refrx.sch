v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {opin.sym} -500 -600 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -600 0 0 {name=p4 lab=vss}
T {INPUT INVERTER} -60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {Wn 2 um, Wp 5 um, wider than speed needs, for low thermal and flicker noise on the slow reference edge} -60 80 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 240 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4 L=0.15 W=13 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l9 lab=out}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 320 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {Wn 5 um, Wp 13 um, edge under 80 ps into 40 fF of mux and PFD inputs} 240 120 0 0 0.2 0.2 {}
C {capa.sym} 500 -100 0 0 {name=CW_mid value=1f m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 500 -70 0 0 {name=l18 lab=vss}
T {wire estimate} 520 -110 0 0 0.2 0.2 {}
