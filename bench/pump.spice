pump bench: charge into a held control voltage while UP and DN pulse, with the pump disabled and enabled

vdd vdd 0 {vdd}

* LOGIC INPUTS
* Each input comes through 100 ohm into a kit inverter, as the PFD and the
* logic drive it, so each source carries the inverse of its net. The sources
* of up, upb, dn, dnb and en are written by bench/pump.tcl. The bias is on,
* the trim holds code 16 and preset is off.
r_up up_src up_in 100
xn_up up up_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_up up up_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
r_upb upb_src upb_in 100
xn_upb upb upb_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_upb upb upb_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
r_dn dn_src dn_in 100
xn_dn dn dn_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_dn dn dn_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
r_dnb dnb_src dnb_in 100
xn_dnb dnb dnb_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_dnb dnb dnb_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2

v_bias_en bias_en_src 0 0
r_bias_en bias_en_src bias_en_in 100
xn_bias_en bias_en bias_en_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_bias_en bias_en bias_en_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
r_en en_src en_in 100
xn_en en en_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_en en en_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
v_preset preset_src 0 {vdd}
r_preset preset_src preset_in 100
xn_preset preset preset_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_preset preset preset_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84

v_trim4 trim4_src 0 0
r_trim4 trim4_src trim4_in 100
xn_trim4 trim4 trim4_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_trim4 trim4 trim4_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
v_trim3 trim3_src 0 {vdd}
r_trim3 trim3_src trim3_in 100
xn_trim3 trim3 trim3_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_trim3 trim3 trim3_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
v_trim2 trim2_src 0 {vdd}
r_trim2 trim2_src trim2_in 100
xn_trim2 trim2 trim2_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_trim2 trim2 trim2_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
v_trim1 trim1_src 0 {vdd}
r_trim1 trim1_src trim1_in 100
xn_trim1 trim1 trim1_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_trim1 trim1 trim1_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
v_trim0 trim0_src 0 {vdd}
r_trim0 trim0_src trim0_in 100
xn_trim0 trim0 trim0_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_trim0 trim0 trim0_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84

* BLOCKS
xbias bias_en ipump idl vpre vdd 0 bias
xcp up upb dn dnb en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd 0 cpump
xlpf vctrl vpre preset 0 lpf

* LOADS
* idl feeds the ring's V-to-I, here a diode of its input mirror.
xn_idl idl idl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10
cw_vpre vpre 0 5f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* CONTROL VOLTAGE
* The source holds vctrl, and the charge that the pump puts into the node
* is the integral of its current.
vhold vctrl 0 dc 0.9

.options method=trap

* RUNS
* The sources and the control block are written by bench/pump.tcl.
.save i(vhold)

.end
