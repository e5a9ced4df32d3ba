v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIXED SHARES} -20 -120 0 0 0.2 0.2 {}
T {CONTROL SHARE} 780 -120 0 0 0.2 0.2 {}
T {MIRRORS} 180 -470 0 0 0.2 0.2 {}
T {wire estimate} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDI L=1 W=2 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=idl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=idl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for idl from the bias cell} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MFX L=1 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=idl}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {half of idl, about 10 uA} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -150 0 0 {name=RV L=80 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -120 0 0 {name=l10 lab=nrv}
C {lab_pin.sym} 380 -150 0 0 {name=l11 lab=vss}
T {about 12 uA from the supply} 450 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRV L=1 W=2 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=nrv}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=nrv}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MRM L=1 W=2 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=nrv}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MVI L=0.5 W=8 nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 820 -30 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 820 30 0 0 {name=l22 lab=ns}
C {lab_pin.sym} 820 0 0 0 {name=l23 lab=vss}
T {lvt so that it still conducts at vctrl 0.6 V} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 150 0 0 {name=RT L=10 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l24 lab=ns}
C {lab_pin.sym} 820 180 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 800 150 0 0 {name=l26 lab=vss}
T {about 11 kohm, sets the tuning range and K_T} 870 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -350 0 0 {name=MPD L=0.35 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 220 -380 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 180 -350 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 220 -320 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 220 -350 0 0 {name=l30 lab=vdd}
T {diode for the stage headers} 250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -350 0 0 {name=MPM L=0.35 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 520 -380 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 480 -350 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 520 -320 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 520 -350 0 0 {name=l34 lab=vdd}
T {copies the sum into the footer diode} 550 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MND L=0.3 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 -230 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 480 -200 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 520 -170 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l38 lab=vss}
T {diode for the stage footers} 550 -260 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=CW_nrv value=1f m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l39 lab=nrv}
C {lab_pin.sym} 1100 330 0 0 {name=l40 lab=vss}
C {capa.sym} 1200 300 0 0 {name=CW_ns value=1f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l41 lab=ns}
C {lab_pin.sym} 1200 330 0 0 {name=l42 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=idl}
C {opin.sym} -400 -540 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -510 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
