v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIXED SHARES} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDI L=1 W=2 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=idl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=idl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for idl from the bias cell} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 200 0 0 {name=MFN L=0.8 W=4 nf=1 mult=1 spiceprefix=X model=nfet_03v3_nvt}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=idl}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=nf}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 330 0 0 {name=RF L=10.9 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l13 lab=nf}
C {lab_pin.sym} 220 360 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 200 330 0 0 {name=l15 lab=vss}
T {native follower of the idl diode voltage into RF (about 12 kohm), 38 to 55 uA over corners} 250 140 0 0 0.2 0.2 {}
T {Its low threshold leaves RF most of the idl diode voltage, so this share moves little with supply.} 250 160 0 0 0.2 0.2 {}
T {RF is res_high_po, whose rise of about 9% from -40 to 125 C cancels most of the follower's rise when hot.} 250 180 0 0 0.2 0.2 {}
T {Together the shares gain 3 to 6 uA from -40 to 125 C at every vctrl, which offsets the slower falling edges of the stages.} 250 200 0 0 0.2 0.2 {}
T {CONTROL SHARE} 780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MVI L=0.5 W=8 nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=ns}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=vss}
T {lvt so that it still conducts at vctrl 0.6 V} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 820 130 0 0 {name=RT L=6.0 model=res_xhigh_po_0p69 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 100 0 0 {name=l20 lab=ns}
C {lab_pin.sym} 820 160 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 800 130 0 0 {name=l22 lab=vss}
T {about 18.9 kohm, sets the tuning ratio (1.3 to 1.55 over corners) and K_T. Shorter RT lifts the top of the window, but K_T at ff -40 C follows 1/RT, so the speed for the counter load comes mostly from MH and MF.} 870 90 0 0 0.2 0.2 {}
T {res_xhigh_po has almost no temperature coefficient, so this share gains only the fall of MVI's Vgs when hot.} 870 110 0 0 0.2 0.2 {}
T {SUPPLY COMPENSATION} 1180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 130 0 0 {name=RV L=110 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 100 0 0 {name=l23 lab=npr}
C {lab_pin.sym} 1220 160 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1200 130 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MPR L=1 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1220 -330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l27 lab=npr}
C {lab_pin.sym} 1220 -270 0 0 {name=l28 lab=npr}
C {lab_pin.sym} 1220 -300 0 0 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MPT L=1 W=5 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1420 -330 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l31 lab=npr}
C {lab_pin.sym} 1420 -270 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 1420 -300 0 0 {name=l33 lab=vdd}
T {RV sets about 9 uA that rises with vdd, and MPT sources 2.5 times that into vbp.} 1250 180 0 0 0.2 0.2 {}
T {This takes current from the header diode as vdd rises, because the stages and MPM run faster at a higher supply.} 1250 200 0 0 0.2 0.2 {}
T {MIRRORS} 180 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -350 0 0 {name=MPD L=0.35 W=4 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 220 -380 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 180 -350 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 220 -320 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 220 -350 0 0 {name=l37 lab=vdd}
T {diode for the stage headers, W 4 um keeps vbp above 0.8 V at 1.71 V for the shares below} 250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -350 0 0 {name=MPM L=0.35 W=4 nf=1 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 520 -380 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 480 -350 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 520 -320 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 520 -350 0 0 {name=l41 lab=vdd}
T {copies the sum into the footer diode, W 4 um equal to the header diode} 550 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=MND L=0.3 W=4 nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 520 -230 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 480 -200 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 520 -170 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l45 lab=vss}
T {lvt diode for the lvt stage footers, W 4 um for a low saturation voltage at the footers} 550 -260 0 0 0.2 0.2 {}
T {RING STOP} 1580 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1620 -230 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1580 -200 0 0 {name=l53 lab=stop}
C {lab_pin.sym} 1620 -170 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l55 lab=vss}
T {empties the footer gates (about 0.25 pF) within a nanosecond once MPM is off} 1650 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -350 0 0 {name=MSP L=0.15 W=6 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1820 -380 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1780 -350 0 0 {name=l57 lab=stopb}
C {lab_pin.sym} 1820 -320 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1820 -350 0 0 {name=l59 lab=vdd}
T {carries the follower and control shares (up to about 90 uA) with vbp under 40 mV from vdd, so the lvt headers stay off} 1850 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -350 0 0 {name=MSIP L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 2120 -380 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2080 -350 0 0 {name=l61 lab=stop}
C {lab_pin.sym} 2120 -320 0 0 {name=l62 lab=stopb}
C {lab_pin.sym} 2120 -350 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MSIN L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2120 -230 0 0 {name=l64 lab=stopb}
C {lab_pin.sym} 2080 -200 0 0 {name=l65 lab=stop}
C {lab_pin.sym} 2120 -170 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2120 -200 0 0 {name=l67 lab=vss}
T {minimum inverter for the gate of MSP, which has no timing to meet} 2150 -260 0 0 0.2 0.2 {}
T {wire estimate} 1100 620 0 0 0.2 0.2 {}
C {capa.sym} 1100 700 0 0 {name=CW_nf value=1f m=1}
C {lab_pin.sym} 1100 670 0 0 {name=l46 lab=nf}
C {lab_pin.sym} 1100 730 0 0 {name=l47 lab=vss}
C {capa.sym} 1200 700 0 0 {name=CW_ns value=1f m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l48 lab=ns}
C {lab_pin.sym} 1200 730 0 0 {name=l49 lab=vss}
C {capa.sym} 1300 700 0 0 {name=CW_npr value=1f m=1}
C {lab_pin.sym} 1300 670 0 0 {name=l50 lab=npr}
C {lab_pin.sym} 1300 730 0 0 {name=l51 lab=vss}
C {capa.sym} 1400 700 0 0 {name=CW_stopb value=4f m=1}
C {lab_pin.sym} 1400 670 0 0 {name=l68 lab=stopb}
C {lab_pin.sym} 1400 730 0 0 {name=l69 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=idl}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=stop}
C {opin.sym} -400 -510 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
