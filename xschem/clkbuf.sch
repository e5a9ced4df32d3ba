v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -500 -600 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=clearb}
C {opin.sym} -300 -600 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -550 0 0 {name=p6 lab=vss}
T {INPUT INVERTER} -600 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -200 0 0 {name=MPI L=0.35 W=0.95 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -170 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -620 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} -580 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MNI L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -620 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} -580 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 0 0 0 {name=l8 lab=vss}
T {fb drives this inverter alone, so the ring's load stays the same whatever en and the latches hold} -660 100 0 0 0.2 0.2 {}
T {fb's edges are slow, so this threshold sets the duty; an lvt pfet, as in the ring's stages, holds it over temperature} -660 120 0 0 0.2 0.2 {}
T {L = 0.35 um is the lvt minimum; 0.95 over 0.52 um centres the duty at every corner in 0.42 um2 of gate} -660 140 0 0 0.2 0.2 {}
C {capa.sym} -500 200 0 0 {name=CW_inb value=5f m=1}
C {lab_pin.sym} -500 170 0 0 {name=l9 lab=inb}
C {lab_pin.sym} -500 230 0 0 {name=l10 lab=vss}
T {CLOCK PHASES} -300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MPL L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -170 0 0 {name=l11 lab=in_late}
C {lab_pin.sym} -320 -200 0 0 {name=l12 lab=inb}
C {lab_pin.sym} -280 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -280 -200 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNL L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l15 lab=in_late}
C {lab_pin.sym} -320 0 0 0 {name=l16 lab=inb}
C {lab_pin.sym} -280 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l18 lab=vss}
T {in_late clocks the gate NAND and every latch, so it is the strongest phase} -360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPB L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -170 0 0 {name=l19 lab=inb_late}
C {lab_pin.sym} -120 -200 0 0 {name=l20 lab=in_late}
C {lab_pin.sym} -80 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -80 -200 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l23 lab=inb_late}
C {lab_pin.sym} -120 0 0 0 {name=l24 lab=in_late}
C {lab_pin.sym} -80 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l26 lab=vss}
T {inb_late and in_last only time the latches} -160 120 0 0 0.2 0.2 {}
C {capa.sym} -300 200 0 0 {name=CW_in_late value=6f m=1}
C {lab_pin.sym} -300 170 0 0 {name=l27 lab=in_late}
C {lab_pin.sym} -300 230 0 0 {name=l28 lab=vss}
C {capa.sym} -100 200 0 0 {name=CW_inb_late value=4f m=1}
C {lab_pin.sym} -100 170 0 0 {name=l29 lab=inb_late}
C {lab_pin.sym} -100 230 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l31 lab=in_last}
C {lab_pin.sym} 80 600 0 0 {name=l32 lab=inb_late}
C {lab_pin.sym} 120 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l35 lab=in_last}
C {lab_pin.sym} 80 800 0 0 {name=l36 lab=inb_late}
C {lab_pin.sym} 120 830 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 120 800 0 0 {name=l38 lab=vss}
C {capa.sym} 100 1000 0 0 {name=CW_in_last value=4f m=1}
C {lab_pin.sym} 100 970 0 0 {name=l39 lab=in_last}
C {lab_pin.sym} 100 1030 0 0 {name=l40 lab=vss}
T {FRONT LATCH} 300 470 0 0 0.2 0.2 {}
T {open while in is low, and only once the master has shut: inb_late opens the nfet side and in_last the pfet side} 240 1200 0 0 0.2 0.2 {}
T {en is not timed to fb; a value caught changing as in rises has half a period to settle before the master shuts, and the master's output another half before the slave shuts} 240 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPA1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l41 lab=front_p}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=en}
C {lab_pin.sym} 320 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MPA2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l45 lab=front_b}
C {lab_pin.sym} 280 700 0 0 {name=l46 lab=in_last}
C {lab_pin.sym} 320 670 0 0 {name=l47 lab=front_p}
C {lab_pin.sym} 320 700 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNA2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l49 lab=front_b}
C {lab_pin.sym} 280 800 0 0 {name=l50 lab=inb_late}
C {lab_pin.sym} 320 830 0 0 {name=l51 lab=front_n}
C {lab_pin.sym} 320 800 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNA1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l53 lab=front_n}
C {lab_pin.sym} 280 900 0 0 {name=l54 lab=en}
C {lab_pin.sym} 320 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPF L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l57 lab=front}
C {lab_pin.sym} 480 600 0 0 {name=l58 lab=front_b}
C {lab_pin.sym} 520 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNF L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l61 lab=front}
C {lab_pin.sym} 480 800 0 0 {name=l62 lab=front_b}
C {lab_pin.sym} 520 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPG1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l65 lab=front_pg}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=front}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MPG2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l69 lab=front_b}
C {lab_pin.sym} 780 700 0 0 {name=l70 lab=inb}
C {lab_pin.sym} 820 670 0 0 {name=l71 lab=front_pg}
C {lab_pin.sym} 820 700 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNG2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l73 lab=front_b}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=in_late}
C {lab_pin.sym} 820 830 0 0 {name=l75 lab=front_ng}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNG1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l77 lab=front_ng}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=front}
C {lab_pin.sym} 820 930 0 0 {name=l79 lab=front_nc}
C {lab_pin.sym} 820 900 0 0 {name=l80 lab=vss}
C {capa.sym} 300 1100 0 0 {name=CW_front_b value=4f m=1}
C {lab_pin.sym} 300 1070 0 0 {name=l81 lab=front_b}
C {lab_pin.sym} 300 1130 0 0 {name=l82 lab=vss}
C {capa.sym} 500 1100 0 0 {name=CW_front value=4f m=1}
C {lab_pin.sym} 500 1070 0 0 {name=l83 lab=front}
C {lab_pin.sym} 500 1130 0 0 {name=l84 lab=vss}
T {CLEAR} 100 -330 0 0 0.2 0.2 {}
T {clearb low holds the master and the slave at zero, so a ring stopped with in high cannot hold clk_out high} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 0 {name=l85 lab=clear}
C {lab_pin.sym} 80 -200 0 0 {name=l86 lab=clearb}
C {lab_pin.sym} 120 -230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 120 -200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l89 lab=clear}
C {lab_pin.sym} 80 0 0 0 {name=l90 lab=clearb}
C {lab_pin.sym} 120 30 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l92 lab=vss}
C {capa.sym} 100 200 0 0 {name=CW_clear value=4f m=1}
C {lab_pin.sym} 100 170 0 0 {name=l93 lab=clear}
C {lab_pin.sym} 100 230 0 0 {name=l94 lab=vss}
T {MASTER LATCH} 300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPM1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l95 lab=master_p}
C {lab_pin.sym} 280 -200 0 0 {name=l96 lab=front}
C {lab_pin.sym} 320 -230 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPM2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l99 lab=master_b}
C {lab_pin.sym} 280 -100 0 0 {name=l100 lab=inb_late}
C {lab_pin.sym} 320 -130 0 0 {name=l101 lab=master_p}
C {lab_pin.sym} 320 -100 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNM2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l103 lab=master_b}
C {lab_pin.sym} 280 0 0 0 {name=l104 lab=in_late}
C {lab_pin.sym} 320 30 0 0 {name=l105 lab=master_n}
C {lab_pin.sym} 320 0 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNM1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l107 lab=master_n}
C {lab_pin.sym} 280 100 0 0 {name=l108 lab=front}
C {lab_pin.sym} 320 130 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPK1 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=l111 lab=master_pk}
C {lab_pin.sym} 480 -200 0 0 {name=l112 lab=clear}
C {lab_pin.sym} 520 -230 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 520 -200 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPK2 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l115 lab=master}
C {lab_pin.sym} 480 -100 0 0 {name=l116 lab=master_b}
C {lab_pin.sym} 520 -130 0 0 {name=l117 lab=master_pk}
C {lab_pin.sym} 520 -100 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNK1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l119 lab=master}
C {lab_pin.sym} 480 0 0 0 {name=l120 lab=master_b}
C {lab_pin.sym} 520 30 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=MNK2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 0 {name=l123 lab=master}
C {lab_pin.sym} 630 0 0 0 {name=l124 lab=clear}
C {lab_pin.sym} 670 30 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 670 0 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPH1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l127 lab=master_ph}
C {lab_pin.sym} 780 -200 0 0 {name=l128 lab=master}
C {lab_pin.sym} 820 -230 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPH2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l131 lab=master_b}
C {lab_pin.sym} 780 -100 0 0 {name=l132 lab=in_late}
C {lab_pin.sym} 820 -130 0 0 {name=l133 lab=master_ph}
C {lab_pin.sym} 820 -100 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNH2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l135 lab=master_b}
C {lab_pin.sym} 780 0 0 0 {name=l136 lab=inb}
C {lab_pin.sym} 820 30 0 0 {name=l137 lab=master_nh}
C {lab_pin.sym} 820 0 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNH1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l139 lab=master_nh}
C {lab_pin.sym} 780 100 0 0 {name=l140 lab=master}
C {lab_pin.sym} 820 130 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l142 lab=vss}
T {open while in is high, shut by in_late on the nfet side and inb_late on the pfet side} 240 220 0 0 0.2 0.2 {}
T {2 um pfets over 1 um nfets in every latch: with minimum devices on the wire estimates, a latch caught mid-change at ss took hundreds of ps to settle} 240 240 0 0 0.2 0.2 {}
T {keepers at half that, since they are clocked} 240 260 0 0 0.2 0.2 {}
C {capa.sym} 300 300 0 0 {name=CW_master_b value=4f m=1}
C {lab_pin.sym} 300 270 0 0 {name=l143 lab=master_b}
C {lab_pin.sym} 300 330 0 0 {name=l144 lab=vss}
C {capa.sym} 500 300 0 0 {name=CW_master value=4f m=1}
C {lab_pin.sym} 500 270 0 0 {name=l145 lab=master}
C {lab_pin.sym} 500 330 0 0 {name=l146 lab=vss}
T {SLAVE LATCH} 1000 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPS1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l147 lab=slave_p}
C {lab_pin.sym} 980 -200 0 0 {name=l148 lab=master}
C {lab_pin.sym} 1020 -230 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPS2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l151 lab=slave_b}
C {lab_pin.sym} 980 -100 0 0 {name=l152 lab=in_late}
C {lab_pin.sym} 1020 -130 0 0 {name=l153 lab=slave_p}
C {lab_pin.sym} 1020 -100 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNS3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l155 lab=slave_b}
C {lab_pin.sym} 980 0 0 0 {name=l156 lab=inb}
C {lab_pin.sym} 1020 30 0 0 {name=l157 lab=slave_n2}
C {lab_pin.sym} 1020 0 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNS2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l159 lab=slave_n2}
C {lab_pin.sym} 980 100 0 0 {name=l160 lab=inb_late}
C {lab_pin.sym} 1020 130 0 0 {name=l161 lab=slave_n1}
C {lab_pin.sym} 1020 100 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNS1 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l163 lab=slave_n1}
C {lab_pin.sym} 980 200 0 0 {name=l164 lab=master}
C {lab_pin.sym} 1020 230 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPU1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l167 lab=slave_pu}
C {lab_pin.sym} 1180 -200 0 0 {name=l168 lab=clear}
C {lab_pin.sym} 1220 -230 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPU2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l171 lab=slave}
C {lab_pin.sym} 1180 -100 0 0 {name=l172 lab=slave_b}
C {lab_pin.sym} 1220 -130 0 0 {name=l173 lab=slave_pu}
C {lab_pin.sym} 1220 -100 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNU1 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l175 lab=slave}
C {lab_pin.sym} 1180 0 0 0 {name=l176 lab=slave_b}
C {lab_pin.sym} 1220 30 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MNU2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l179 lab=slave}
C {lab_pin.sym} 1330 0 0 0 {name=l180 lab=clear}
C {lab_pin.sym} 1370 30 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1370 0 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPT1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=l183 lab=slave_pt}
C {lab_pin.sym} 1480 -200 0 0 {name=l184 lab=slave}
C {lab_pin.sym} 1520 -230 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1520 -200 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MPT2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 0 {name=l187 lab=slave_b}
C {lab_pin.sym} 1480 -100 0 0 {name=l188 lab=inb}
C {lab_pin.sym} 1520 -130 0 0 {name=l189 lab=slave_pt}
C {lab_pin.sym} 1520 -100 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNT2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l191 lab=slave_b}
C {lab_pin.sym} 1480 0 0 0 {name=l192 lab=in_late}
C {lab_pin.sym} 1520 30 0 0 {name=l193 lab=slave_nt}
C {lab_pin.sym} 1520 0 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNT1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l195 lab=slave_nt}
C {lab_pin.sym} 1480 100 0 0 {name=l196 lab=slave}
C {lab_pin.sym} 1520 130 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l198 lab=vss}
T {the nfet side needs both inb and inb_late, so it opens after in_late has shut the NAND and shuts before in_late opens it} 940 320 0 0 0.2 0.2 {}
T {slave drives the NAND's en pair, so its NOR is the largest gate of the flop; nfets of the three-high stack at 1.2 um} 940 340 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=CW_slave_b value=4f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l199 lab=slave_b}
C {lab_pin.sym} 1000 430 0 0 {name=l200 lab=vss}
C {capa.sym} 1200 400 0 0 {name=CW_slave value=5f m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l201 lab=slave}
C {lab_pin.sym} 1200 430 0 0 {name=l202 lab=vss}
T {GATE NAND} 1700 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MP1 L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 0 {name=l203 lab=n1}
C {lab_pin.sym} 1680 -200 0 0 {name=l204 lab=in_late}
C {lab_pin.sym} 1720 -230 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1720 -200 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -170 0 0 {name=l207 lab=n1}
C {lab_pin.sym} 1830 -200 0 0 {name=l208 lab=slave}
C {lab_pin.sym} 1870 -230 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1870 -200 0 0 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l211 lab=n1}
C {lab_pin.sym} 1680 0 0 0 {name=l212 lab=in_late}
C {lab_pin.sym} 1720 30 0 0 {name=l213 lab=ns}
C {lab_pin.sym} 1720 0 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 0 {name=l215 lab=ns}
C {lab_pin.sym} 1680 150 0 0 {name=l216 lab=slave}
C {lab_pin.sym} 1720 180 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1720 150 0 0 {name=l218 lab=vss}
T {in_late drives the nfet next to the output; slave only moves while in_late is low, so its pfet is minimum} 1640 230 0 0 0.2 0.2 {}
C {capa.sym} 1850 300 0 0 {name=CW_n1 value=5f m=1}
C {lab_pin.sym} 1850 270 0 0 {name=l219 lab=n1}
C {lab_pin.sym} 1850 330 0 0 {name=l220 lab=vss}
T {TAPERED INVERTERS} 2100 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MP3 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 0 {name=l221 lab=n2}
C {lab_pin.sym} 2080 -200 0 0 {name=l222 lab=n1}
C {lab_pin.sym} 2120 -230 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2120 -200 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l225 lab=n2}
C {lab_pin.sym} 2080 0 0 0 {name=l226 lab=n1}
C {lab_pin.sym} 2120 30 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -200 0 0 {name=MP4 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -170 0 0 {name=l229 lab=n3}
C {lab_pin.sym} 2330 -200 0 0 {name=l230 lab=n2}
C {lab_pin.sym} 2370 -230 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2370 -200 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 0 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -30 0 0 {name=l233 lab=n3}
C {lab_pin.sym} 2330 0 0 0 {name=l234 lab=n2}
C {lab_pin.sym} 2370 30 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2370 0 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MP5 L=0.15 W=23 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 0 {name=l237 lab=out}
C {lab_pin.sym} 2580 -200 0 0 {name=l238 lab=n3}
C {lab_pin.sym} 2620 -230 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2620 -200 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MN5 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l241 lab=out}
C {lab_pin.sym} 2580 0 0 0 {name=l242 lab=n3}
C {lab_pin.sym} 2620 30 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l244 lab=vss}
T {about 2.6 x a stage into the 100 fF clock pin, pfets sized for equal rise and fall delay} 2040 100 0 0 0.2 0.2 {}
C {capa.sym} 2220 200 0 0 {name=CW_n2 value=6f m=1}
C {lab_pin.sym} 2220 170 0 0 {name=l245 lab=n2}
C {lab_pin.sym} 2220 230 0 0 {name=l246 lab=vss}
C {capa.sym} 2470 200 0 0 {name=CW_n3 value=8f m=1}
C {lab_pin.sym} 2470 170 0 0 {name=l247 lab=n3}
C {lab_pin.sym} 2470 230 0 0 {name=l248 lab=vss}
T {FRONT LATCH CLEAR} 1000 470 0 0 0.2 0.2 {}
T {clearb low holds front_b high, so a front latch that powers up at one with in high cannot pass a pulse once clearb rises} 940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPFC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l249 lab=front_b}
C {lab_pin.sym} 980 600 0 0 {name=l250 lab=clearb}
C {lab_pin.sym} 1020 570 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l252 lab=vdd}
T {minimum: en is low and the keeper cut while clearb is low, so it fights nothing} 1060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MNFC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l253 lab=front_nc}
C {lab_pin.sym} 980 900 0 0 {name=l254 lab=clearb}
C {lab_pin.sym} 1020 930 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l256 lab=vss}
T {cuts the keeper's pull-down; twice the keeper's width so the keeper holds much as before} 1060 940 0 0 0.2 0.2 {}
