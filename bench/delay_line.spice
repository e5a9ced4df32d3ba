delay_line bench: free-running ring on its loads, one band, control voltage, supply and temperature a run

.include $ROOT/spice/delay_line.spice

.param supply={vdd} vctrl_set=1.2 b2=0 b1=0 b0=0

* SUPPLIES
* The ring has its own source so that its power can be read apart from the
* bias cell and the loads. Every source follows supply, which the drift runs
* move while vdd stays the corner's own.
vring vdd 0 {supply}
vaux vaux 0 {supply}

* DEVICE UNDER TEST
xdut ref sel selb vctrl idl 0 band2 band1 band0 mux d1 d2 fb vdd 0 delay_line

* BIAS
ven en_src 0 {supply}
ren en_src en 1k
xbias en ipump idl vpre vaux 0 bias
* ipump feeds a copy of the pump's input diode.
xpump_in ipump ipump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* CONTROLS
vvctrl vctrl_src 0 {vctrl_set}
rvctrl vctrl_src vctrl 1k
vb2 band2_src 0 {b2*supply}
vb1 band1_src 0 {b1*supply}
vb0 band0_src 0 {b0*supply}
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
vsel sel_src 0 0
vselb selb_src 0 {supply}
rsel sel_src sel 1k
rselb selb_src selb 1k
vref ref_src 0 0
rref ref_src ref 50

* LOADS
* The counter runs free at N = 8 (start low) and clocks on fb, with its
* retiming flops on mux and d1. Its sel, selb and gate stay on their own
* nets, so the ring is never injected.
vnsel nsel_src 0 {supply}
rnsel1 nsel_src nsel1 1k
rnsel0 nsel_src nsel0 1k
vstart start_src 0 0
rstart start_src start 1k
xcount fb mux d1 nsel1 nsel0 start count_sel count_selb count_gate tc count_vdd 0 etspc_counter
xswitch count_stop count_sel count_selb count_gate tc count_vdd vaux 0 counter_switch
vcount_stop count_stop 0 0

* The PFD sees fb with its gate held low.
vgate gate_src 0 0
rgate gate_src gate 1k
rpfd_ref ref_src pfd_ref 50
xpfd pfd_ref fb gate up upb dn dnb early win vaux 0 pfd

* The clock buffer drives the serializer pin.
rbuf_en en_src buf_en 1k
xbuf fb buf_en en clk_out vaux 0 clkbuf
cpin clk_out 0 100f
cwire_clk clk_out 0 2f

.ic v(fb)=0 v(d1)=0 v(d2)={vdd}

* The first Newton step of the initial solution finds the bias cell's tap_b
* singular at ss, 1.71 V, -40 C with the extracted counter, and gmin stepping
* then converges. Gmin stepping is taken from the start so that the run's
* log holds no singular matrix.
.options noopiter

* RUNS
* The control block is written by bench/delay_line.tcl, one transient a run.
* Only what it reads is saved. The list is a card rather than a save command,
* because reset after alterparam reloads the circuit and drops such a command.
.save v(fb) v(vdd) v(vpre) i(vring)

.end
