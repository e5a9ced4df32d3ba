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
T {in_late clocks the gate NAND and the flop, so it is as strong as the input inverter} -360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -170 0 0 {name=l19 lab=inb_late}
C {lab_pin.sym} -120 -200 0 0 {name=l20 lab=in_late}
C {lab_pin.sym} -80 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -80 -200 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l23 lab=inb_late}
C {lab_pin.sym} -120 0 0 0 {name=l24 lab=in_late}
C {lab_pin.sym} -80 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l26 lab=vss}
T {inb_late only times the latches, so minimum size} -160 120 0 0 0.2 0.2 {}
C {capa.sym} -300 200 0 0 {name=CW_in_late value=6f m=1}
C {lab_pin.sym} -300 170 0 0 {name=l27 lab=in_late}
C {lab_pin.sym} -300 230 0 0 {name=l28 lab=vss}
C {capa.sym} -100 200 0 0 {name=CW_inb_late value=4f m=1}
C {lab_pin.sym} -100 170 0 0 {name=l29 lab=inb_late}
C {lab_pin.sym} -100 230 0 0 {name=l30 lab=vss}
T {CLEAR} 100 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 0 {name=l31 lab=clear}
C {lab_pin.sym} 80 -200 0 0 {name=l32 lab=clearb}
C {lab_pin.sym} 120 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 -200 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l35 lab=clear}
C {lab_pin.sym} 80 0 0 0 {name=l36 lab=clearb}
C {lab_pin.sym} 120 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l38 lab=vss}
C {capa.sym} 100 200 0 0 {name=CW_clear value=4f m=1}
C {lab_pin.sym} 100 170 0 0 {name=l39 lab=clear}
C {lab_pin.sym} 100 230 0 0 {name=l40 lab=vss}
T {MASTER LATCH} 300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPM1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l41 lab=master_p}
C {lab_pin.sym} 280 -200 0 0 {name=l42 lab=en}
C {lab_pin.sym} 320 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPM2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l45 lab=master_b}
C {lab_pin.sym} 280 -100 0 0 {name=l46 lab=inb_late}
C {lab_pin.sym} 320 -130 0 0 {name=l47 lab=master_p}
C {lab_pin.sym} 320 -100 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l49 lab=master_b}
C {lab_pin.sym} 280 0 0 0 {name=l50 lab=in_late}
C {lab_pin.sym} 320 30 0 0 {name=l51 lab=master_n}
C {lab_pin.sym} 320 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l53 lab=master_n}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=en}
C {lab_pin.sym} 320 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPK1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=l57 lab=master_pk}
C {lab_pin.sym} 480 -200 0 0 {name=l58 lab=clear}
C {lab_pin.sym} 520 -230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 520 -200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPK2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l61 lab=master}
C {lab_pin.sym} 480 -100 0 0 {name=l62 lab=master_b}
C {lab_pin.sym} 520 -130 0 0 {name=l63 lab=master_pk}
C {lab_pin.sym} 520 -100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l65 lab=master}
C {lab_pin.sym} 480 0 0 0 {name=l66 lab=master_b}
C {lab_pin.sym} 520 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 0 {name=l69 lab=master}
C {lab_pin.sym} 630 0 0 0 {name=l70 lab=clear}
C {lab_pin.sym} 670 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 670 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPH1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l73 lab=master_ph}
C {lab_pin.sym} 780 -200 0 0 {name=l74 lab=master}
C {lab_pin.sym} 820 -230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPH2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l77 lab=master_b}
C {lab_pin.sym} 780 -100 0 0 {name=l78 lab=in_late}
C {lab_pin.sym} 820 -130 0 0 {name=l79 lab=master_ph}
C {lab_pin.sym} 820 -100 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l81 lab=master_b}
C {lab_pin.sym} 780 0 0 0 {name=l82 lab=inb}
C {lab_pin.sym} 820 30 0 0 {name=l83 lab=master_nh}
C {lab_pin.sym} 820 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l85 lab=master_nh}
C {lab_pin.sym} 780 100 0 0 {name=l86 lab=master}
C {lab_pin.sym} 820 130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l88 lab=vss}
T {open while in is high, shut by in_late on the nfet side and inb_late on the pfet side} 240 220 0 0 0.2 0.2 {}
T {pfets twice the nfets for the two-high stacks; keepers at minimum, since they are clocked} 240 240 0 0 0.2 0.2 {}
T {en is not timed to fb, so a lone latch open while in is low could be caught changing as in rises and start a late, short pulse} 240 260 0 0 0.2 0.2 {}
T {the master holds en through the low phase, and the slave passes only a value that has had half a period to settle} 240 280 0 0 0.2 0.2 {}
C {capa.sym} 300 300 0 0 {name=CW_master_b value=4f m=1}
C {lab_pin.sym} 300 270 0 0 {name=l89 lab=master_b}
C {lab_pin.sym} 300 330 0 0 {name=l90 lab=vss}
C {capa.sym} 500 300 0 0 {name=CW_master value=4f m=1}
C {lab_pin.sym} 500 270 0 0 {name=l91 lab=master}
C {lab_pin.sym} 500 330 0 0 {name=l92 lab=vss}
T {SLAVE LATCH} 1000 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l93 lab=slave_p}
C {lab_pin.sym} 980 -200 0 0 {name=l94 lab=master}
C {lab_pin.sym} 1020 -230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l97 lab=slave_b}
C {lab_pin.sym} 980 -100 0 0 {name=l98 lab=in_late}
C {lab_pin.sym} 1020 -130 0 0 {name=l99 lab=slave_p}
C {lab_pin.sym} 1020 -100 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNS3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l101 lab=slave_b}
C {lab_pin.sym} 980 0 0 0 {name=l102 lab=inb}
C {lab_pin.sym} 1020 30 0 0 {name=l103 lab=slave_n2}
C {lab_pin.sym} 1020 0 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNS2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l105 lab=slave_n2}
C {lab_pin.sym} 980 100 0 0 {name=l106 lab=inb_late}
C {lab_pin.sym} 1020 130 0 0 {name=l107 lab=slave_n1}
C {lab_pin.sym} 1020 100 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNS1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l109 lab=slave_n1}
C {lab_pin.sym} 980 200 0 0 {name=l110 lab=master}
C {lab_pin.sym} 1020 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPU1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l113 lab=slave_pu}
C {lab_pin.sym} 1180 -200 0 0 {name=l114 lab=clear}
C {lab_pin.sym} 1220 -230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPU2 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l117 lab=slave}
C {lab_pin.sym} 1180 -100 0 0 {name=l118 lab=slave_b}
C {lab_pin.sym} 1220 -130 0 0 {name=l119 lab=slave_pu}
C {lab_pin.sym} 1220 -100 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNU1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l121 lab=slave}
C {lab_pin.sym} 1180 0 0 0 {name=l122 lab=slave_b}
C {lab_pin.sym} 1220 30 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MNU2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l125 lab=slave}
C {lab_pin.sym} 1330 0 0 0 {name=l126 lab=clear}
C {lab_pin.sym} 1370 30 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1370 0 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=l129 lab=slave_pt}
C {lab_pin.sym} 1480 -200 0 0 {name=l130 lab=slave}
C {lab_pin.sym} 1520 -230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1520 -200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 0 {name=l133 lab=slave_b}
C {lab_pin.sym} 1480 -100 0 0 {name=l134 lab=inb}
C {lab_pin.sym} 1520 -130 0 0 {name=l135 lab=slave_pt}
C {lab_pin.sym} 1520 -100 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l137 lab=slave_b}
C {lab_pin.sym} 1480 0 0 0 {name=l138 lab=in_late}
C {lab_pin.sym} 1520 30 0 0 {name=l139 lab=slave_nt}
C {lab_pin.sym} 1520 0 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l141 lab=slave_nt}
C {lab_pin.sym} 1480 100 0 0 {name=l142 lab=slave}
C {lab_pin.sym} 1520 130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l144 lab=vss}
T {the nfet side needs both inb and inb_late, so it opens after in_late has shut the NAND and shuts before in_late opens it} 940 320 0 0 0.2 0.2 {}
T {slave drives the NAND's en pair, so its NOR is the largest gate of the flop; nfets of the three-high stack at 0.64 um} 940 340 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=CW_slave_b value=4f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l145 lab=slave_b}
C {lab_pin.sym} 1000 430 0 0 {name=l146 lab=vss}
C {capa.sym} 1200 400 0 0 {name=CW_slave value=5f m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l147 lab=slave}
C {lab_pin.sym} 1200 430 0 0 {name=l148 lab=vss}
T {GATE NAND} 1700 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MP1 L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 0 {name=l149 lab=n1}
C {lab_pin.sym} 1680 -200 0 0 {name=l150 lab=in_late}
C {lab_pin.sym} 1720 -230 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1720 -200 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -170 0 0 {name=l153 lab=n1}
C {lab_pin.sym} 1830 -200 0 0 {name=l154 lab=slave}
C {lab_pin.sym} 1870 -230 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1870 -200 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l157 lab=n1}
C {lab_pin.sym} 1680 0 0 0 {name=l158 lab=in_late}
C {lab_pin.sym} 1720 30 0 0 {name=l159 lab=ns}
C {lab_pin.sym} 1720 0 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 0 {name=l161 lab=ns}
C {lab_pin.sym} 1680 150 0 0 {name=l162 lab=slave}
C {lab_pin.sym} 1720 180 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1720 150 0 0 {name=l164 lab=vss}
T {in_late drives the nfet next to the output; slave only moves while in_late is low, so its pfet is minimum} 1640 230 0 0 0.2 0.2 {}
C {capa.sym} 1850 300 0 0 {name=CW_n1 value=5f m=1}
C {lab_pin.sym} 1850 270 0 0 {name=l165 lab=n1}
C {lab_pin.sym} 1850 330 0 0 {name=l166 lab=vss}
T {TAPERED INVERTERS} 2100 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MP3 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 0 {name=l167 lab=n2}
C {lab_pin.sym} 2080 -200 0 0 {name=l168 lab=n1}
C {lab_pin.sym} 2120 -230 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2120 -200 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l171 lab=n2}
C {lab_pin.sym} 2080 0 0 0 {name=l172 lab=n1}
C {lab_pin.sym} 2120 30 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -200 0 0 {name=MP4 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -170 0 0 {name=l175 lab=n3}
C {lab_pin.sym} 2330 -200 0 0 {name=l176 lab=n2}
C {lab_pin.sym} 2370 -230 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2370 -200 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 0 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -30 0 0 {name=l179 lab=n3}
C {lab_pin.sym} 2330 0 0 0 {name=l180 lab=n2}
C {lab_pin.sym} 2370 30 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2370 0 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MP5 L=0.15 W=23 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 0 {name=l183 lab=out}
C {lab_pin.sym} 2580 -200 0 0 {name=l184 lab=n3}
C {lab_pin.sym} 2620 -230 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2620 -200 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MN5 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l187 lab=out}
C {lab_pin.sym} 2580 0 0 0 {name=l188 lab=n3}
C {lab_pin.sym} 2620 30 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l190 lab=vss}
T {about 2.6 x a stage into the 100 fF clock pin, pfets sized for equal rise and fall delay} 2040 100 0 0 0.2 0.2 {}
C {capa.sym} 2220 200 0 0 {name=CW_n2 value=6f m=1}
C {lab_pin.sym} 2220 170 0 0 {name=l191 lab=n2}
C {lab_pin.sym} 2220 230 0 0 {name=l192 lab=vss}
C {capa.sym} 2470 200 0 0 {name=CW_n3 value=8f m=1}
C {lab_pin.sym} 2470 170 0 0 {name=l193 lab=n3}
C {lab_pin.sym} 2470 230 0 0 {name=l194 lab=vss}
