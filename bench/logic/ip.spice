logic bench: the IP model, phemul with its logic, under one case
.include $ROOT/model/phemul.spice
.param phemul_logic_library="$LIBRARY"
.param vdd=1.8
$PARAMETERS

* SUPPLY AND REFERENCE
* The reference ramps take 250 ps from rail to rail, 200 ps from 10% to 90%.
$SUPPLY
Vss vss 0 0
Vref ref_source 0 pulse(0 {vdd} 5n 250p 250p 4.75n 10n)
Rref ref_source ref_in 50
Venable enable 0 pwl(0 0 100n 0 100.2n {vdd})

* REGISTER PORT AND STANDBY
* The run's control steps alter these sources; rd_addr steps through its
* addresses once a reference cycle, half a cycle before each rising edge.
Vstandby standby 0 0
Vwr_en wr_en 0 0
Vwr_addr2 wr_addr2 0 0
Vwr_addr1 wr_addr1 0 0
Vwr_addr0 wr_addr0 0 0
Vwr_data7 wr_data7 0 0
Vwr_data6 wr_data6 0 0
Vwr_data5 wr_data5 0 0
Vwr_data4 wr_data4 0 0
Vwr_data3 wr_data3 0 0
Vwr_data2 wr_data2 0 0
Vwr_data1 wr_data1 0 0
Vwr_data0 wr_data0 0 0
$READ

* IP
x1 ref_in enable standby wr_en wr_addr2 wr_addr1 wr_addr0
+ wr_data7 wr_data6 wr_data5 wr_data4 wr_data3 wr_data2 wr_data1 wr_data0
+ rd_addr2 rd_addr1 rd_addr0
+ rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0
+ clk_out lock lol vdd vss phemul
Cserializer clk_out 0 100f

* TERMINAL COUNT
* tc toggles a flop, so that its rate can be read from the 1 ns table.
Btc tc_level 0 v = v(x1.tc)
Atc_sense [tc_level] [dtc_sense] tc_sense
.model tc_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Atc_tie dtc_tie tc_tie
.model tc_tie d_pullup load=0
Atc_toggle dtc_tie dtc_sense null null dtc_half null tc_toggle
.model tc_toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ t_load=0 clk_load=0 set_load=0 reset_load=0
Atc_out [dtc_half] [tc_half] tc_drive
.model tc_drive dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=50p t_fall=50p

* CLOCK ACTIVITY
* clk_out charges clock_sum by 1 mV a nanosecond a volt, so that each
* reference cycle of the 1 ns table shows whether the output ran.
Gclock 0 clock_sum clk_out 0 1m
Cclock clock_sum 0 1n
Rclock clock_sum 0 1T

* STOP CONDITIONS
* Run steps wait on these B sources, because in ngspice 45 a stop condition
* on a node driven by a dac_bridge only held while the node was high.
Bstate state_code 0 v = 4*v(x1.state2) + 2*v(x1.state1) + v(x1.state0)
Bfail fail_level 0 v = v(x1.cal_fail)

* The output is interpolated to the 1 ns print step, which is all that the
* checks read, so that long runs keep a small table. On the free-running
* ring a relative tolerance of 3e-3 with a 15 ps step took 12% fewer
* iterations than the default with a 20 ps step, and kept the ring nearer its
* curve (0.08% against 0.18% in band 7 at vpre).
.options method=trap reltol=3e-3 interp
.save v(vdd) v(enable) v(standby) v(wr_en) v(lock) v(lol)
+ v(rd_addr2) v(rd_addr1) v(rd_addr0)
+ v(rd_data7) v(rd_data6) v(rd_data5) v(rd_data4) v(rd_data3) v(rd_data2) v(rd_data1) v(rd_data0)
+ v(x1.vctrl) v(x1.band2) v(x1.band1) v(x1.band0)
+ v(x1.trim4) v(x1.trim3) v(x1.trim2) v(x1.trim1) v(x1.trim0)
+ v(state_code) v(fail_level) v(tc_half) v(x1.clk_en) v(clock_sum)

.control
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames
$RUN

* TABLE
let supply = v(vdd)
let vctrl = v(x1.vctrl)
let band2 = v(x1.band2)
let band1 = v(x1.band1)
let band0 = v(x1.band0)
let trim4 = v(x1.trim4)
let trim3 = v(x1.trim3)
let trim2 = v(x1.trim2)
let trim1 = v(x1.trim1)
let trim0 = v(x1.trim0)
let clk_en = v(x1.clk_en)
let state = v(state_code)
let clock = v(clock_sum)
wrdata table.txt supply v(tc_half) v(enable) v(standby) v(wr_en) v(lock) v(lol)
+ v(rd_addr2) v(rd_addr1) v(rd_addr0)
+ v(rd_data7) v(rd_data6) v(rd_data5) v(rd_data4) v(rd_data3) v(rd_data2) v(rd_data1) v(rd_data0)
+ vctrl band2 band1 band0 trim4 trim3 trim2 trim1 trim0 clk_en state clock
.endc
.end
