delay_line bench: free-running ring over every band and the control window

.include $ROOT/spice/delay_line.spice

.param vctrl_set=1.2 b2=0 b1=0 b0=0

* SUPPLIES
* The ring has its own supply so that its power can be read apart from the bench sources.
vring vdd 0 {vdd}
vaux vaux 0 {vdd}

* DEVICE UNDER TEST
xdut ref sel selb vctrl idl band2 band1 band0 mux d1 d2 fb vdd 0 delay_line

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

* BIAS CELL STAND-IN
* A kit resistor from the supply feeds idl about 20 uA at tt. Like the beta
* multiplier it rises with temperature (res_xhigh_po falls about 0.25 %/K), but
* it also rises with the supply, which the bias cell does not.
xridl vaux idl 0 sky130_fd_pr__res_xhigh_po_0p35 L=7.2 mult=1 m=1

* LOADS
* Estimated input capacitance of the counter clock, the PFD and the buffer on fb,
* and of the retiming flops on mux and d1.
cload_fb fb 0 15f
cload_mux mux 0 3f
cload_d1 d1 0 3f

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
destroy all

* SWEEP
* Each band runs from the top of the window down, so the period only grows and
* the step taken from the previous run gives at least 50 steps a cycle.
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
    let tstop = 40*$period
    tran $&tstep $&tstop 0 $&tstep
    let fb = v(fb)
    let supply = -i(vring)
    wrdata fb_b{$band}_v{$step}.txt fb supply
    let half = v(vdd)[0]/2
    meas tran first_rise when v(fb)=$&half rise=20
    meas tran last_rise when v(fb)=$&half rise=30
    let estimate = (last_rise - first_rise)/10
    set period = "$&estimate"
    if $step = 12
      set band_period = $period
    end
    destroy all
  end
end
.endc

.end
