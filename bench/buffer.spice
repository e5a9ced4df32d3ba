buffer bench: free-running delay line into clkbuf and the 100 fF serializer clock pin

.include $ROOT/spice/delay_line.spice

.param vctrl_set=0.9 b2=0 b1=0 b0=0
.csparam mismatch_sample={MC_MM_SWITCH}
.param gate_start=0 gate_high=1 gate_period=2

* SUPPLY
vdd vdd 0 {vdd}

* BIAS AND FILTER
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ipump idl vpre vdd 0 bias
* ipump feeds a copy of the pump's input diode.
xpump_in ipump ipump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
vpreset preset_src 0 0
rpreset preset_src preset 1k
xlpf vctrl vpre preset 0 lpf

* CONTROLS
vvctrl vctrl_src 0 {vctrl_set}
rvctrl vctrl_src vctrl 1k
vb2 band2_src 0 {b2*vdd}
vb1 band1_src 0 {b1*vdd}
vb0 band0_src 0 {b0*vdd}
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
vsel sel_src 0 0
vselb selb_src 0 {vdd}
rsel sel_src sel 1k
rselb selb_src selb 1k
vref ref_src 0 0
rref ref_src ref 50

* The gate run moves clk_en with the pulse below. Every other run keeps it
* high from the start.
vclk_en clk_en_src 0 pulse(0 {vdd} {gate_start} 30p 30p {gate_high} {gate_period})
rclk_en clk_en_src clk_en 1k

* DEVICE UNDER TEST
xline ref sel selb vctrl idl 0 band2 band1 band0 mux d1 d2 fb vdd 0 delay_line
xbuf fb clk_en en clk_out vdd 0 clkbuf
cpin clk_out 0 100f

* LOADS
* Clock inputs of the counter and the PFD on fb, and of the retiming flops on
* mux and d1, are estimates. The wire estimates are those of mdll_core.
cload_fb fb 0 10f
cload_mux mux 0 3f
cload_d1 d1 0 3f
cwire_fb fb 0 3f
cwire_clk clk_out 0 2f

.ic v(fb)=0
* Guesses for the bandgap's nodes at tt. Without them a Newton step of the
* operating point can overflow the body expression of one of its xhigh_po
* resistors (tt, and mismatch sample 10), and ngspice reports an error.
* vpre and vref get none, because mismatch moves vpre from 1.08 to 1.56 V at
* ss, 1.71 V, -40 C, and a guess of 1.2 V led sample 5 there to a false point
* with buffer_zero at 1e15 V.
.nodeset v(xbias.buffer_out)=1.16 v(xbias.buffer_zero)=1.16
.nodeset v(xbias.amp_out)=0.64 v(xbias.node_a)=0.75 v(xbias.node_b)=0.75 v(xbias.emitter_b)=0.70
.nodeset v(xbias.tail)=1.39 v(xbias.drain_a)=1.30 v(xbias.drain_b)=1.30 v(xbias.vbn)=0.68
.nodeset v(xbias.vbp)=1.04 v(xbias.pbias)=0.59 v(xbias.tap_a)=0.66 v(xbias.tap_b)=0.66

* SAVED VECTORS
* Only what the runs read is kept. The list is a card rather than a save
* command, because every reset below reloads the circuit and drops such a command.
.save v(vdd) v(fb) v(clk_out) v(clk_en)

.control
set wr_singlescale
set wr_vecnames
let target = 800e6
let freq = vector(8)
let half = 0
let period = 0
let band = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let best = 0
let mid_freq = 0
let end_vctrl = 0
let end_freq = 0
let vctrl_800 = 0
let tstep = 0
let tstop = 0
let gate_time = 0
let gate_width = 0
let gate_cycle = 0
let gate_delay = 0

* PERIOD ESTIMATE
* Band 0 is the fastest band, so its period sets the first step. Each later
* band takes its step from the band before it.
reset
tran 20p 40n 0 20p
let half = v(vdd)[0]/2
meas tran estimate_first when v(fb)=$&half rise=4
meas tran estimate_last when v(fb)=$&half rise=8
let period = (estimate_last - estimate_first)/4

* BANDS AT MID WINDOW
* A mismatch sample runs band 0 and band 7 alone, the ends of the tuning
* range, and stops there. Its band 7 takes the step from an estimate of band 6,
* near the nominal run's step, because the duty moves with the step (by 0.17
* point in sample 1 with a step from band 7's own period).
let band = 0
while band < 8
  if mismatch_sample > 0
    if band = 1
      let band = 7
      alterparam b2 = 1
      alterparam b1 = 1
      alterparam b0 = 0
      reset
      tran 20p 40n 0 20p
      meas tran band6_estimate_first when v(fb)=$&half rise=4
      meas tran band6_estimate_last when v(fb)=$&half rise=8
      let period = (band6_estimate_last - band6_estimate_first)/4
    end
  end
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  let tstep = period/50
  let tstop = 28*period
  tran $&tstep $&tstop 0 $&tstep
  set name = clk_b{$&band}.txt
  wrdata $name v(clk_out) v(fb)
  set first = band{$&band}_first
  set last = band{$&band}_last
  meas tran $first when v(fb)=$&half rise=14
  meas tran $last when v(fb)=$&half rise=24
  let period = ($last - $first)/10
  let freq[band] = 1/period
  let band = band + 1
end

* Only the nominal run goes on to the point nearest 800 MHz and the gate run.
if mismatch_sample = 0

* NEAREST 800 MHZ
* The band nearest the target at mid window is run once more at the window end
* towards the target, and vctrl is interpolated between the two points.
let best = 0
let band = 1
while band < 8
  if abs(freq[band] - target) < abs(freq[best] - target)
    let best = band
  end
  let band = band + 1
end
let bit2 = floor(best/4)
let bit1 = floor(best/2) - 2*bit2
let bit0 = best - 2*floor(best/2)
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
let mid_freq = freq[best]
let end_vctrl = 1.2
if mid_freq > target
  let end_vctrl = 0.6
end
alterparam vctrl_set = $&end_vctrl
reset
let period = 1/mid_freq
let tstep = period/75
let tstop = 20*period
tran $&tstep $&tstop 0 $&tstep
meas tran end_first when v(fb)=$&half rise=5
meas tran end_last when v(fb)=$&half rise=15
let end_freq = 10/(end_last - end_first)
let vctrl_800 = 0.9 + (target - mid_freq)*(end_vctrl - 0.9)/(end_freq - mid_freq)
if vctrl_800 > 1.2
  let vctrl_800 = 1.2
end
if vctrl_800 < 0.6
  let vctrl_800 = 0.6
end
alterparam vctrl_set = $&vctrl_800
reset
let tstep = 1/(50*end_freq)
let tstop = 28/mid_freq
if mid_freq > end_freq
  let tstep = 1/(50*mid_freq)
  let tstop = 28/end_freq
end
tran $&tstep $&tstop 0 $&tstep
wrdata clk_f800.txt v(clk_out) v(fb)
echo "nearest 800 MHz: band $&best, vctrl $&vctrl_800 V"

* GATE AT EIGHT PHASES
* clk_en toggles every 3 1/16 ring periods, so its rising edges land at eight
* phases an eighth of a period apart and its falling edges halfway between
* them. The period is that of the run just made at the same point.
meas tran gate_first when v(fb)=$&half rise=10
meas tran gate_last when v(fb)=$&half rise=20
let period = (gate_last - gate_first)/10
let gate_time = 3.0625*period
let gate_width = gate_time - 30e-12
let gate_cycle = 2*gate_time
let gate_delay = 8*period
alterparam gate_start = $&gate_delay
alterparam gate_high = $&gate_width
alterparam gate_period = $&gate_cycle
reset
let tstep = period/50
let tstop = gate_delay + 16*gate_time
tran $&tstep $&tstop 0 $&tstep
wrdata clk_gate.txt v(clk_out) v(fb) v(clk_en)
end
.endc

.end
