model bench: the behavioural IP and its logic through one chain of cases

* The bench script adds the model, its fitted parameters, the corner's vdd
* and the control block after these lines.
.param vdd=1.8 tref=10n tedge=250p tdelay=5n

* SUPPLY AND REFERENCE
* The reference comes through 50 ohm with 250 ps ramps (200 ps from 10 to
* 90%). The control block alters the pulse to delay or drop one edge, or to
* shift its phase.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_source ref_in 50

* CONTROL PINS
* Each pin is a level the control block sets with alter, through 1 kohm into
* 50 fF, so it moves with an edge of about 100 ps. rd_addr holds 4, so
* rd_data shows the trim and band in use.
Venable enable_source 0 0
Renable enable_source enable 1k
Cenable enable 0 50f
Vstandby standby_source 0 0
Rstandby standby_source standby 1k
Cstandby standby 0 50f
Vwr_en wr_en_source 0 0
Rwr_en wr_en_source wr_en 1k
Cwr_en wr_en 0 50f
Vwr_addr2 wr_addr2_source 0 0
Rwr_addr2 wr_addr2_source wr_addr2 1k
Cwr_addr2 wr_addr2 0 50f
Vwr_addr1 wr_addr1_source 0 0
Rwr_addr1 wr_addr1_source wr_addr1 1k
Cwr_addr1 wr_addr1 0 50f
Vwr_addr0 wr_addr0_source 0 0
Rwr_addr0 wr_addr0_source wr_addr0 1k
Cwr_addr0 wr_addr0 0 50f
Vwr_data7 wr_data7_source 0 0
Rwr_data7 wr_data7_source wr_data7 1k
Cwr_data7 wr_data7 0 50f
Vwr_data6 wr_data6_source 0 0
Rwr_data6 wr_data6_source wr_data6 1k
Cwr_data6 wr_data6 0 50f
Vwr_data5 wr_data5_source 0 0
Rwr_data5 wr_data5_source wr_data5 1k
Cwr_data5 wr_data5 0 50f
Vwr_data4 wr_data4_source 0 0
Rwr_data4 wr_data4_source wr_data4 1k
Cwr_data4 wr_data4 0 50f
Vwr_data3 wr_data3_source 0 0
Rwr_data3 wr_data3_source wr_data3 1k
Cwr_data3 wr_data3 0 50f
Vwr_data2 wr_data2_source 0 0
Rwr_data2 wr_data2_source wr_data2 1k
Cwr_data2 wr_data2 0 50f
Vwr_data1 wr_data1_source 0 0
Rwr_data1 wr_data1_source wr_data1 1k
Cwr_data1 wr_data1 0 50f
Vwr_data0 wr_data0_source 0 0
Rwr_data0 wr_data0_source wr_data0 1k
Cwr_data0 wr_data0 0 50f
Vlow low 0 0
Vhigh high 0 {vdd}

* IP
x1 ref_in enable standby wr_en wr_addr2 wr_addr1 wr_addr0
+ wr_data7 wr_data6 wr_data5 wr_data4 wr_data3 wr_data2 wr_data1 wr_data0
+ high low low
+ rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0
+ clk_out lock lol vdd vss phemul
Cserializer clk_out 0 100f
Clock lock 0 20f
Clol lol 0 20f

.options method=trap
.save v(x1.ref) v(lock) v(lol) v(x1.win) v(x1.cal_fail) v(x1.state0) v(x1.vctrl)
+ v(rd_data7) v(rd_data6) v(rd_data5) v(rd_data4) v(rd_data3) v(rd_data2) v(rd_data1) v(rd_data0)
