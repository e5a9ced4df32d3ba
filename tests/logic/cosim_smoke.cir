phemul_ctrl through d_cosim: bias step, then the band search

* Run from the repository root after make build/cosim/phemul_ctrl_cosim.so.

* INPUTS
vref ref_a 0 pulse(0 1.8 0 100p 100p 4.9n 10n)
venable enable_a 0 pwl(0 0 52n 0 52.1n 1.8)
vlow low_a 0 0
abridge [ref_a enable_a low_a] [ref enable low] adc_in
.model adc_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* LOGIC
* Input order: ref enable standby wr_en wr_addr[2:0] wr_data[7:0] rd_addr[2:0] tc early win
adut [ref enable low low low low low low low low low low low low low low low low low low low]
+ [nsel1 nsel0 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset
+ clk_en lock lol cal_fail state2 state1 state0 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 ring_stop] ctrl
.model ctrl d_cosim(simulation="build/cosim/phemul_ctrl_cosim.so" delay=10p)

* OUTPUTS AS VOLTAGES
adac [nsel1 nsel0 band2 band1 band0 bias_en preset state2 state1 state0]
+ [nsel1_a nsel0_a band2_a band1_a band0_a bias_en_a preset_a state2_a state1_a state0_a] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1p t_rise=10p t_fall=10p)

.control
set num_threads=1
tran 0.1n 400n
meas tran bias_on when v(bias_en_a)=0.5 rise=1
meas tran search_on when v(state0_a)=0.5 rise=1
meas tran bias_en_bias find v(bias_en_a) at=120n
meas tran preset_bias find v(preset_a) at=120n
meas tran state2_bias find v(state2_a) at=120n
meas tran state1_bias find v(state1_a) at=120n
meas tran state0_bias find v(state0_a) at=120n
meas tran bias_en_search find v(bias_en_a) at=300n
meas tran preset_search find v(preset_a) at=300n
meas tran state2_search find v(state2_a) at=300n
meas tran state1_search find v(state1_a) at=300n
meas tran state0_search find v(state0_a) at=300n
meas tran band2_search find v(band2_a) at=300n
meas tran band1_search find v(band1_a) at=300n
meas tran band0_search find v(band0_a) at=300n
meas tran nsel1_search find v(nsel1_a) at=300n
meas tran nsel0_search find v(nsel0_a) at=300n
let state_bias = 4 * state2_bias + 2 * state1_bias + state0_bias
let state_search = 4 * state2_search + 2 * state1_search + state0_search
let band_search = 4 * band2_search + 2 * band1_search + band0_search
let nsel_search = 2 * nsel1_search + nsel0_search
echo "bias_en rises at $&bias_on s, the search starts at $&search_on s"
echo "at 120 ns: bias_en $&bias_en_bias preset $&preset_bias state $&state_bias"
echo "at 300 ns: bias_en $&bias_en_search preset $&preset_search state $&state_search band $&band_search nsel $&nsel_search"
.endc
.end
