PHEMUL behavioural model, cold start at N = 8
.include model/phemul.spice

.param vdd=1.8 tref=10n tedge=250p tenable=100n tstep=10p cycles=600 settle=30
.csparam tenable={tenable} tstep={tstep} tref={tref} settle={settle}
.csparam tlimit={tenable+cycles*tref}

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
+ v(x1.vctrl) v(x1.bias_en) v(x1.state2) v(x1.state1) v(x1.state0)

.control
pre_osdi build/osdi/phemul.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUN
* The run breaks as each step of the logic begins, so that its start is
* printed while the run goes on. It ends settle reference cycles after the
* trim freezes, or at tlimit.
stop when v(x1.bias_en) > 0.9
tran $&tstep $&tlimit 0 $&tstep
let t_align = 0

let t_now = time[length(time)-1]
if t_now lt tlimit
  echo "t_bias = $&t_now"
  delete all
  stop when v(x1.state2) < 0.5 when v(x1.state1) < 0.5 when v(x1.state0) > 0.5
  resume
end

let t_now = time[length(time)-1]
if t_now lt tlimit
  echo "t_search = $&t_now"
  delete all
  stop when v(x1.state2) < 0.5 when v(x1.state1) > 0.5 when v(x1.state0) < 0.5
  resume
end

let t_now = time[length(time)-1]
if t_now lt tlimit
  echo "t_align = $&t_now"
  let t_align = t_now
  delete all
  stop when v(x1.state2) < 0.5 when v(x1.state1) > 0.5 when v(x1.state0) > 0.5
  resume
end

let t_now = time[length(time)-1]
if t_now lt tlimit
  echo "t_acquire = $&t_now"
  delete all
  stop when v(x1.state2) > 0.5 when v(x1.state1) < 0.5 when v(x1.state0) < 0.5
  resume
end

let t_now = time[length(time)-1]
if t_now lt tlimit
  echo "t_trim = $&t_now"
  delete all
  stop when v(x1.state2) > 0.5 when v(x1.state1) < 0.5 when v(x1.state0) > 0.5
  resume
end

let t_now = time[length(time)-1]
if t_now lt tlimit
  echo "t_frozen = $&t_now"
  let t_stop = t_now + settle * tref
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

* COMPARES FROM ALIGN
* Every time point is kept, since the compares are read to a picosecond.
setplot tran1
if t_align gt 0
  let first = floor(mean(time lt t_align) * length(time))
  setplot new
  let time = tran1.time[tran1.first,tran1.last]
  let ref = tran1.v(x1.ref)[tran1.first,tran1.last]
  let fb = tran1.v(x1.xloop.fb)[tran1.first,tran1.last]
  let mux = tran1.v(x1.xloop.mux)[tran1.first,tran1.last]
  let gate = tran1.v(x1.xloop.gate)[tran1.first,tran1.last]
  setscale time
  wrdata build/model-demo/edges.txt ref fb mux gate
end

* ONE SAMPLE A REFERENCE CYCLE
* Each sample lies about 4.8 ns after a reference rise, where the compare, the pump
* and the logic's outputs have settled.
setplot tran1
let samples = floor(t_end / tref)
setplot new
let time = (vector(tran1.samples) + 1) * tref
setscale time
let vctrl = interpolate(tran1.v(x1.vctrl))
let state2 = interpolate(tran1.v(x1.state2))
let state1 = interpolate(tran1.v(x1.state1))
let state0 = interpolate(tran1.v(x1.state0))
let lock = interpolate(tran1.v(lock))
let rd_data7 = interpolate(tran1.v(rd_data7))
let rd_data6 = interpolate(tran1.v(rd_data6))
let rd_data5 = interpolate(tran1.v(rd_data5))
let rd_data4 = interpolate(tran1.v(rd_data4))
let rd_data3 = interpolate(tran1.v(rd_data3))
let rd_data2 = interpolate(tran1.v(rd_data2))
let rd_data1 = interpolate(tran1.v(rd_data1))
let rd_data0 = interpolate(tran1.v(rd_data0))
wrdata build/model-demo/samples.txt vctrl state2 state1 state0 lock rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0
.endc
.end
