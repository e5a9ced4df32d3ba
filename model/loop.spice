PHEMUL behavioural loop, N = 8
.param vdd=1.8
.param nsel1=1
.param nsel0=1
.param band2=0
.param band1=0
.param band0=0
.param trim4=1
.param trim3=0
.param trim2=0
.param trim1=0
.param trim0=0
.param vstart=0.900
.param use_preset=0
.param tbegin=21.5n
.param tcycles=40
.param tref=10n
.param tpump={tbegin+1.5*tref}
.param tedge=250p
.param tstep={tref/1600}

* CELLS
.include model/cells/refrx.spice
.include model/cells/injmux.spice
.include model/cells/dstage.spice
.include model/cells/dlbias.spice
.include model/cells/etspc_counter.spice
.include model/cells/counter_switch.spice
.include model/cells/pfd.spice
.include model/cells/cpump.spice
.include model/cells/lpf.spice
.include model/cells/bias.spice
.include model/cells/clkbuf.spice
.include spice/delay_line.spice
.include spice/mdll_core.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_source ref_in 50

* CODES
Vnsel1 nsel1_source 0 {nsel1*vdd}
Vnsel0 nsel0_source 0 {nsel0*vdd}
Vband2 band2_source 0 {band2*vdd}
Vband1 band1_source 0 {band1*vdd}
Vband0 band0_source 0 {band0*vdd}
Vtrim4 trim4_source 0 {trim4*vdd}
Vtrim3 trim3_source 0 {trim3*vdd}
Vtrim2 trim2_source 0 {trim2*vdd}
Vtrim1 trim1_source 0 {trim1*vdd}
Vtrim0 trim0_source 0 {trim0*vdd}
Rnsel1 nsel1_source nsel1 1k
Rnsel0 nsel0_source nsel0 1k
Rband2 band2_source band2 1k
Rband1 band1_source band1 1k
Rband0 band0_source band0 1k
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* SEQUENCE
* start is launched 0.35 ns after the reference edge at the PFD and the pump
* 0.35 ns after the falling edge that follows the align compare. With use_preset set, vctrl is pulled to vpre
* until 5 ns before start, in place of its initial condition.
Vbias_en bias_en_source 0 {vdd}
Vclk_en clk_en_source 0 {vdd}
Vpreset preset_source 0 pwl(0 {use_preset*vdd} {tbegin-5n} {use_preset*vdd} {tbegin-4.9n} 0)
Vstart start_source 0 pwl(0 0 {tbegin} 0 {tbegin+100p} {vdd})
Vpump_en pump_en_source 0 pwl(0 0 {tpump} 0 {tpump+100p} {vdd})
Vstop stop_source 0 0
Rbias_en bias_en_source bias_en 1k
Rclk_en clk_en_source clk_en 1k
Rpreset preset_source preset 1k
Rstart start_source start 1k
Rpump_en pump_en_source pump_en 1k
Rstop stop_source stop 1k

* CORE
xcore ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd vss mdll_core
Cserializer clk_out vss 100f
Ctc tc vss 5f
Cearly early vss 5f
Cwin win vss 5f

* INITIAL STATE
* The mux output is held low for the operating point, so the ring starts from
* a defined state in place of its metastable point.
.ic v(vctrl)={vstart} v(xcore.mux)=0

.options method=trap
.tran {tstep} {tbegin+tcycles*tref} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Only the written vectors are kept: holding every node of the whole core
* cost about a third of the run's time.
save v(xcore.ref) v(xcore.fb) v(xcore.gate) v(pump_en) v(vctrl) v(xcore.sel) v(xcore.selb) v(xcore.mux) v(clk_out) v(xcore.d1) v(tc) i(vdd)
run
wrdata loop.txt v(xcore.ref) v(xcore.fb) v(xcore.gate) v(pump_en) v(vctrl) v(xcore.sel) v(xcore.selb) v(xcore.mux) v(clk_out) v(xcore.d1) v(tc) i(vdd)
.endc
.end
