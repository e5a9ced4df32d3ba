.subckt mdll_core ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd vss

* RECEIVER AND RING
xrefrx ref_in ref vdd vss refrx
xline ref sel selb vctrl idl stop band2 band1 band0 mux d1 d2 fb vdd vss delay_line
xcounter fb mux d1 nsel1 nsel0 start sel selb gate tc count_vdd vss etspc_counter

* COUNTER SUPPLY
* The counter's ratioed flops conduct whatever level fb stops at, so its
* supply is opened while the ring is stopped.
xswitch stop sel selb gate tc count_vdd vdd vss counter_switch

* DETECTOR AND PUMP
xpfd ref fb gate up upb dn dnb early win vdd vss pfd
xpump up upb dn dnb pump_en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd vss cpump
xlpf vctrl vpre preset vss lpf
xbias bias_en ipump idl vpre vdd vss bias

* OUTPUT
xbuf fb clk_en bias_en clk_out vdd vss clkbuf

* WIRE ESTIMATES
* The delay line holds the ring's own loads and the counter's stubs on mux
* and d1. fb here is the route to the counter, the PFD and the buffer.
CWref ref vss 3f
CWsel sel vss 2f
CWselb selb vss 2f
CWgate gate vss 2f
CWfb fb vss 3f
CWup up vss 1f
CWupb upb vss 1f
CWdn dn vss 1f
CWdnb dnb vss 1f
CWipump ipump vss 2f
CWidl idl vss 2f
CWvpre vpre vss 2f
CWvctrl vctrl vss 3f
CWtc tc vss 2f
CWearly early vss 2f
CWwin win vss 2f
CWclk_out clk_out vss 2f
CWstop stop vss 13f
CWbias_en bias_en vss 13f
.ends
