inject bench: counter, injection mux and ring, reference from 200 ps early to 2.5 ns late, and the aligned start

.include $ROOT/spice/delay_line.spice
.csparam supply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* REFERENCE
* 50 ohm source with 200 ps edges into the receiver. Held low until the runs set it.
vref ref_src 0 pulse(0 0 0 200p 200p 4.8n 10n)
rref ref_src ref_in 50
xrx ref_in ref vdd 0 refrx

* RING
xring ref sel selb vctrl idl 0 band2 band1 band0 mux d1 d2 fb vdd 0 delay_line
vvctrl vctrl_src 0 1.2
rvctrl vctrl_src vctrl 1k
vb2 band2_src 0 0
vb1 band1_src 0 0
vb0 band0_src 0 0
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k

* BIAS CELL STAND-IN
* A kit resistor from the supply feeds idl about 20 uA at tt, as in the delay line bench.
xridl vaux idl 0 sky130_fd_pr__res_xhigh_po_0p35 L=7.2 mult=1 m=1

* COUNTER
xdut fb mux d1 nsel1 nsel0 start sel selb gate tc count_vdd 0 etspc_counter
xswitch stop sel selb gate tc count_vdd vdd 0 counter_switch
vstop stop 0 0
vnsel1 nsel1_src 0 {vdd}
vnsel0 nsel0_src 0 {vdd}
rnsel1 nsel1_src nsel1 1k
rnsel0 nsel0_src nsel0 1k
vstart start_src 0 pwl(0 0 1 0)
rstart start_src start 1k

* LOADS
* Inputs of the PFD (ref, fb and 5.5 um of gate on gate in its first cut), of
* the clock buffer on fb, and of the logic on tc.
cload_ref ref 0 3f
cload_fb fb 0 8f
cload_gate gate 0 9f
cload_tc tc 0 5f

.ic v(fb)=0 v(d1)=0 v(d2)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(mux) v(sel) v(selb) v(gate) v(start)
let half = supply/2

* The search runs read the fifth fb rise. In the slowest trial (band 4 at
* 1.2 V, N = 8, ss) it comes 6.8 target periods into the run, and two of that
* ring's cycles later is 10.
let search_cycles = 10

* The sources are altered in place, because a reset would read the models again.
foreach count 8 5

  * N
  let code = $count - 5
  let level = supply*floor(code/2)
  alter vnsel1 dc = $&level
  let level = supply*(code - 2*floor(code/2))
  alter vnsel0 dc = $&level
  alter @vstart[pwl] = [ 0 0 1 0 ]
  alter @vref[pulse] = [ 0 0 0 200p 200p 4.8n 10n ]
  let target = 1e8*$count

  * BAND
  * Binary search for the slowest band whose top of window still reaches
  * N x 100 MHz, as the band search of the logic does.
  let chosen = 0
  let passed = 0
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
    meas tran early when v(fb)=$&half rise=3
    meas tran late when v(fb)=$&half rise=5
    let estimate = 2/(late - early)
    set text = "$&estimate"
    destroy all
    let top = $text
    if top >= target
      let chosen = band
      let passed = 1
    end
  end
  if passed = 0
    let level = 0
    alter vb2 dc = $&level
    alter vb1 dc = $&level
    alter vb0 dc = $&level
    let tstop = search_cycles/target
    tran 20p $&tstop 0 20p
    meas tran early when v(fb)=$&half rise=3
    meas tran late when v(fb)=$&half rise=5
    let estimate = 2/(late - early)
    set text = "$&estimate"
    destroy all
    let top = $text
    if top < target
      let chosen = -1
    end
  end
  if chosen < 0
    echo "inject: no band reaches $&target Hz at the top of the window" > preset_n{$count}.txt
  end
  if chosen >= 0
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
      meas tran early when v(fb)=$&half rise=3
      meas tran late when v(fb)=$&half rise=5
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
    meas tran early when v(fb)=$&half rise=4
    meas tran late when v(fb)=$&half rise=14
    let estimate = (late - early)/10
    set text = "$&estimate"
    destroy all
    let period = $text
    echo "band $&chosen vctrl $&high period $&period" > preset_n{$count}.txt

    * REFERENCE PLACEMENT
    * Reference period N T + delta, so every injection after the first meets
    * the reference delta after the ring's own edge. Start 0.6 ns after the
    * first reference edge at 6 ns.
    if $count = 8
      foreach delta -200 -100 0 600 1500 2500
        let reference = 8*period + $delta*1e-12
        let width = reference/2 - 200e-12
        alter @vref[pulse] = [ 0 $&supply 6n 200p 200p $&width $&reference ]
        alter @vstart[pwl] = [ 0 0 6.6n 0 6.7n $&supply ]
        let tstop = 6e-9 + 4*reference + 2e-9
        let tstep = period/50
        tran $&tstep $&tstop 0 $&tstep
        let ref = v(ref)
        let fb = v(fb)
        let mux = v(mux)
        let sel = v(sel)
        let selb = v(selb)
        let gate = v(gate)
        let start = v(start)
        wrdata inject_delta{$delta}.txt ref fb mux sel selb gate start
        destroy all
      end
    end

    * ALIGNED START
    * The reference at 8 phases of the ring, start 1.0 ns after a reference
    * edge with the ring on frequency at the even phases, and 0.2 ns after it
    * with the ring 5% fast at the odd ones.
    foreach fast 0 5
      let launch = 1.0e-9 - 0.8e-9*$fast/5
      let reference = $count*period/(1 - $fast/100)
      let width = reference/2 - 200e-12
      foreach pair 0 2 4 6
        let phase = $pair + $fast/5
        set phase = "$&phase"
        let first = 6e-9 + $phase*period/8
        let rise = first + launch
        let ramp = rise + 100e-12
        alter @vref[pulse] = [ 0 $&supply $&first 200p 200p $&width $&reference ]
        alter @vstart[pwl] = [ 0 0 $&rise 0 $&ramp $&supply ]
        let tstop = first + 2*reference + 3e-9
        let tstep = period/50
        tran $&tstep $&tstop 0 $&tstep
        let ref = v(ref)
        let fb = v(fb)
        let mux = v(mux)
        let sel = v(sel)
        let selb = v(selb)
        let gate = v(gate)
        let start = v(start)
        wrdata inject_align_n{$count}_fast{$fast}_phase{$phase}.txt ref fb mux sel selb gate start
        destroy all
      end
    end
  end
end
.endc

.end
