counter bench: E-TSPC counter on the injection mux and the first stage of an open ring, one ratio at one input frequency

.param nsel1=1 nsel0=1 count=8 period=1n
.param launch={(4*count+1.35)*period}
.param tstep={period/40}

* SUPPLIES
* The counter has its own supply so that its power can be read apart.
vring vdd 0 {vdd}
vcount vcount 0 {vdd}

* CLOCK
* A pulse with edges of a fifth of the period, through 500 ohm, stands in for
* the third stage of the ring. ref and fb of the mux are the same node, so the
* mux output follows fb whichever input sel picks.
vclock clock_src 0 pulse(0 {vdd} {0.25*period} {0.2*period} {0.2*period} {0.3*period} {period})
rclock clock_src fb 500

* RING, NOT CLOSED
xmux fb fb sel selb mux vdd 0 injmux
xstage1 mux d1 vbn vbp 0 0 0 vdd 0 dstage
xstage2 d1 d2 vbn vbp 0 0 0 vdd 0 dstage
xbias vctrl idl 0 vbn vbp vdd 0 dlbias

* Band 0 at the top of the control window gives the ring's fastest edges.
vvctrl vctrl_src 0 1.2
rvctrl vctrl_src vctrl 1k
xridl vring_idl idl 0 sky130_fd_pr__res_xhigh_po_0p35 L=7.2 mult=1 m=1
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
* Wire estimates of the ring nets as in the delay line, the third stage's
* input, the PFD's fb input and the buffer on fb, the PFD's gate input (5.5 um
* of gate in its first cut) and the logic's tc input.
cwire_fb fb 0 4f
cwire_mux mux 0 3f
cwire_d1 d1 0 3f
cwire_d2 d2 0 2f
cload_d2 d2 0 15f
cload_fb fb 0 8f
cload_gate gate 0 9f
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
