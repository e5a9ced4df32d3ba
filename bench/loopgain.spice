loopgain bench: pump currents into a held control voltage, and the capacitance on it

vdd vdd 0 {vdd}

* LOGIC INPUTS
* Each input comes through 100 ohm into a kit inverter, as the PFD and the
* logic drive it, so each source carries the inverse of its net. The control
* block moves the sources with alter. Every input starts off: en high, UP and
* DN off, code 0, preset off.
v_up up_src 0 {vdd}
r_up up_src up_in 100
xn_up up up_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_up up up_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
v_upb upb_src 0 0
r_upb upb_src upb_in 100
xn_upb upb upb_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_upb upb upb_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
v_dn dn_src 0 {vdd}
r_dn dn_src dn_in 100
xn_dn dn dn_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_dn dn dn_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
v_dnb dnb_src 0 0
r_dnb dnb_src dnb_in 100
xn_dnb dnb dnb_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp_dnb dnb dnb_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2

v_en en_src 0 0
r_en en_src en_in 100
xn_en en en_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_en en en_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
v_preset preset_src 0 {vdd}
r_preset preset_src preset_in 100
xn_preset preset preset_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp_preset preset preset_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84

v_trim4 trim4_src 0 {vdd}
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
xbias en ipump idl vpre vdd 0 bias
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
* The source holds vctrl for the currents and drives it with a unit AC
* voltage for the capacitance.
vhold vctrl 0 dc 0.9 ac 1

* Some held voltages give a singular matrix at the bias cell's buffer_zero in
* the first Newton step of the operating point, which gmin stepping then
* solves. Gmin stepping is taken from the start so that the log holds no
* singular matrix.
.options noopiter

* RUNS
* The control block is written by bench/loopgain.tcl.
.save i(vhold)

.end
