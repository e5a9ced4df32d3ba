delay_line bench: free-running ring over every band and the control window, with its supply drift near 800 MHz

.include $ROOT/spice/delay_line.spice

.param supply={vdd} vctrl_set=1.2 b2=0 b1=0 b0=0

* SUPPLIES
* The ring has its own source so that its power can be read apart from the
* bias cell and the loads. Every source follows supply, which the drift runs
* move while vdd stays the corner's own.
vring vdd 0 {supply}
vaux vaux 0 {supply}

* DEVICE UNDER TEST
xdut ref sel selb vctrl idl band2 band1 band0 mux d1 d2 fb vdd 0 delay_line

* BIAS
ven en_src 0 {supply}
ren en_src en 1k
xbias en ipump idl vpre vaux 0 bias
* ipump feeds a copy of the pump's input diode.
xpump_in ipump ipump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* CONTROLS
vvctrl vctrl_src 0 {vctrl_set}
rvctrl vctrl_src vctrl 1k
vb2 band2_src 0 {b2*supply}
vb1 band1_src 0 {b1*supply}
vb0 band0_src 0 {b0*supply}
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
vsel sel_src 0 0
vselb selb_src 0 {supply}
rsel sel_src sel 1k
rselb selb_src selb 1k
vref ref_src 0 0
rref ref_src ref 50

* LOADS
* The counter runs free at N = 8 (start low) and clocks on fb, with its
* retiming flops on mux and d1. Its sel, selb and gate stay on their own
* nets, so the ring is never injected.
vnsel nsel_src 0 {supply}
rnsel1 nsel_src nsel1 1k
rnsel0 nsel_src nsel0 1k
vstart start_src 0 0
rstart start_src start 1k
xcount fb mux d1 nsel1 nsel0 start count_sel count_selb count_gate tc vaux 0 etspc_counter

* The PFD sees fb with its gate held low.
vgate gate_src 0 0
rgate gate_src gate 1k
rpfd_ref ref_src pfd_ref 50
xpfd pfd_ref fb gate up upb dn dnb early win vaux 0 pfd

* The clock buffer drives the serializer pin.
rbuf_en en_src buf_en 1k
xbuf fb buf_en clk_out vaux 0 clkbuf
cpin clk_out 0 100f
cwire_clk clk_out 0 2f

.ic v(fb)=0 v(d1)=0 v(d2)={vdd}

.control
set wr_singlescale
set wr_vecnames

* PERIOD ESTIMATE
* Band 0 at the top of the window is the fastest point, and its period sets the first step.
alterparam vctrl_set=1.2
reset
tran 20p 20n
let half = v(vdd)[0]/2
meas tran first_rise when v(fb)=$&half rise=5
meas tran last_rise when v(fb)=$&half rise=10
let estimate = (last_rise - first_rise)/5
set band_period = "$&estimate"
set best_distance = 1
destroy all

* SWEEP
* Each band runs from the top of the window down, so the period only grows and
* the step taken from the previous run gives at least 50 steps a cycle. A run
* lasts 25 of the previous periods, which still leaves 21 rises where the
* period grows by 17 % from one band to the next.
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor($band/2) - 2*bit2
  let bit0 = $band - 2*floor($band/2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  set period = $band_period
  foreach step 12 11 10 9 8 7 6
    let vc = $step/10
    alterparam vctrl_set = $&vc
    reset
    let tstep = $period/50
    let tstop = 25*$period
    tran $&tstep $&tstop 0 $&tstep
    let fb = v(fb)
    let supply = -i(vring)
    wrdata fb_b{$band}_v{$step}.txt fb supply
    let half = v(vdd)[0]/2
    meas tran first_rise when v(fb)=$&half rise=5
    meas tran last_rise when v(fb)=$&half rise=20
    let estimate = (last_rise - first_rise)/15
    set period = "$&estimate"
    if $step = 12
      set band_period = $period
    end

    * nearest 800 MHz so far
    let distance = abs(1/estimate - 800e6)/800e6
    let best = $best_distance
    if distance < best
      set best_distance = "$&distance"
      set best_band = $band
      set best_step = $step
      set best_period = $period
    end
    destroy all
  end
end

* SUPPLY DRIFT
* The point nearest 800 MHz is run again at the corner's supply, then at both
* ends of the supply range, with the same time step. 36 periods leave room for
* a ring 10 % slower at the low end.
let bit2 = floor($best_band/4)
let bit1 = floor($best_band/2) - 2*bit2
let bit0 = $best_band - 2*floor($best_band/2)
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
let vc = $best_step/10
alterparam vctrl_set = $&vc
reset
let tstep = $best_period/50
let tstop = 36*$best_period
tran $&tstep $&tstop 0 $&tstep
let fb = v(fb)
let supply = -i(vring)
wrdata drift_b{$best_band}_v{$best_step}_nominal.txt fb supply
destroy all
foreach level 171 189
  let volts = $level/100
  alterparam supply = $&volts
  reset
  let tstep = $best_period/50
  let tstop = 36*$best_period
  tran $&tstep $&tstop 0 $&tstep
  let fb = v(fb)
  let supply = -i(vring)
  wrdata drift_b{$best_band}_v{$best_step}_s{$level}.txt fb supply
  destroy all
end
.endc

.end
