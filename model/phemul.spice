* PARAMETERS
* Typical parameters: the figures that the model bench fitted at tt (1.8 V,
* 27 C) on the schematic netlists with the extracted counter. The
* placeholders have no bench figure yet.
* A later .param line of the same name overrides any of these.

* Ring frequency (Hz) in band b at four points evenly spread over the window
* (0.6, 0.8, 1.0 and 1.2 V).
.param phemul_f0_0=739.5e6 phemul_f0_1=832.1e6 phemul_f0_2=924.3e6 phemul_f0_3=1011.1e6
.param phemul_f1_0=639.7e6 phemul_f1_1=725.5e6 phemul_f1_2=811.2e6 phemul_f1_3=891.6e6
.param phemul_f2_0=560.8e6 phemul_f2_1=639.6e6 phemul_f2_2=718.0e6 phemul_f2_3=792.1e6
.param phemul_f3_0=501.8e6 phemul_f3_1=574.6e6 phemul_f3_2=647.1e6 phemul_f3_3=715.6e6
.param phemul_f4_0=451.7e6 phemul_f4_1=518.1e6 phemul_f4_2=585.7e6 phemul_f4_3=649.5e6
.param phemul_f5_0=412.2e6 phemul_f5_1=474.2e6 phemul_f5_2=537.3e6 phemul_f5_3=596.9e6
.param phemul_f6_0=378.0e6 phemul_f6_1=435.8e6 phemul_f6_2=494.6e6 phemul_f6_3=550.6e6
.param phemul_f7_0=350.5e6 phemul_f7_1=404.5e6 phemul_f7_2=459.4e6 phemul_f7_3=511.7e6
.param phemul_vctrl_low=0.6 phemul_vctrl_high=1.2
* Placeholders
.param phemul_supply_gain=0 phemul_supply_nominal=1.8 phemul_idl_on=10u
* Wake-up after a hold at the mux (placeholders, off). The loop bench fits them
* from each run's own align step.
.param phemul_wake_gain=0 phemul_wake_run_time=1n phemul_wake_rest_time=1n
* Stage bias lag after the ring's stop (placeholder).
.param phemul_stop_time=2n

* Placeholders with no figure behind them yet
.param phemul_mux_delay=60p phemul_receiver_delay=50p phemul_buffer_delay=100p
.param phemul_buffer_resistance=300 phemul_pfd_input_delay=100p
.param phemul_logic_delay=300p phemul_logic_edge=100p phemul_bridge_delay=10p
.param phemul_output_resistance=100

* Counter
* Fitted by the loop bench at tt, N = 8, on the extracted counter.
.param phemul_counter_clock_to_q=46.7p phemul_counter_gate=46.7p phemul_counter_sel_fall=37.1p
.param phemul_counter_tc=60.7p phemul_counter_edge=172p

* PFD
* The overlap, window, offset and early point are fitted, the delays and the
* edge are placeholders. The offset and the early point come from a one-bench
* run of the model bench at tt, schematic with the extracted counter, once
* the early point had its own fit.
.param phemul_pfd_clock_to_q=20p phemul_pfd_gate=5p phemul_pfd_overlap=353p
.param phemul_pfd_window=220p phemul_pfd_output_delay=330p phemul_pfd_edge=50p
.param phemul_offset=-23.4p phemul_early_offset=-54.8p

* Pump and filter
* The headroom, preset resistance, filter leakage and start are placeholders.
.param phemul_pump_up=19.55u phemul_pump_dn16=19.61u phemul_pump_trim_step=0.0156
.param phemul_pump_leakage=-0.92p phemul_pump_headroom=0.15
.param phemul_loop_capacitor=0.599p phemul_preset_resistance=1k phemul_filter_leakage=0
.param phemul_vctrl_start=0

* Bias
* vpre is fitted, the rest are placeholders.
.param phemul_bias_current=20u phemul_vpre=1.200 phemul_vpre_resistance=2k phemul_bias_settling=10n

* Logic
* The library path is taken from the folder ngspice runs in.
.param phemul_logic_library="build/cosim/phemul_ctrl_cosim.so"

* DELAY LINE
.subckt phemul_delay_line ref sel selb vctrl idl stop band2 band1 band0 mux d1 d2 fb vdd vss
Nring ref sel selb vctrl idl stop band2 band1 band0 mux d1 d2 fb vdd vss ring
.model ring phemul_ring
+ f0_0={phemul_f0_0} f0_1={phemul_f0_1} f0_2={phemul_f0_2} f0_3={phemul_f0_3}
+ f1_0={phemul_f1_0} f1_1={phemul_f1_1} f1_2={phemul_f1_2} f1_3={phemul_f1_3}
+ f2_0={phemul_f2_0} f2_1={phemul_f2_1} f2_2={phemul_f2_2} f2_3={phemul_f2_3}
+ f3_0={phemul_f3_0} f3_1={phemul_f3_1} f3_2={phemul_f3_2} f3_3={phemul_f3_3}
+ f4_0={phemul_f4_0} f4_1={phemul_f4_1} f4_2={phemul_f4_2} f4_3={phemul_f4_3}
+ f5_0={phemul_f5_0} f5_1={phemul_f5_1} f5_2={phemul_f5_2} f5_3={phemul_f5_3}
+ f6_0={phemul_f6_0} f6_1={phemul_f6_1} f6_2={phemul_f6_2} f6_3={phemul_f6_3}
+ f7_0={phemul_f7_0} f7_1={phemul_f7_1} f7_2={phemul_f7_2} f7_3={phemul_f7_3}
+ vctrl_low={phemul_vctrl_low} vctrl_high={phemul_vctrl_high}
+ supply_gain={phemul_supply_gain} supply_nominal={phemul_supply_nominal}
+ mux_delay={phemul_mux_delay} idl_on={phemul_idl_on}
+ wake_gain={phemul_wake_gain} wake_run_time={phemul_wake_run_time} wake_rest_time={phemul_wake_rest_time}
+ stop_time={phemul_stop_time}
.ends

* RECEIVER AND CLOCK BUFFER
.subckt phemul_refrx in out vdd vss
Nbuffer in vdd out vdd vss receiver
.model receiver phemul_buffer delay={phemul_receiver_delay} output_resistance=10
.ends

.subckt phemul_clkbuf in en out vdd vss
Nbuffer in en out vdd vss buffer
.model buffer phemul_buffer delay={phemul_buffer_delay} output_resistance={phemul_buffer_resistance}
.ends

* COUNTER
.subckt phemul_etspc_counter fb mux d1 nsel1 nsel0 start sel selb gate tc vdd vss

* INPUT BRIDGES
* Each input is read against half the supply.
Ehalf half vss vdd vss 0.5
Efb nfb 0 fb half 1
Emux nmux 0 mux half 1
Ed1 nd1 0 d1 half 1
Ensel1 nnsel1 0 nsel1 half 1
Ensel0 nnsel0 0 nsel0 half 1
Estart nstart 0 start half 1
Ain [nfb nmux nd1 nnsel1 nnsel0 nstart] [dfb dmux dd1 dnsel1 dnsel0 dstart] sense
.model sense adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model flop d_dff clk_delay={phemul_counter_clock_to_q} set_delay={phemul_counter_clock_to_q}
+ reset_delay={phemul_counter_clock_to_q} ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0
.model fast_inv d_inverter rise_delay=1p fall_delay=1p input_load=0
.model fast_and d_and rise_delay=1p fall_delay=1p input_load=0

* START RETIMING
* The count is loaded with 3 on the second fb edge after start rises.
Aarm1 dstart dfb null null drun1 drun1b flop
Aarm2 drun1 dfb null null drun drunb flop
Aload [drun1 drunb] dload fast_and

* COUNT
* Next state: load 3, else wrap after N - 1 = 4 + nsel, else count up.
Ak0 dnext0 dfb null null dk0 dk0b flop
Ak1 dnext1 dfb null null dk1 dk1b flop
Ak2 dnext2 dfb null null dk2 dk2b flop
Anext0 [dk0 dk1 dk2 dnsel0 dnsel1 dload] dnext0 next0
Anext1 [dk0 dk1 dk2 dnsel0 dnsel1 dload] dnext1 next1
Anext2 [dk0 dk1 dk2 dnsel0 dnsel1 dload] dnext2 next2
.model next0 d_lut table_values="1010001010101010101010001010101011111111111111111111111111111111"
+ rise_delay=1p fall_delay=1p input_load=0
.model next1 d_lut table_values="0110011001100010011001000110011011111111111111111111111111111111"
+ rise_delay=1p fall_delay=1p input_load=0
.model next2 d_lut table_values="0001011000011010000111000001111000000000000000000000000000000000"
+ rise_delay=1p fall_delay=1p input_load=0
Alast [dk0 dk1 dk2 dnsel0 dnsel1] dlast last
.model last d_lut table_values="00001000000001000000001000000001"
+ rise_delay={phemul_counter_gate} fall_delay={phemul_counter_gate} input_load=0

* SELECT
* Set on the falling mux output at the last count, cleared on the falling d1
* that follows the injected edge. sel falls later than selb rises, so the
* mux never sees both low.
Amuxb dmux dmuxb fast_inv
Ad1b dd1 dd1b fast_inv
Aready [dlast drun] dready fast_and
Asetff dready dmuxb null null dset dsetb flop
Aclearff dset dd1b null null dclear dclearb flop
Asel [dset dclearb] dsel sel_and
Aselb [dset dclearb] dselb selb_nand
.model sel_and d_and rise_delay={phemul_counter_gate} fall_delay={phemul_counter_sel_fall} input_load=0
.model selb_nand d_nand rise_delay={phemul_counter_gate} fall_delay={phemul_counter_gate} input_load=0

* GATE AND TERMINAL COUNT
* gate follows the set flop, so it closes on the falling mux output half a
* ring period after the injected edge, before the next fb edge can reach the
* PFD as a second compare.
Agate dset dgate gate_buffer
.model gate_buffer d_buffer rise_delay={phemul_counter_gate} fall_delay={phemul_counter_gate} input_load=0
Atc dlast dtc tc_buffer
.model tc_buffer d_buffer rise_delay={phemul_counter_tc} fall_delay={phemul_counter_tc} input_load=0

* OUTPUT BRIDGES
Aout [dsel dselb dgate dtc] [nsel nselb ngate ntc] drive
.model drive dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={phemul_counter_edge} t_fall={phemul_counter_edge}
Nsel nsel sel vdd vss driver
Nselb nselb selb vdd vss driver
Ngate ngate gate vdd vss driver
Ntc ntc tc vdd vss driver
.model driver phemul_driver output_resistance=10
.ends

* PFD
.subckt phemul_pfd ref fb gate up upb dn dnb early win vdd vss

* INPUT BRIDGES
Ehalf half vss vdd vss 0.5
Eref nref 0 ref half 1
Efb nfb 0 fb half 1
Egate ngate 0 gate half 1
Ain [nref nfb ngate] [dref dfb dgate] sense
.model sense adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* STATIC OFFSET
* The two input paths differ by the offset, so that a balanced pump settles
* with fb phemul_offset after ref at the pins.
Aref_path dref dref_late ref_path
Afb_path dfb dfb_late fb_path
.model ref_path d_buffer rise_delay={phemul_pfd_input_delay+phemul_offset/2}
+ fall_delay={phemul_pfd_input_delay+phemul_offset/2} input_load=0
.model fb_path d_buffer rise_delay={phemul_pfd_input_delay-phemul_offset/2}
+ fall_delay={phemul_pfd_input_delay-phemul_offset/2} input_load=0

* TRI-STATE CORE
* Both flops are held reset while gate is low. The reset path is timed so
* that both outputs overlap for phemul_pfd_overlap.
Aone one tie_high
.model tie_high d_pullup load=0
Aupff one dref_late null reset dup dupb flop
Adnff one dfb_late null reset ddn ddnb flop
.model flop d_dff clk_delay={phemul_pfd_clock_to_q} set_delay={phemul_pfd_clock_to_q}
+ reset_delay={phemul_pfd_clock_to_q} ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0
Adelayed [dup ddn] delayed reset_and
Aclosed dgate closed fast_inv
Areset [delayed closed] reset fast_or
.model reset_and d_and rise_delay={phemul_pfd_overlap-phemul_pfd_clock_to_q-phemul_pfd_gate}
+ fall_delay={phemul_pfd_gate} input_load=0
.model fast_and d_and rise_delay={phemul_pfd_gate} fall_delay={phemul_pfd_gate} input_load=0
.model fast_or d_or rise_delay={phemul_pfd_gate} fall_delay={phemul_pfd_gate} input_load=0
.model fast_inv d_inverter rise_delay={phemul_pfd_gate} fall_delay={phemul_pfd_gate} input_load=0

* EARLY AND WINDOW FLAGS
* The flags come from their own copies of the inputs, which meet when fb is
* phemul_early_offset after ref at the pins, because the transistor PFD
* decides early and win on its edge flops and not where the pump balances.
* The copies' flops clear only while gate is low. early is set when the fb
* copy arrives before the ref copy, and win when the second copy arrives
* within the window of the first. Both hold to the next compare.
Aref_flag dref dref_flag ref_flag_path
Afb_flag dfb dfb_flag fb_flag_path
.model ref_flag_path d_buffer rise_delay={phemul_pfd_input_delay+phemul_early_offset/2}
+ fall_delay={phemul_pfd_input_delay+phemul_early_offset/2} input_load=0
.model fb_flag_path d_buffer rise_delay={phemul_pfd_input_delay-phemul_early_offset/2}
+ fall_delay={phemul_pfd_input_delay-phemul_early_offset/2} input_load=0
Aref_seen one dref_flag null closed dref_seen dref_seenb flop
Afb_seen one dfb_flag null closed dfb_seen dfb_seenb flop
Aearlyff dref_seenb dfb_seen null null dearly dearlyb flop
Aany [dref_seen dfb_seen] any fast_or
Aseen [dref_seen dfb_seen] seen fast_and
Aaged any aged window_delay
.model window_delay d_buffer rise_delay={phemul_pfd_window-phemul_pfd_gate}
+ fall_delay={phemul_pfd_gate} input_load=0
Ayoung aged young fast_inv
Awinff young seen null null dwin dwinb flop

* OUTPUTS
Aup_out dup dup_out out_delay
Aupb_out dupb dupb_out out_delay
Adn_out ddn ddn_out out_delay
Adnb_out ddnb ddnb_out out_delay
Aearly_out dearly dearly_out out_delay
Awin_out dwin dwin_out out_delay
.model out_delay d_buffer rise_delay={phemul_pfd_output_delay} fall_delay={phemul_pfd_output_delay} input_load=0
Aout [dup_out dupb_out ddn_out ddnb_out dearly_out dwin_out] [nup nupb ndn ndnb nearly nwin] drive
.model drive dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={phemul_pfd_edge} t_fall={phemul_pfd_edge}
Nup nup up vdd vss driver
Nupb nupb upb vdd vss driver
Ndn ndn dn vdd vss driver
Ndnb ndnb dnb vdd vss driver
Nearly nearly early vdd vss driver
Nwin nwin win vdd vss driver
.model driver phemul_driver output_resistance=10
.ends

* CHARGE PUMP
.subckt phemul_cpump up upb dn dnb en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd vss
Npump up upb dn dnb en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd vss pump
.model pump phemul_pump up_current={phemul_pump_up} dn16_current={phemul_pump_dn16}
+ trim_step={phemul_pump_trim_step} leakage={phemul_pump_leakage} headroom={phemul_pump_headroom}
+ bias_current={phemul_bias_current}
.ends

* LOOP FILTER
* The cell has no supply pin, so preset is read against half the nominal supply.
.subckt phemul_lpf vctrl vpre preset vss
.ic v(vctrl)={phemul_vctrl_start}
Nfilter vctrl vpre preset vss filter
.model filter phemul_filter capacitance={phemul_loop_capacitor} preset_resistance={phemul_preset_resistance}
+ threshold={phemul_supply_nominal/2} leakage={phemul_filter_leakage}
.ends

* BIAS
.subckt phemul_bias en ipump idl vpre vdd vss
Nbias en ipump idl vpre vdd vss bias
.model bias phemul_bias_source current={phemul_bias_current} vpre_level={phemul_vpre}
+ vpre_resistance={phemul_vpre_resistance} settling={phemul_bias_settling}
.ends

* CORE
* phemul_loop is the core with the received reference brought out for the
* logic's clock. phemul_core has the pins of the transistor core.
.subckt phemul_loop ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd vss ref
xrefrx ref_in ref vdd vss phemul_refrx
xline ref sel selb vctrl idl stop band2 band1 band0 mux d1 d2 fb vdd vss phemul_delay_line
xcounter fb mux d1 nsel1 nsel0 start sel selb gate tc vdd vss phemul_etspc_counter
xpfd ref fb gate up upb dn dnb early win vdd vss phemul_pfd
xpump up upb dn dnb pump_en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd vss phemul_cpump
xlpf vctrl vpre preset vss phemul_lpf
xbias bias_en ipump idl vpre vdd vss phemul_bias
xbuf fb clk_en clk_out vdd vss phemul_clkbuf
.ends

.subckt phemul_core ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd vss
xloop ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd vss ref phemul_loop
.ends

* TOP
.subckt phemul ref_in enable standby wr_en wr_addr2 wr_addr1 wr_addr0
+ wr_data7 wr_data6 wr_data5 wr_data4 wr_data3 wr_data2 wr_data1 wr_data0
+ rd_addr2 rd_addr1 rd_addr0
+ rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0
+ clk_out lock lol vdd vss

xloop ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd vss ref phemul_loop

* LOGIC INPUTS
* Each input is read against half the supply.
Ehalf half vss vdd vss 0.5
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
Eearly nearly 0 early half 1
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
* The vectors list their highest bit first, in the order of the wrapper's
* table: ref to win in, nsel1 to ring_stop out.
Alogic [dref denable dstandby dwr_en dwr_addr2 dwr_addr1 dwr_addr0
+ dwr_data7 dwr_data6 dwr_data5 dwr_data4 dwr_data3 dwr_data2 dwr_data1 dwr_data0
+ drd_addr2 drd_addr1 drd_addr0 dtc dearly dwin]
+ [dnsel1 dnsel0 dband2 dband1 dband0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dbias_en dpump_en dstart dpreset dclk_en dlock dlol dcal_fail dstate2 dstate1 dstate0
+ drd_data7 drd_data6 drd_data5 drd_data4 drd_data3 drd_data2 drd_data1 drd_data0 dring_stop] logic
.model logic d_cosim simulation={phemul_logic_library} delay={phemul_logic_delay}

* LOGIC OUTPUTS
* cal_fail and state stay on internal nodes as levels from 0 to 1.
Aout [dnsel1 dnsel0 dband2 dband1 dband0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dbias_en dpump_en dstart dpreset dclk_en dlock dlol dcal_fail dstate2 dstate1 dstate0
+ drd_data7 drd_data6 drd_data5 drd_data4 drd_data3 drd_data2 drd_data1 drd_data0 dring_stop]
+ [xnsel1 xnsel0 xband2 xband1 xband0 xtrim4 xtrim3 xtrim2 xtrim1 xtrim0
+ xbias_en xpump_en xstart xpreset xclk_en xlock xlol cal_fail state2 state1 state0
+ xrd_data7 xrd_data6 xrd_data5 xrd_data4 xrd_data3 xrd_data2 xrd_data1 xrd_data0 xring_stop] drive
.model drive dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={phemul_logic_edge} t_fall={phemul_logic_edge}
Nnsel1 xnsel1 nsel1 vdd vss driver
Nnsel0 xnsel0 nsel0 vdd vss driver
Nband2 xband2 band2 vdd vss driver
Nband1 xband1 band1 vdd vss driver
Nband0 xband0 band0 vdd vss driver
Ntrim4 xtrim4 trim4 vdd vss driver
Ntrim3 xtrim3 trim3 vdd vss driver
Ntrim2 xtrim2 trim2 vdd vss driver
Ntrim1 xtrim1 trim1 vdd vss driver
Ntrim0 xtrim0 trim0 vdd vss driver
Nbias_en xbias_en bias_en vdd vss driver
Npump_en xpump_en pump_en vdd vss driver
Nstart xstart start vdd vss driver
Npreset xpreset preset vdd vss driver
Nclk_en xclk_en clk_en vdd vss driver
Nring_stop xring_stop stop vdd vss driver
.model driver phemul_driver output_resistance=10

* PINS
Nlock xlock lock vdd vss pin
Nlol xlol lol vdd vss pin
Nrd_data7 xrd_data7 rd_data7 vdd vss pin
Nrd_data6 xrd_data6 rd_data6 vdd vss pin
Nrd_data5 xrd_data5 rd_data5 vdd vss pin
Nrd_data4 xrd_data4 rd_data4 vdd vss pin
Nrd_data3 xrd_data3 rd_data3 vdd vss pin
Nrd_data2 xrd_data2 rd_data2 vdd vss pin
Nrd_data1 xrd_data1 rd_data1 vdd vss pin
Nrd_data0 xrd_data0 rd_data0 vdd vss pin
.model pin phemul_driver output_resistance={phemul_output_resistance}
.ends
