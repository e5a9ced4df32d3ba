PHEMUL behavioural model, cold start at N = 8
.include model/phemul.spice

.param vdd=1.8 tref=10n tedge=250p tenable=100n tend=6u tstep=10p
.csparam tenable={tenable} tend={tend} tstep={tstep}

* SUPPLY AND REFERENCE
* The reference ramps take 250 ps from rail to rail, 200 ps from 10% to 90%.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 pulse(0 {vdd} 5n {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_source ref_in 50

* CONTROL PINS
* rd_addr holds 4, so rd_data shows the band and trim in use.
Venable enable 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd} 1 {vdd})
Vlow low 0 0
Vhigh high 0 {vdd}

* IP
x1 ref_in enable low low low low low
+ low low low low low low low low
+ high low low
+ rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0
+ clk_out lock lol vdd vss phemul
Cserializer clk_out 0 100f

.options method=trap
.save v(x1.ref) v(x1.xloop.fb) v(x1.xloop.mux) v(x1.xloop.gate) v(clk_out) v(lock)
+ v(rd_data7) v(rd_data6) v(rd_data5) v(rd_data4) v(rd_data3) v(rd_data2) v(rd_data1) v(rd_data0)

.control
pre_osdi build/osdi/phemul.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUN
* The run stops when lock is asserted or at tend. After lock it goes on for
* eleven reference cycles, since clk_out starts with lock.
stop when v(lock) > 0.9
tran $&tstep $&tend 0 $&tstep
let t_stopped = time[length(time)-1]
if t_stopped lt tend
  let t_stop = t_stopped + 110n
  delete all
  stop when time > $&t_stop
  resume
end
let t_end = time[length(time)-1]
echo "t_enable = $&tenable"
echo "t_end = $&t_end"
meas tran t_lock when v(lock)=0.9 rise=1

* LAST 200 NS
let last = length(time) - 1
let first = floor(mean(time lt (t_end - 200n)) * length(time))
setplot new
let time = tran1.time[tran1.first,tran1.last]
let ref = tran1.v(x1.ref)[tran1.first,tran1.last]
let fb = tran1.v(x1.xloop.fb)[tran1.first,tran1.last]
let mux = tran1.v(x1.xloop.mux)[tran1.first,tran1.last]
let gate = tran1.v(x1.xloop.gate)[tran1.first,tran1.last]
let clk_out = tran1.v(clk_out)[tran1.first,tran1.last]
let rd_data7 = tran1.v(rd_data7)[tran1.first,tran1.last]
let rd_data6 = tran1.v(rd_data6)[tran1.first,tran1.last]
let rd_data5 = tran1.v(rd_data5)[tran1.first,tran1.last]
let rd_data4 = tran1.v(rd_data4)[tran1.first,tran1.last]
let rd_data3 = tran1.v(rd_data3)[tran1.first,tran1.last]
let rd_data2 = tran1.v(rd_data2)[tran1.first,tran1.last]
let rd_data1 = tran1.v(rd_data1)[tran1.first,tran1.last]
let rd_data0 = tran1.v(rd_data0)[tran1.first,tran1.last]
setscale time
wrdata build/model-demo/tail.txt ref fb mux gate clk_out rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0
.endc
.end
