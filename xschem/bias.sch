v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=en}
C {opin.sym} -500 -600 0 0 {name=p2 lab=ipump}
C {opin.sym} -400 -600 0 0 {name=p3 lab=idl}
C {opin.sym} -300 -600 0 0 {name=p4 lab=vpre}
C {iopin.sym} -600 -550 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=vss}
T {ENABLE} -560 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -270 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -520 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} -480 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -150 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -180 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -520 -150 0 0 {name=l6 lab=en}
C {lab_pin.sym} -480 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -480 -150 0 0 {name=l8 lab=vss}
C {capa.sym} -380 -220 0 0 {name=CW_enb value=2f m=1}
C {lab_pin.sym} -380 -250 0 0 {name=l9 lab=enb}
C {lab_pin.sym} -380 -190 0 0 {name=l10 lab=vss}
T {wire estimate} -360 -230 0 0 0.2 0.2 {}
T {BETA MULTIPLIER} -60 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP4 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 20 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 180 -300 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 220 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2 L=0.5 W=10 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} -20 -100 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 20 -70 0 0 {name=l21 lab=nrs}
C {lab_pin.sym} 20 -100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 180 -100 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 220 -70 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 50 0 0 {name=RS L=8.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 20 20 0 0 {name=l27 lab=nrs}
C {lab_pin.sym} 20 80 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 0 50 0 0 {name=l29 lab=vss}
T {MN2 is 8 x MN1, both in weak inversion, so the current is near n Vt ln 8 / RS (20 uA at tt)} -60 120 0 0 0.2 0.2 {}
T {RS is res_high_po, whose positive temperature coefficient offsets part of the PTAT rise} -60 140 0 0 0.2 0.2 {}
T {lvt pfets leave headroom for the consumer diode at 1.71 V} -60 -460 0 0 0.2 0.2 {}
C {capa.sym} 380 -330 0 0 {name=CW_vbp value=3f m=1}
C {lab_pin.sym} 380 -360 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 380 -300 0 0 {name=l31 lab=vss}
T {wire estimate} 400 -340 0 0 0.2 0.2 {}
C {capa.sym} 380 -130 0 0 {name=CW_vbn value=3f m=1}
C {lab_pin.sym} 380 -160 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 380 -100 0 0 {name=l33 lab=vss}
T {wire estimate} 400 -140 0 0 0.2 0.2 {}
C {capa.sym} 380 70 0 0 {name=CW_nrs value=2f m=1}
C {lab_pin.sym} 380 40 0 0 {name=l34 lab=nrs}
C {lab_pin.sym} 380 100 0 0 {name=l35 lab=vss}
T {wire estimate} 400 60 0 0 0.2 0.2 {}
T {OUTPUTS} 560 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP5 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l36 lab=ipump}
C {lab_pin.sym} 580 -300 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 620 -330 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MP6 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l40 lab=idl}
C {lab_pin.sym} 780 -300 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 820 -330 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l43 lab=vdd}
T {copies of MP4, 20 uA each into the consumer's diode-connected nfet} 560 -200 0 0 0.2 0.2 {}
T {START-UP} -60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MS2 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l44 lab=su}
C {lab_pin.sym} -20 350 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 20 320 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS1 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l48 lab=su}
C {lab_pin.sym} -20 500 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 20 530 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l52 lab=su}
C {lab_pin.sym} 180 500 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 220 530 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 380 500 0 0 {name=l57 lab=su}
C {lab_pin.sym} 420 530 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 420 500 0 0 {name=l59 lab=vss}
T {MS2 is a weak pull-up, so MS1 turns the kick device MS3 off as soon as vbn rises} -60 580 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=CW_su value=2f m=1}
C {lab_pin.sym} 600 470 0 0 {name=l60 lab=su}
C {lab_pin.sym} 600 530 0 0 {name=l61 lab=vss}
T {wire estimate} 620 490 0 0 0.2 0.2 {}
T {DISABLE} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 350 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 380 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 780 350 0 0 {name=l63 lab=en}
C {lab_pin.sym} 820 320 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 820 350 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 780 500 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 820 530 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l69 lab=vss}
T {en low holds vbp at vdd and vbn at vss} 760 580 0 0 0.2 0.2 {}
T {PRESET VOLTAGE} 1060 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MPD L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l70 lab=ntop}
C {lab_pin.sym} 1080 -300 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 1120 -330 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l73 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 -100 0 0 {name=RD1 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l74 lab=ntop}
C {lab_pin.sym} 1300 -70 0 0 {name=l75 lab=ndiv1}
C {lab_pin.sym} 1280 -100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1450 -100 0 0 {name=RD2 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1450 -130 0 0 {name=l77 lab=ndiv1}
C {lab_pin.sym} 1450 -70 0 0 {name=l78 lab=ndiv2}
C {lab_pin.sym} 1430 -100 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -100 0 0 {name=RD3 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l80 lab=ndiv2}
C {lab_pin.sym} 1600 -70 0 0 {name=l81 lab=vpre}
C {lab_pin.sym} 1580 -100 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 -100 0 0 {name=RD4 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -130 0 0 {name=l83 lab=vpre}
C {lab_pin.sym} 1750 -70 0 0 {name=l84 lab=ndiv3}
C {lab_pin.sym} 1730 -100 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -100 0 0 {name=RD5 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -130 0 0 {name=l86 lab=ndiv3}
C {lab_pin.sym} 1900 -70 0 0 {name=l87 lab=ndiv4}
C {lab_pin.sym} 1880 -100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2050 -100 0 0 {name=RD6 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2050 -130 0 0 {name=l89 lab=ndiv4}
C {lab_pin.sym} 2050 -70 0 0 {name=l90 lab=ndiv5}
C {lab_pin.sym} 2030 -100 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 -100 0 0 {name=RD7 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -130 0 0 {name=l92 lab=ndiv5}
C {lab_pin.sym} 2200 -70 0 0 {name=l93 lab=ndiv6}
C {lab_pin.sym} 2180 -100 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2350 -100 0 0 {name=RD8 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2350 -130 0 0 {name=l95 lab=ndiv6}
C {lab_pin.sym} 2350 -70 0 0 {name=l96 lab=ndiv7}
C {lab_pin.sym} 2330 -100 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 -100 0 0 {name=RD9 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -130 0 0 {name=l98 lab=ndiv7}
C {lab_pin.sym} 2500 -70 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2480 -100 0 0 {name=l100 lab=vss}
T {3 units over 6 equal units put vpre at two thirds of vdd (1.2 V at 1.8 V)} 1060 20 0 0 0.2 0.2 {}
T {about 9 kohm source resistance presets 0.45 pF within a few tens of ns} 1060 40 0 0 0.2 0.2 {}
T {MPD wide, so its resistance is small against the divider} 1060 -200 0 0 0.2 0.2 {}
C {capa.sym} 1100 -150 0 0 {name=CW_ntop value=1f m=1}
C {lab_pin.sym} 1100 -180 0 0 {name=l101 lab=ntop}
C {lab_pin.sym} 1100 -120 0 0 {name=l102 lab=vss}
T {wire estimate} 1120 -160 0 0 0.2 0.2 {}
C {capa.sym} 1450 100 0 0 {name=CW_ndiv1 value=1f m=1}
C {lab_pin.sym} 1450 70 0 0 {name=l103 lab=ndiv1}
C {lab_pin.sym} 1450 130 0 0 {name=l104 lab=vss}
T {wire estimate} 1470 90 0 0 0.2 0.2 {}
C {capa.sym} 1600 100 0 0 {name=CW_ndiv2 value=1f m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l105 lab=ndiv2}
C {lab_pin.sym} 1600 130 0 0 {name=l106 lab=vss}
T {wire estimate} 1620 90 0 0 0.2 0.2 {}
C {capa.sym} 1900 100 0 0 {name=CW_ndiv3 value=1f m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l107 lab=ndiv3}
C {lab_pin.sym} 1900 130 0 0 {name=l108 lab=vss}
T {wire estimate} 1920 90 0 0 0.2 0.2 {}
C {capa.sym} 2050 100 0 0 {name=CW_ndiv4 value=1f m=1}
C {lab_pin.sym} 2050 70 0 0 {name=l109 lab=ndiv4}
C {lab_pin.sym} 2050 130 0 0 {name=l110 lab=vss}
T {wire estimate} 2070 90 0 0 0.2 0.2 {}
C {capa.sym} 2200 100 0 0 {name=CW_ndiv5 value=1f m=1}
C {lab_pin.sym} 2200 70 0 0 {name=l111 lab=ndiv5}
C {lab_pin.sym} 2200 130 0 0 {name=l112 lab=vss}
T {wire estimate} 2220 90 0 0 0.2 0.2 {}
C {capa.sym} 2350 100 0 0 {name=CW_ndiv6 value=1f m=1}
C {lab_pin.sym} 2350 70 0 0 {name=l113 lab=ndiv6}
C {lab_pin.sym} 2350 130 0 0 {name=l114 lab=vss}
T {wire estimate} 2370 90 0 0 0.2 0.2 {}
C {capa.sym} 2500 100 0 0 {name=CW_ndiv7 value=1f m=1}
C {lab_pin.sym} 2500 70 0 0 {name=l115 lab=ndiv7}
C {lab_pin.sym} 2500 130 0 0 {name=l116 lab=vss}
T {wire estimate} 2520 90 0 0 0.2 0.2 {}
