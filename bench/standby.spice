standby bench: the whole core in standby with its ring stopped, then one refresh at N = 8

.include $ROOT/spice/delay_line.spice
.include $ROOT/spice/mdll_core.spice
.csparam supply={vdd}

.param vctrl_set=1.2 vctrl_hold=1k sequence=0 b2=0 b1=0 b0=0

* SUPPLY
* The core has the one supply, so its current is the IP's analog current.
vcore vdd 0 {vdd}

* REFERENCE
* 50 ohm source with 200 ps edges into the receiver.
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rref ref_src ref_in 50

* CODES
* N = 8, the searched band and the centre trim code, all kept through standby.
vnsel nsel_src 0 {vdd}
rnsel1 nsel_src nsel1 1k
rnsel0 nsel_src nsel0 1k
vb2 band2_src 0 {b2*vdd}
vb1 band1_src 0 {b1*vdd}
vb0 band0_src 0 {b0*vdd}
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
vtrim_high trim_high_src 0 {vdd}
vtrim_low trim_low_src 0 0
rtrim4 trim_high_src trim4 1k
rtrim3 trim_low_src trim3 1k
rtrim2 trim_low_src trim2 1k
rtrim1 trim_low_src trim1 1k
rtrim0 trim_low_src trim0 1k

* SEQUENCE
* The logic's outputs change 0.5 ns after a source edge, about 0.35 ns after
* the received one. The ring stops one cycle into standby, and its stop falls
* 4 cycles before the refresh's start, which runs 5 cycles and pumps the last
* 4. The ring stops again one cycle after the refresh, and at the exit from
* standby it is released one cycle before start. The bias stays on, and
* preset and clk_en stay low. With sequence at 0 the ring runs free and
* nothing is started, for the preset runs.
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k
vclk_en clk_en_src 0 0
rclk_en clk_en_src clk_en 1k
vstop stop_src 0 pwl(0 0 11.5n 0 11.6n {sequence*vdd} 91.5n {sequence*vdd} 91.6n 0
+ 191.5n 0 191.6n {sequence*vdd} 221.5n {sequence*vdd} 221.6n 0)
rstop stop_src stop 1k
vstart start_src 0 pwl(0 0 131.5n 0 131.6n {sequence*vdd} 181.5n {sequence*vdd} 181.6n 0
+ 231.5n 0 231.6n {sequence*vdd})
rstart start_src start 1k
vpump_en pump_en_src 0 pwl(0 0 141.5n 0 141.6n {sequence*vdd} 181.5n {sequence*vdd} 181.6n 0
+ 241.5n 0 241.6n {sequence*vdd})
rpump_en pump_en_src pump_en 1k

* CONTROL VOLTAGE
* The preset runs hold vctrl through 1 kohm. The standby run starts vctrl at
* its preset and leaves it on the loop capacitor, tied to the same level
* through 1 Tohm, which moves it by femtoamperes.
vvctrl vctrl_src 0 {vctrl_set}
rvctrl vctrl_src vctrl {vctrl_hold}

* CORE
xcore ref_in clk_out tc early win vctrl nsel1 nsel0 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en stop vdd 0 mdll_core
cserializer clk_out 0 100f
ctc tc 0 5f
cearly early 0 5f
cwin win 0 5f

.ic v(vctrl)={vctrl_set} v(xcore.mux)=0

* SAVED VECTORS
* Only what the runs read is kept. The list is a card rather than a save
* command, because the reset before the standby run reloads the circuit and
* drops such a command.
.save v(xcore.fb) v(xcore.ref) v(xcore.sel) v(xcore.selb) v(xcore.gate)
+ v(start) v(stop) v(vctrl) v(tc) i(vcore)

.control
set wr_singlescale
set wr_vecnames
let half = supply/2
let target = 800e6

* The search runs read the fifth fb rise. In the slowest trial (band 4 at
* 1.2 V) it comes 7.1 target periods into the run, and two of that ring's
* cycles later is 9.5.
let search_cycles = 10

* BAND
* Binary search for the slowest band whose top of window still reaches
* N x 100 MHz, with the ring free and nothing injected.
let chosen = 0
foreach bit 4 2 1
  let band = chosen + $bit
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  let level = bit2*supply
  alter vb2 dc = $&level
  let level = bit1*supply
  alter vb1 dc = $&level
  let level = bit0*supply
  alter vb0 dc = $&level
  alter vvctrl dc = 1.2
  let tstop = search_cycles/target
  tran 20p $&tstop 0 20p
  meas tran early when v(xcore.fb)=$&half rise=3
  meas tran late when v(xcore.fb)=$&half rise=5
  let estimate = 2/(late - early)
  set text = "$&estimate"
  destroy all
  let top = $text
  if top >= target
    let chosen = band
  end
end
let bit2 = floor(chosen/4)
let bit1 = floor(chosen/2) - 2*bit2
let bit0 = chosen - 2*floor(chosen/2)
let level = bit2*supply
alter vb2 dc = $&level
let level = bit1*supply
alter vb1 dc = $&level
let level = bit0*supply
alter vb0 dc = $&level

* CONTROL VOLTAGE
* Five halvings of the window, keeping the ring at or above N x 100 MHz.
let low = 0.6
let high = 1.2
let step = 0
while step < 5
  let middle = (low + high)/2
  alter vvctrl dc = $&middle
  let tstop = search_cycles/target
  tran 20p $&tstop 0 20p
  meas tran early when v(xcore.fb)=$&half rise=3
  meas tran late when v(xcore.fb)=$&half rise=5
  let estimate = 2/(late - early)
  set text = "$&estimate"
  destroy all
  let frequency = $text
  if frequency >= target
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter vvctrl dc = $&high

* FREE PERIOD
let tstop = 16/target
let tstep = 1/(50*target)
tran $&tstep $&tstop 0 $&tstep
meas tran early when v(xcore.fb)=$&half rise=4
meas tran late when v(xcore.fb)=$&half rise=14
let estimate = (late - early)/10
set text = "$&estimate"
destroy all
let period = $text
echo "band $&chosen vctrl $&high period $&period" > standby_preset.txt

* STANDBY, ONE REFRESH AND THE EXIT
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
alterparam vctrl_set = $&high
alterparam vctrl_hold = 1e12
alterparam sequence = 1
reset
* The last edge read is the ring's selected edge at the second reference edge
* after the exit's start (251 ns), and the run stops two ring cycles later.
let tstep = period/50
let tstop = 251.2e-9 + 2*period
tran $&tstep $&tstop 0 $&tstep
let ref = v(xcore.ref)
let fb = v(xcore.fb)
let sel = v(xcore.sel)
let selb = v(xcore.selb)
let gate = v(xcore.gate)
let start = v(start)
let stop = v(stop)
let current = -i(vcore)
let control = v(vctrl)
let tc = v(tc)
wrdata standby.txt ref fb sel selb gate start stop current control tc
destroy all
.endc

.end
