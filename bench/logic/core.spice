logic bench: the model core phemul_loop with the logic, early from a seeded sequence once locked
.include $ROOT/model/phemul.spice
.param vdd=1.8
$PARAMETERS

* SUPPLY AND REFERENCE
$SUPPLY
Vss vss 0 0
Vref ref_source 0 pulse(0 {vdd} 5n 250p 250p 4.75n 10n)
Rref ref_source ref_in 50
Venable enable 0 pwl(0 0 100n 0 100.2n {vdd})

* REGISTER PORT AND STANDBY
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

* CORE
* The core brings the received reference out, as phemul does for its logic.
xloop ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd vss ref phemul_loop
Cserializer clk_out 0 100f

* EARLY
* The logic sees the detector's early until lock is asserted and the seeded
* sequence after it; the pump always follows the detector.
$EARLY
Bearly early_logic 0 v = v(lock) > {vdd/2} ? v(early_random) : v(early)

* LOGIC INPUTS
Ehalf half 0 vdd 0 0.5
Eref nref 0 ref half 1
Eenable nenable 0 enable half 1
Estandby nstandby 0 standby half 1
Ewr_en nwr_en 0 wr_en half 1
Ewr_addr2 nwr_addr2 0 wr_addr2 half 1
Ewr_addr1 nwr_addr1 0 wr_addr1 half 1
Ewr_addr0 nwr_addr0 0 wr_addr0 half 1
Ewr_data7 nwr_data7 0 wr_data7 half 1
Ewr_data6 nwr_data6 0 wr_data6 half 1
Ewr_data5 nwr_data5 0 wr_data5 half 1
Ewr_data4 nwr_data4 0 wr_data4 half 1
Ewr_data3 nwr_data3 0 wr_data3 half 1
Ewr_data2 nwr_data2 0 wr_data2 half 1
Ewr_data1 nwr_data1 0 wr_data1 half 1
Ewr_data0 nwr_data0 0 wr_data0 half 1
Erd_addr2 nrd_addr2 0 rd_addr2 half 1
Erd_addr1 nrd_addr1 0 rd_addr1 half 1
Erd_addr0 nrd_addr0 0 rd_addr0 half 1
Etc ntc 0 tc half 1
Eearly nearly 0 early_logic half 1
Ewin nwin 0 win half 1
Ain [nref nenable nstandby nwr_en nwr_addr2 nwr_addr1 nwr_addr0
+ nwr_data7 nwr_data6 nwr_data5 nwr_data4 nwr_data3 nwr_data2 nwr_data1 nwr_data0
+ nrd_addr2 nrd_addr1 nrd_addr0 ntc nearly nwin]
+ [dref denable dstandby dwr_en dwr_addr2 dwr_addr1 dwr_addr0
+ dwr_data7 dwr_data6 dwr_data5 dwr_data4 dwr_data3 dwr_data2 dwr_data1 dwr_data0
+ drd_addr2 drd_addr1 drd_addr0 dtc dearly dwin] sense
.model sense adc_bridge in_low=0 in_high=0
+ rise_delay={phemul_bridge_delay} fall_delay={phemul_bridge_delay}

* LOGIC
* The vectors keep the order of the wrapper's table, as in phemul.
Alogic [dref denable dstandby dwr_en dwr_addr2 dwr_addr1 dwr_addr0
+ dwr_data7 dwr_data6 dwr_data5 dwr_data4 dwr_data3 dwr_data2 dwr_data1 dwr_data0
+ drd_addr2 drd_addr1 drd_addr0 dtc dearly dwin]
+ [dnsel1 dnsel0 dband2 dband1 dband0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dbias_en dpump_en dstart dpreset dclk_en dlock dlol dcal_fail dstate2 dstate1 dstate0
+ drd_data7 drd_data6 drd_data5 drd_data4 drd_data3 drd_data2 drd_data1 drd_data0 dring_stop] logic
.model logic d_cosim simulation="$LIBRARY" delay={phemul_logic_delay}

* LOGIC OUTPUTS
* Bridges drive the core's pins from rail to rail, since the supply stays at vdd.
Aout [dnsel1 dnsel0 dband2 dband1 dband0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dbias_en dpump_en dstart dpreset dclk_en dlock dlol dcal_fail dstate2 dstate1 dstate0
+ drd_data7 drd_data6 drd_data5 drd_data4 drd_data3 drd_data2 drd_data1 drd_data0 dring_stop]
+ [nsel1 nsel0 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ bias_en pump_en start preset clk_en lock lol cal_fail state2 state1 state0
+ rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0 stop] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={phemul_logic_edge} t_fall={phemul_logic_edge}

* TERMINAL COUNT
* tc toggles a flop, so that its rate can be read from the 1 ns table.
Btc tc_level 0 v = v(tc)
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
Bstate state_code 0 v = (4*v(state2) + 2*v(state1) + v(state0)) / {vdd}
Bfail fail_level 0 v = v(cal_fail) / {vdd}

* The output is interpolated to the 1 ns print step, which is all that the
* checks read, so that long runs keep a small table. On the free-running
* ring a relative tolerance of 3e-3 with a 15 ps step took 12% fewer
* iterations than the default with a 20 ps step, and kept the ring nearer its
* curve (0.08% against 0.18% in band 7 at vpre).
.options method=trap reltol=3e-3 interp
.save v(vdd) v(enable) v(standby) v(wr_en) v(lock) v(lol)
+ v(rd_addr2) v(rd_addr1) v(rd_addr0)
+ v(rd_data7) v(rd_data6) v(rd_data5) v(rd_data4) v(rd_data3) v(rd_data2) v(rd_data1) v(rd_data0)
+ v(vctrl) v(band2) v(band1) v(band0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(state_code) v(fail_level) v(tc_half) v(early_random) v(early_logic) v(clk_en) v(clock_sum)

.control
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames
$RUN

* TABLE
let supply = v(vdd)
let state = v(state_code)
let clock = v(clock_sum)
wrdata table.txt supply v(tc_half) v(enable) v(standby) v(wr_en) v(lock) v(lol)
+ v(rd_addr2) v(rd_addr1) v(rd_addr0)
+ v(rd_data7) v(rd_data6) v(rd_data5) v(rd_data4) v(rd_data3) v(rd_data2) v(rd_data1) v(rd_data0)
+ vctrl band2 band1 band0 trim4 trim3 trim2 trim1 trim0 clk_en state clock
.endc
.end
