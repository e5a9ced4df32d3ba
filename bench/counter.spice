counter bench: E-TSPC counter on the injection mux and the first stages of an open ring, fb from the ring's third stage, one ratio at one input frequency

.param nsel1=1 nsel0=1 count=8 period=1n
.param launch={(4*count+1.35)*period}
.param tstep={period/40}

* SUPPLIES
* The counter has its own supply so that its power can be read apart.
vring vdd 0 {vdd}
vcount vcount 0 {vdd}

* CLOCK
* fb comes from the ring's own third stage, band 0 at the top of the control
* window, so that it has the ring's fastest edges at every corner and
* temperature. Two stages shape its input from a pulse through 500 ohm. The
* mux's ref input has a chain of its own, so that fb carries the core's loads
* alone, and the mux output follows the source whichever input sel picks.
vclock clock_src 0 pulse(0 {vdd} {0.25*period} {0.2*period} {0.2*period} {0.3*period} {period})
rclock clock_src drive 500
xdrive1 drive drive1 vbn_drive vbp_drive 0 0 0 vdd 0 dstage
xdrive2 drive1 drive2 vbn_drive vbp_drive 0 0 0 vdd 0 dstage
xstage3 drive2 fb vbn vbp 0 0 0 vdd 0 dstage
rref clock_src ref_drive 500
xref1 ref_drive ref1 vbn_drive vbp_drive 0 0 0 vdd 0 dstage
xref2 ref1 ref2 vbn_drive vbp_drive 0 0 0 vdd 0 dstage
xref3 ref2 ref vbn_drive vbp_drive 0 0 0 vdd 0 dstage

* RING, NOT CLOSED
xmux ref fb sel selb mux vdd 0 injmux
xstage1 mux d1 vbn vbp 0 0 0 vdd 0 dstage
xstage2 d1 d2 vbn vbp 0 0 0 vdd 0 dstage
xbias vctrl idl 0 vbn vbp vdd 0 dlbias
xbias_drive vctrl idl_drive 0 vbn_drive vbp_drive vdd 0 dlbias

* Band 0 at the top of the control window gives the ring's fastest edges.
vvctrl vctrl_src 0 1.2
rvctrl vctrl_src vctrl 1k
xridl vring_idl idl 0 sky130_fd_pr__res_xhigh_po_0p35 L=7.2 mult=1 m=1
xridl_drive vring_idl idl_drive 0 sky130_fd_pr__res_xhigh_po_0p35 L=7.2 mult=1 m=1
vidl vring_idl 0 {vdd}

* DEVICE UNDER TEST
* The counter runs through its supply switch, held on, so that the switch's
* drop and its clamps' load are in every run.
xdut fb mux d1 nsel1 nsel0 start sel selb gate tc count_vdd 0 etspc_counter
xswitch stop sel selb gate tc count_vdd vcount 0 counter_switch
vstop stop 0 0

* CONTROLS
* The counter runs free for 4 N + 1 cycles, then start rises and it runs
* 3 N + 3 cycles more.
vnsel1 nsel1_src 0 {nsel1*vdd}
vnsel0 nsel0_src 0 {nsel0*vdd}
rnsel1 nsel1_src nsel1 1k
rnsel0 nsel0_src nsel0 1k
vstart start_src 0 pwl(0 0 {launch} 0 {launch+100p} {vdd})
rstart start_src start 1k

* LOADS
* fb carries what the core hangs on it: the injection mux, the counter, the
* PFD's fb input, the clock buffer's input and the wire of the delay line and
* the core. The PFD and the buffer are their input stages, the devices of
* pfd and clkbuf whose gate is on fb, each into its next stage's gates and
* wire, since the whole cells would treble the run time.
xpfd_fb_p fckb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xpfd_fb_px fckb vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xpfd_fb_n fckb fb pfd_fb_m 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xpfd_fb_nx pfd_fb_m vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xpfd_fck_p fck fckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 mult=1 m=1
xpfd_fck_n fck fckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 mult=1 m=1
cwire_fckb fckb 0 0.2f
xbuf_in_p inb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.95 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 nrd=0.3053 nrs=0.3053 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_in_n inb fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 nrd=0.5577 nrs=0.5577 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_next_p buf_next inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.8 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 nrd=0.07632 nrs=0.07632 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_next_n buf_next inb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 mult=1 m=1
cwire_inb inb 0 5f
cwire_fb fb 0 7f

* The ring nets have the delay line's wire estimates, and d2 the third
* stage's input. gate carries the PFD's gate input and tc the logic's.
cwire_ref ref 0 3f
cwire_mux mux 0 3f
cwire_d1 d1 0 3f
cwire_d2 d2 0 2f
cload_d2 d2 0 15f
cload_gate gate 0 9f
cwire_vbn vbn 0 10f
cwire_vbp vbp 0 10f
cwire_drive_vbn vbn_drive 0 10f
cwire_drive_vbp vbp_drive 0 10f
cload_tc tc 0 5f

.tran {tstep} {(7*count+4)*period} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
save v(fb) v(mux) v(d1) v(sel) v(selb) v(gate) v(tc) v(start) i(vcount)
run
let fb = v(fb)
let mux = v(mux)
let d1 = v(d1)
let sel = v(sel)
let selb = v(selb)
let gate = v(gate)
let tc = v(tc)
let start = v(start)
let supply_current = -i(vcount)
wrdata counter.txt fb mux d1 sel selb gate tc start supply_current
.endc

.end
