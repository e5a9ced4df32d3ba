.subckt etspc_counter fb mux d1 nsel1 nsel0 start sel selb gate tc vdd vss
.param tcq=40p tgate=20p tedge=30p rout=200 cin=2f

Cfb fb vss {cin}
Cmux mux vss 1.5f
Cd1 d1 vss 1.5f
Cnsel1 nsel1 vss 1f
Cnsel0 nsel0 vss 1f
Cstart start vss 1f

* INPUT BRIDGES
Bfb nfb 0 V = v(fb,vss)/v(vdd,vss)
Bmux nmux 0 V = v(mux,vss)/v(vdd,vss)
Bd1 nd1 0 V = v(d1,vss)/v(vdd,vss)
Bnsel1 nnsel1 0 V = v(nsel1,vss)/v(vdd,vss)
Bnsel0 nnsel0 0 V = v(nsel0,vss)/v(vdd,vss)
Bstart nstart 0 V = v(start,vss)/v(vdd,vss)
Ain [nfb nmux nd1 nnsel1 nnsel0 nstart] [dfb dmux dd1 dnsel1 dnsel0 dstart] sense
.model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model flop d_dff clk_delay={tcq} set_delay={tcq} reset_delay={tcq} ic=0
+ rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0
.model fast_inv d_inverter rise_delay=1p fall_delay=1p input_load=0

* START RETIMING
* The count is loaded with 3 on the second fb edge after start rises, so the
* first selected edge comes before its reference edge for a ring up to 5%
* fast with start 0.2 to 1.0 ns after a reference edge.
Aarm1 dstart dfb null null drun1 drun1b flop
Aarm2 drun1 dfb null null drun drunb flop
Aload [drun1 drunb] dload load_and
.model load_and d_and rise_delay=1p fall_delay=1p input_load=0

* COUNT
* Next state: load 3, else wrap after N-1 = 4 + nsel, else count up.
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
.model last d_lut table_values="00001000000001000000001000000001" rise_delay={tgate} fall_delay={tgate} input_load=0

* SELECT
* Set on the falling mux output at the last count, cleared on the falling d1
* that follows the injected edge. selb rises before sel falls.
Amuxb dmux dmuxb fast_inv
Ad1b dd1 dd1b fast_inv
Aready [dlast drun] dready load_and
Asetff dready dmuxb null null dset dsetb flop
Aclearff dset dd1b null null dclear dclearb flop
Asel [dset dclearb] dsel sel_and
Aselb [dset dclearb] dselb selb_nand
.model sel_and d_and rise_delay={tgate} fall_delay={2*tgate} input_load=0
.model selb_nand d_nand rise_delay={tgate} fall_delay={tgate} input_load=0

* GATE
* gate follows the set flop, so it closes on the falling mux output half a
* ring period after the injected edge. Closing it on the next fb edge lets the
* PFD take that edge as a second compare.
Agate dset dgate gate_buffer
.model gate_buffer d_buffer rise_delay={tgate} fall_delay={tgate} input_load=0

* OUTPUT BRIDGES
Aout [dsel dselb dgate dlast] [nsel nselb ngate ntc] drive
.model drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge} input_load=0
Bsel xsel vss V = v(nsel)*v(vdd,vss)
Bselb xselb vss V = v(nselb)*v(vdd,vss)
Bgate xgate vss V = v(ngate)*v(vdd,vss)
Btc xtc vss V = v(ntc)*v(vdd,vss)
Rsel xsel sel {rout}
Rselb xselb selb {rout}
Rgate xgate gate {rout}
Rtc xtc tc {rout}
.ends
