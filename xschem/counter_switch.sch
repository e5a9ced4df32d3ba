v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=stop}
C {iopin.sym} -280 -400 0 0 {name=p2 lab=sel}
C {iopin.sym} -220 -400 0 0 {name=p8 lab=selb}
C {iopin.sym} -160 -400 0 0 {name=p3 lab=gate}
C {iopin.sym} -40 -400 0 0 {name=p4 lab=tc}
C {opin.sym} 80 -400 0 0 {name=p5 lab=count_vdd}
C {iopin.sym} 200 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} 320 -400 0 0 {name=p7 lab=vss}
T {STOP BUFFER} -400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=Mstopinv_p L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -120 0 0 {name=l2 lab=stop_b}
C {lab_pin.sym} -380 -150 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -420 -150 0 0 {name=l4 lab=stop}
T {small, so the logic's stop net sees about 4 fF more} -340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=Mstopinv_n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l5 lab=stop_b}
C {lab_pin.sym} -380 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l8 lab=stop}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=Mstopbuf_p L=0.15 W=24.0 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -80 -120 0 0 {name=l10 lab=off}
C {lab_pin.sym} -80 -150 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -120 -150 0 0 {name=l12 lab=stop_b}
T {drives the header gate (about 1.2 pF), so count_vdd is back about 0.5 ns after stop falls} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=Mstopbuf_n L=0.15 W=12.0 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l13 lab=off}
C {lab_pin.sym} -80 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l16 lab=stop_b}
T {HEADER} 400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=Mheader L=0.15 W=800 nf=160 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -120 0 0 {name=l18 lab=count_vdd}
C {lab_pin.sym} 420 -150 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l20 lab=off}
T {W 800 um holds the counter's drop to 5 mV mean and 15 mV peak at 1 GHz, ss -40 C. At 200 um the 21 mV mean drop cost N = 7 its 1.0 GHz} 460 -160 0 0 0.2 0.2 {}
T {OUTPUT CLAMPS} 800 -300 0 0 0.4 0.4 {}
T {sel, selb, gate and tc are held low while the counter is off. selb cannot be held high,} 800 -260 0 0 0.2 0.2 {}
T {because it would forward-bias the counter's pfet drains into its unpowered well. With sel} 800 -240 0 0 0.2 0.2 {}
T {and selb both low the mux output is held low, which is safe only because the same stop} 800 -220 0 0 0.2 0.2 {}
T {has the ring's stages starved off. Left floating, selb sat at 0.5 to 0.9 V in standby.} 800 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=Mclamp_sel L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l21 lab=sel}
C {lab_pin.sym} 820 -120 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 820 -150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 780 -150 0 0 {name=l24 lab=off}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=Mclamp_selb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l39 lab=selb}
C {lab_pin.sym} 1420 -120 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1420 -150 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1380 -150 0 0 {name=l42 lab=off}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=Mclamp_gate L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 1020 -120 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1020 -150 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 980 -150 0 0 {name=l28 lab=off}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=Mclamp_tc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l29 lab=tc}
C {lab_pin.sym} 1220 -120 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1220 -150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1180 -150 0 0 {name=l32 lab=off}
T {minimum width, so the counter's outputs see under 1 fF each} 800 -80 0 0 0.2 0.2 {}
T {wire estimate} 400 100 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=CW_count_vdd value=30f m=1}
C {lab_pin.sym} 400 170 0 0 {name=l33 lab=count_vdd}
C {lab_pin.sym} 400 230 0 0 {name=l34 lab=vss}
C {capa.sym} 600 200 0 0 {name=CW_off value=20f m=1}
C {lab_pin.sym} 600 170 0 0 {name=l35 lab=off}
C {lab_pin.sym} 600 230 0 0 {name=l36 lab=vss}
C {capa.sym} 800 200 0 0 {name=CW_stop_b value=4f m=1}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=stop_b}
C {lab_pin.sym} 800 230 0 0 {name=l38 lab=vss}
