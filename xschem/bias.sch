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
T {REFERENCE CORE} 1060 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MA L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l117 lab=drain_a}
C {lab_pin.sym} 1080 -300 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 1120 -330 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l120 lab=vdd}
T {branch A source, about 4 uA} 1150 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MB L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l121 lab=drain_b}
C {lab_pin.sym} 1480 -300 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} 1520 -330 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1520 -300 0 0 {name=l124 lab=vdd}
T {branch B source, equal to MA} 1550 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MC L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 0 {name=l125 lab=vref}
C {lab_pin.sym} 1880 -300 0 0 {name=l126 lab=pbias}
C {lab_pin.sym} 1920 -330 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1920 -300 0 0 {name=l128 lab=vdd}
T {copy of MA into R4} 1950 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MD L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 0 {name=l129 lab=pbias}
C {lab_pin.sym} 2280 -300 0 0 {name=l130 lab=pbias}
C {lab_pin.sym} 2320 -330 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2320 -300 0 0 {name=l132 lab=vdd}
T {mirror diode, driven by MG} 2350 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 -150 0 0 {name=RXA L=45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -180 0 0 {name=l133 lab=drain_a}
C {lab_pin.sym} 1120 -120 0 0 {name=l134 lab=node_a}
C {lab_pin.sym} 1100 -150 0 0 {name=l135 lab=vss}
T {lifts the MA drain near vref, so MC matches MA} 1150 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 -150 0 0 {name=RXB L=45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -180 0 0 {name=l136 lab=drain_b}
C {lab_pin.sym} 1520 -120 0 0 {name=l137 lab=node_b}
C {lab_pin.sym} 1500 -150 0 0 {name=l138 lab=vss}
T {lifts the MB drain as RXA does} 1550 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1100 50 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 20 0 0 {name=l139 lab=node_a}
C {lab_pin.sym} 1080 50 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1120 80 0 0 {name=l141 lab=vss}
T {one unit} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 20 0 0 {name=R1 L=12.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -10 0 0 {name=l142 lab=node_b}
C {lab_pin.sym} 1520 50 0 0 {name=l143 lab=emitter_b}
C {lab_pin.sym} 1500 20 0 0 {name=l144 lab=vss}
T {dVbe / R1 is the PTAT part} 1550 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1500 150 0 0 {name=Q2A model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l145 lab=emitter_b}
C {lab_pin.sym} 1480 150 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1520 180 0 0 {name=l147 lab=vss}
T {eight units in parallel for dVbe = Vt ln 8} 1550 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 150 0 0 {name=Q2B model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l148 lab=emitter_b}
C {lab_pin.sym} 1580 150 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1620 180 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1700 150 0 0 {name=Q2C model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 0 {name=l151 lab=emitter_b}
C {lab_pin.sym} 1680 150 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1720 180 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1800 150 0 0 {name=Q2D model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l154 lab=emitter_b}
C {lab_pin.sym} 1780 150 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 180 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1500 300 0 0 {name=Q2E model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l157 lab=emitter_b}
C {lab_pin.sym} 1480 300 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1520 330 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1600 300 0 0 {name=Q2F model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l160 lab=emitter_b}
C {lab_pin.sym} 1580 300 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1620 330 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1700 300 0 0 {name=Q2G model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l163 lab=emitter_b}
C {lab_pin.sym} 1680 300 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1720 330 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1800 300 0 0 {name=Q2H model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l166 lab=emitter_b}
C {lab_pin.sym} 1780 300 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 330 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 20 0 0 {name=R3A L=13 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -10 0 0 {name=l169 lab=node_a}
C {lab_pin.sym} 1300 50 0 0 {name=l170 lab=tap_a}
C {lab_pin.sym} 1280 20 0 0 {name=l171 lab=vss}
T {Vbe / R3 is the CTAT part} 1330 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 150 0 0 {name=R3C L=86.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 120 0 0 {name=l172 lab=tap_a}
C {lab_pin.sym} 1300 180 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1280 150 0 0 {name=l174 lab=vss}
T {tap at 0.87 of Vbe keeps the pfet inputs saturated at 125 C} 1330 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 20 0 0 {name=R3B L=13 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -10 0 0 {name=l175 lab=node_b}
C {lab_pin.sym} 2000 50 0 0 {name=l176 lab=tap_b}
C {lab_pin.sym} 1980 20 0 0 {name=l177 lab=vss}
T {same as R3A} 2030 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 150 0 0 {name=R3D L=86.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 120 0 0 {name=l178 lab=tap_b}
C {lab_pin.sym} 2000 180 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1980 150 0 0 {name=l180 lab=vss}
T {same as R3C} 2030 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1920 -150 0 0 {name=R4 L=97.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -180 0 0 {name=l181 lab=vref}
C {lab_pin.sym} 1920 -120 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1900 -150 0 0 {name=l183 lab=vss}
T {R4/R1 = 7.9 and R4/R3 = 0.98 put vref at 1.2 V with no slope} 1950 -160 0 0 0.2 0.2 {}
T {vref = R4 (dVbe / R1 + Vbe / R3) with the branch current set by the loop (Banba)} 1060 420 0 0 0.2 0.2 {}
T {W0p68 pnps rather than W3p40: the small emitters charge in a few ns at start-up} 1060 440 0 0 0.2 0.2 {}
T {every resistor is xhigh_po of one width, so the ratios hold over the res corners} 1060 460 0 0 0.2 0.2 {}
C {capa.sym} 2300 -150 0 0 {name=CW_pbias value=3f m=1}
C {lab_pin.sym} 2300 -180 0 0 {name=l184 lab=pbias}
C {lab_pin.sym} 2300 -120 0 0 {name=l185 lab=vss}
T {wire estimate} 2320 -160 0 0 0.2 0.2 {}
C {capa.sym} 1220 -250 0 0 {name=CW_drain_a value=1f m=1}
C {lab_pin.sym} 1220 -280 0 0 {name=l186 lab=drain_a}
C {lab_pin.sym} 1220 -220 0 0 {name=l187 lab=vss}
T {wire estimate} 1240 -260 0 0 0.2 0.2 {}
C {capa.sym} 1620 -250 0 0 {name=CW_drain_b value=1f m=1}
C {lab_pin.sym} 1620 -280 0 0 {name=l188 lab=drain_b}
C {lab_pin.sym} 1620 -220 0 0 {name=l189 lab=vss}
T {wire estimate} 1640 -260 0 0 0.2 0.2 {}
C {capa.sym} 1220 60 0 0 {name=CW_node_a value=2f m=1}
C {lab_pin.sym} 1220 30 0 0 {name=l190 lab=node_a}
C {lab_pin.sym} 1220 90 0 0 {name=l191 lab=vss}
T {wire estimate} 1240 50 0 0 0.2 0.2 {}
C {capa.sym} 1620 60 0 0 {name=CW_node_b value=2f m=1}
C {lab_pin.sym} 1620 30 0 0 {name=l192 lab=node_b}
C {lab_pin.sym} 1620 90 0 0 {name=l193 lab=vss}
T {wire estimate} 1640 50 0 0 0.2 0.2 {}
C {capa.sym} 1950 320 0 0 {name=CW_emitter_b value=2f m=1}
C {lab_pin.sym} 1950 290 0 0 {name=l194 lab=emitter_b}
C {lab_pin.sym} 1950 350 0 0 {name=l195 lab=vss}
T {wire estimate} 1970 310 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=CW_tap_a value=1f m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l196 lab=tap_a}
C {lab_pin.sym} 1400 230 0 0 {name=l197 lab=vss}
T {wire estimate} 1420 190 0 0 0.2 0.2 {}
C {capa.sym} 2100 200 0 0 {name=CW_tap_b value=1f m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l198 lab=tap_b}
C {lab_pin.sym} 2100 230 0 0 {name=l199 lab=vss}
T {wire estimate} 2120 190 0 0 0.2 0.2 {}
C {capa.sym} 2020 -180 0 0 {name=CW_vref value=2f m=1}
C {lab_pin.sym} 2020 -210 0 0 {name=l200 lab=vref}
C {lab_pin.sym} 2020 -150 0 0 {name=l201 lab=vss}
T {wire estimate} 2040 -190 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} 2560 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=MT L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -270 0 0 {name=l202 lab=tail}
C {lab_pin.sym} 2580 -300 0 0 {name=l203 lab=vbp}
C {lab_pin.sym} 2620 -330 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 2620 -300 0 0 {name=l205 lab=vdd}
T {1/4 of MP4, 5 uA tail} 2650 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -150 0 0 {name=MIA L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -120 0 0 {name=l206 lab=amp_diode}
C {lab_pin.sym} 2580 -150 0 0 {name=l207 lab=tap_a}
C {lab_pin.sym} 2620 -180 0 0 {name=l208 lab=tail}
C {lab_pin.sym} 2620 -150 0 0 {name=l209 lab=vdd}
T {lvt inputs leave the tail saturated at 1.71 V and -40 C} 2650 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -150 0 0 {name=MIB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -120 0 0 {name=l210 lab=amp_out}
C {lab_pin.sym} 2980 -150 0 0 {name=l211 lab=tap_b}
C {lab_pin.sym} 3020 -180 0 0 {name=l212 lab=tail}
C {lab_pin.sym} 3020 -150 0 0 {name=l213 lab=vdd}
T {same as MIA} 3050 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MLA L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l214 lab=amp_diode}
C {lab_pin.sym} 2580 0 0 0 {name=l215 lab=amp_diode}
C {lab_pin.sym} 2620 30 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l217 lab=vss}
T {L 2 loads for gain} 2650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MLB L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l218 lab=amp_out}
C {lab_pin.sym} 2980 0 0 0 {name=l219 lab=amp_diode}
C {lab_pin.sym} 3020 30 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l221 lab=vss}
T {same as MLA} 3050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=MG L=2 W=6.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 0 {name=l222 lab=pbias}
C {lab_pin.sym} 2980 150 0 0 {name=l223 lab=amp_out}
C {lab_pin.sym} 3020 180 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 3020 150 0 0 {name=l225 lab=vss}
T {current density of MLA, so amp_out sits at amp_diode} 3050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 150 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 120 0 0 {name=l226 lab=amp_out}
C {lab_pin.sym} 2800 180 0 0 {name=l227 lab=amp_diode}
T {0.1 pF to the diode: the output follows it as the tail comes up} 2830 140 0 0 0.2 0.2 {}
C {capa.sym} 2750 -250 0 0 {name=CW_tail value=1f m=1}
C {lab_pin.sym} 2750 -280 0 0 {name=l228 lab=tail}
C {lab_pin.sym} 2750 -220 0 0 {name=l229 lab=vss}
T {wire estimate} 2770 -260 0 0 0.2 0.2 {}
C {capa.sym} 2700 60 0 0 {name=CW_amp_diode value=2f m=1}
C {lab_pin.sym} 2700 30 0 0 {name=l230 lab=amp_diode}
C {lab_pin.sym} 2700 90 0 0 {name=l231 lab=vss}
T {wire estimate} 2720 50 0 0 0.2 0.2 {}
C {capa.sym} 3150 60 0 0 {name=CW_amp_out value=2f m=1}
C {lab_pin.sym} 3150 30 0 0 {name=l232 lab=amp_out}
C {lab_pin.sym} 3150 90 0 0 {name=l233 lab=vss}
T {wire estimate} 3170 50 0 0 0.2 0.2 {}
T {START-UP KICK} 2560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 350 0 0 {name=MSP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 380 0 0 {name=l234 lab=kick_supply}
C {lab_pin.sym} 2580 350 0 0 {name=l235 lab=enb}
C {lab_pin.sym} 2620 320 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 2620 350 0 0 {name=l237 lab=vdd}
T {kick supply only with en high} 2650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MSP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 530 0 0 {name=l238 lab=kick}
C {lab_pin.sym} 2580 500 0 0 {name=l239 lab=vref}
C {lab_pin.sym} 2620 470 0 0 {name=l240 lab=kick_supply}
C {lab_pin.sym} 2620 500 0 0 {name=l241 lab=vdd}
T {pulls kick up while vref is low} 2650 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 350 0 0 {name=MSN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 320 0 0 {name=l242 lab=kick}
C {lab_pin.sym} 2980 350 0 0 {name=l243 lab=vref}
C {lab_pin.sym} 3020 380 0 0 {name=l244 lab=kick_sense}
C {lab_pin.sym} 3020 350 0 0 {name=l245 lab=vss}
T {kick released once vref} 3050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MSN3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l246 lab=kick_sense}
C {lab_pin.sym} 2980 500 0 0 {name=l247 lab=node_a}
C {lab_pin.sym} 3020 530 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 3020 500 0 0 {name=l249 lab=vss}
T {and node_a are both up} 3050 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 650 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 620 0 0 {name=l250 lab=kick}
C {lab_pin.sym} 2980 650 0 0 {name=l251 lab=enb}
C {lab_pin.sym} 3020 680 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 3020 650 0 0 {name=l253 lab=vss}
T {holds kick low with en low} 3050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 650 0 0 {name=MEQ L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 620 0 0 {name=l254 lab=amp_out}
C {lab_pin.sym} 2580 650 0 0 {name=l255 lab=kick}
C {lab_pin.sym} 2620 680 0 0 {name=l256 lab=amp_diode}
C {lab_pin.sym} 2620 650 0 0 {name=l257 lab=vss}
T {ties amp_out to amp_diode while kicking, lvt to pass 0.8 V} 2650 640 0 0 0.2 0.2 {}
T {during the kick MG copies the tail density, so the core starts near its current and the amplifier does not wind up} 2560 750 0 0 0.2 0.2 {}
C {capa.sym} 3150 420 0 0 {name=CW_kick value=1f m=1}
C {lab_pin.sym} 3150 390 0 0 {name=l258 lab=kick}
C {lab_pin.sym} 3150 450 0 0 {name=l259 lab=vss}
T {wire estimate} 3170 410 0 0 0.2 0.2 {}
C {capa.sym} 2750 420 0 0 {name=CW_kick_supply value=1f m=1}
C {lab_pin.sym} 2750 390 0 0 {name=l260 lab=kick_supply}
C {lab_pin.sym} 2750 450 0 0 {name=l261 lab=vss}
T {wire estimate} 2770 410 0 0 0.2 0.2 {}
C {capa.sym} 3150 570 0 0 {name=CW_kick_sense value=1f m=1}
C {lab_pin.sym} 3150 540 0 0 {name=l262 lab=kick_sense}
C {lab_pin.sym} 3150 600 0 0 {name=l263 lab=vss}
T {wire estimate} 3170 560 0 0 0.2 0.2 {}
T {BUFFER} 3460 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=MBP L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 0 {name=l264 lab=buffer_bias}
C {lab_pin.sym} 3480 -300 0 0 {name=l265 lab=pbias}
C {lab_pin.sym} 3520 -330 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 3520 -300 0 0 {name=l267 lab=vdd}
T {half-width copy of MA biases the buffer from the core} 3550 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -150 0 0 {name=MBN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -180 0 0 {name=l268 lab=buffer_bias}
C {lab_pin.sym} 3480 -150 0 0 {name=l269 lab=buffer_bias}
C {lab_pin.sym} 3520 -120 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 3520 -150 0 0 {name=l271 lab=vss}
T {buffer bias diode} 3550 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 150 0 0 {name=MBT L=1 W=4.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 120 0 0 {name=l272 lab=buffer_tail}
C {lab_pin.sym} 3480 150 0 0 {name=l273 lab=buffer_bias}
C {lab_pin.sym} 3520 180 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 3520 150 0 0 {name=l275 lab=vss}
T {14 uA tail} 3550 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MBA L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l276 lab=buffer_diode}
C {lab_pin.sym} 3480 0 0 0 {name=l277 lab=vpre}
C {lab_pin.sym} 3520 30 0 0 {name=l278 lab=buffer_tail}
C {lab_pin.sym} 3520 0 0 0 {name=l279 lab=vss}
T {small inputs keep the kick-back on vref low} 3550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=MBB L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 0 {name=l280 lab=buffer_out}
C {lab_pin.sym} 3880 0 0 0 {name=l281 lab=vref}
C {lab_pin.sym} 3920 30 0 0 {name=l282 lab=buffer_tail}
C {lab_pin.sym} 3920 0 0 0 {name=l283 lab=vss}
T {same as MBA} 3950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -450 0 0 {name=MBLA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -420 0 0 {name=l284 lab=buffer_diode}
C {lab_pin.sym} 3880 -450 0 0 {name=l285 lab=buffer_diode}
C {lab_pin.sym} 3920 -480 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 3920 -450 0 0 {name=l287 lab=vdd}
T {lvt loads for headroom at 1.71 V} 3950 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -300 0 0 {name=MBLB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -270 0 0 {name=l288 lab=buffer_out}
C {lab_pin.sym} 3880 -300 0 0 {name=l289 lab=buffer_diode}
C {lab_pin.sym} 3920 -330 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 3920 -300 0 0 {name=l291 lab=vdd}
T {same as MBLA} 3950 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -300 0 0 {name=MPO L=0.5 W=2 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 -270 0 0 {name=l292 lab=vpre}
C {lab_pin.sym} 4280 -300 0 0 {name=l293 lab=buffer_out}
C {lab_pin.sym} 4320 -330 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 4320 -300 0 0 {name=l295 lab=vdd}
T {three MBLB units at the density of MBLB} 4350 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -150 0 0 {name=MBS L=1 W=6.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -180 0 0 {name=l296 lab=vpre}
C {lab_pin.sym} 4280 -150 0 0 {name=l297 lab=buffer_bias}
C {lab_pin.sym} 4320 -120 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 4320 -150 0 0 {name=l299 lab=vss}
T {22 uA pull-down, damps the preset overshoot} 4350 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4320 50 0 0 {name=RZ L=10 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4320 20 0 0 {name=l300 lab=buffer_out}
C {lab_pin.sym} 4320 80 0 0 {name=l301 lab=buffer_zero}
C {lab_pin.sym} 4300 50 0 0 {name=l302 lab=vss}
T {zero near the output pole with the loop capacitor on} 4350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 200 0 0 {name=CC2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4320 170 0 0 {name=l303 lab=buffer_zero}
C {lab_pin.sym} 4320 230 0 0 {name=l304 lab=vpre}
T {Miller capacitor, about 80 fF} 4350 190 0 0 0.2 0.2 {}
T {vpre feeds the lpf preset switch and its inverter, and charges 0.5 pF from 0.6 V to 5 mV in 30 ns} 3460 300 0 0 0.2 0.2 {}
C {capa.sym} 3650 -100 0 0 {name=CW_buffer_bias value=2f m=1}
C {lab_pin.sym} 3650 -130 0 0 {name=l305 lab=buffer_bias}
C {lab_pin.sym} 3650 -70 0 0 {name=l306 lab=vss}
T {wire estimate} 3670 -110 0 0 0.2 0.2 {}
C {capa.sym} 3650 200 0 0 {name=CW_buffer_tail value=1f m=1}
C {lab_pin.sym} 3650 170 0 0 {name=l307 lab=buffer_tail}
C {lab_pin.sym} 3650 230 0 0 {name=l308 lab=vss}
T {wire estimate} 3670 190 0 0 0.2 0.2 {}
C {capa.sym} 4050 -400 0 0 {name=CW_buffer_diode value=1f m=1}
C {lab_pin.sym} 4050 -430 0 0 {name=l309 lab=buffer_diode}
C {lab_pin.sym} 4050 -370 0 0 {name=l310 lab=vss}
T {wire estimate} 4070 -410 0 0 0.2 0.2 {}
C {capa.sym} 4050 -250 0 0 {name=CW_buffer_out value=2f m=1}
C {lab_pin.sym} 4050 -280 0 0 {name=l311 lab=buffer_out}
C {lab_pin.sym} 4050 -220 0 0 {name=l312 lab=vss}
T {wire estimate} 4070 -260 0 0 0.2 0.2 {}
C {capa.sym} 4450 100 0 0 {name=CW_buffer_zero value=1f m=1}
C {lab_pin.sym} 4450 70 0 0 {name=l313 lab=buffer_zero}
C {lab_pin.sym} 4450 130 0 0 {name=l314 lab=vss}
T {wire estimate} 4470 90 0 0 0.2 0.2 {}
T {PRESET DISABLE} 3460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 550 0 0 {name=MOB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 520 0 0 {name=l315 lab=amp_out}
C {lab_pin.sym} 3480 550 0 0 {name=l316 lab=enb}
C {lab_pin.sym} 3520 580 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 3520 550 0 0 {name=l318 lab=vss}
T {amp_out low} 3550 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 550 0 0 {name=MOC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 580 0 0 {name=l319 lab=buffer_out}
C {lab_pin.sym} 3780 550 0 0 {name=l320 lab=en}
C {lab_pin.sym} 3820 520 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 3820 550 0 0 {name=l322 lab=vdd}
T {MPO off} 3850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 550 0 0 {name=MOD L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 580 0 0 {name=l323 lab=buffer_diode}
C {lab_pin.sym} 4080 550 0 0 {name=l324 lab=en}
C {lab_pin.sym} 4120 520 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 4120 550 0 0 {name=l326 lab=vdd}
T {buffer mirror off} 4150 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 550 0 0 {name=MOE L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 580 0 0 {name=l327 lab=vpre}
C {lab_pin.sym} 4380 550 0 0 {name=l328 lab=en}
C {lab_pin.sym} 4420 520 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 4420 550 0 0 {name=l330 lab=vdd}
T {vpre at vdd} 4450 540 0 0 0.2 0.2 {}
T {en low holds vpre at vdd rather than at vss, so the lvt MPO sees no drain voltage and does not leak when hot} 3460 650 0 0 0.2 0.2 {}
