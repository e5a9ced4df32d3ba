jitter bench: delay line with its bias at one band and control voltage, on its loads or on their capacitance

.include $ROOT/spice/delay_line.spice

.param vctrl_set=1.2 use_vpre=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xdut ref sel selb vctrl idl 0 band2 band1 band0 mux d1 d2 fb vdd 0 delay_line

* BIAS
xbias vdd ipump idl vpre vdd 0 bias
xpump_in ipump ipump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* CONTROLS
* vctrl follows vpre in the band search, as the logic presets it there.
evctrl vctrl_src vctrl_set vpre 0 {use_vpre}
vvctrl vctrl_set 0 {(1-use_vpre)*vctrl_set}
rvctrl vctrl_src vctrl 1k
vb2 band2_src 0 {b2*vdd}
vb1 band1_src 0 {b1*vdd}
vb0 band0_src 0 {b0*vdd}
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
vsel sel_src 0 0
vselb selb_src 0 {vdd}
rsel sel_src sel 1k
rselb selb_src selb 1k
vref ref_src 0 0
rref ref_src ref 50

* LOADS
* The loads of the delay_line bench: the counter running free at N = 8 on
* fb, mux and d1 with its supply switch closed, the PFD's fb input with its
* gate low, and the clock buffer into the serializer pin. The bench connects
* them through ammeters, or puts their measured capacitance in their place.
.subckt jitter_loads fb mux d1 vdd
vhigh high 0 {vdd}
vlow low 0 0
rnsel1 high nsel1 1k
rnsel0 high nsel0 1k
rstart low start 1k
xcount fb mux d1 nsel1 nsel0 start count_sel count_selb count_gate tc count_vdd 0 etspc_counter
xswitch low count_sel count_selb count_gate tc count_vdd vdd 0 counter_switch
rgate low gate 1k
rpfd_ref low pfd_ref 50
xpfd pfd_ref fb gate up upb dn dnb early win vdd 0 pfd
rbuf_en high buf_en 1k
xbuf fb buf_en high clk_out vdd 0 clkbuf
cpin clk_out 0 100f
cwire_clk clk_out 0 2f
.ends

.ic v(fb)=0 v(d1)=0 v(d2)={vdd}

* The bias cell's first Newton step can find a singular matrix, as in the
* delay_line bench, so gmin stepping is taken from the start.
.options noopiter

.end
