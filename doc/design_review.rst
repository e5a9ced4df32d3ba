Design review
=============

The plan was read before any design work by reviewers who had no part in it and who had only the requirements and the plan. Each worked concrete cases through it by hand: headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run. Every finding below came with a failing case, and the plan was changed before the first schematic. A second reading of the plan and the specification added the cases S1 and S2. The first closed loop's figures, five crossing runs and a reading of the revised plan added T1 to T3 and F1 to F5, and the logic bench around the model found L1 to L3. A third reading, of the calibrated loop and of what happens at each change of mode (enable, band step, lock and loss of lock, standby, overrides, a change of N), added V1 to V7 and the low findings gathered under V8. A fourth reading, of the random jitter method as first planned and of CI's CPU time, added J1 to J5.

The last column names the run that covers each case. Where that run is not built yet, the column says so, and the case stands in the project's pending list until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``sel`` retimed by one flip-flop on ``fb``. Clocked on the rising edge, ``sel`` can fall up to 1.2 ns before a late reference edge, nothing is injected and the loop becomes a PLL with a bare capacitor that never settles. Clocked on the falling edge, ``sel`` falls after ``fb`` and stretches every injected cycle by 60 to 160 ps.
     - high
     - ``sel`` is set by a flip-flop on the falling mux output at count N and cleared by a flip-flop on the falling edge of stage 1, one stage after the injected edge. The clearing path stays under two stage delays at ff in the fastest band.
     - ``inject`` bench, row injection_window, every corner. Loop rows lock_tt, lock_corners and dj_injected.
   * - R2
     - Bandwidth taken as G f_ref / 2 pi. The sampled loop G/(z - 1 + G) has 15.7 MHz at G = 0.6 and 10 MHz at G = 0.456, so the allowed range of G broke the 10 MHz limit while a bench would have printed a pass.
     - high
     - Exact -3 dB formula. G is held to 0.12 to 0.42 and designed at 0.22 at tt, with C chosen from the measured K_T.
     - ``loopgain`` bench at every corner: K_T over the window of each ratio's search band, the pump's currents, the measured loop capacitance and the exact bandwidth, row bandwidth. Its formula has known-answer tests (G = 0.3 gives 5.74 MHz, G = 0.6 gives 15.73 MHz).
   * - R3
     - A band search passing at 32 counts in 32 cycles accepts a ring 3.1% slow. The loop then starts slow, outside its one-sided capture. A band overlap of 10% of span is only 1.4 to 3.5% of frequency, below the count resolution.
     - high
     - 64-cycle count passing at 66 or more, so the ring starts fast (resolution 4.7%). Band overlap is taken as a share of frequency.
     - ``delay_line`` bench, row band_overlap as a share of frequency at -40 and 125 C. Logic bench cases of a ring 1% and 3% slow (see L2 and L3). Model row lock_time.
   * - R4
     - In standby vctrl floats on 0.4 pF. At 125 C, 50 pA moves it 125 mV/ms, so after 0.2 to 0.5 ms the first error exceeds what 20 cycles can settle. The stopped E-TSPC counter also loses its state.
     - high
     - Standby refresh: the aligned loop runs 4 injected cycles every 256 reference cycles. The counter restarts aligned on exit.
     - ``model`` bench at every corner: standby of 1,024 reference cycles with the leakage measured at the corner, then exit, row relock (14 cycles at tt, ss and ff).
   * - R5
     - Lock is counted on ``win`` before the trim, but the untrimmed offset can exceed a 30 to 70 ps window, so lock never asserts and the trim never starts.
     - high
     - Lock window at least twice the worst untrimmed offset. Trim after lock. An acquire timeout sets ``cal_fail``.
     - ``offset`` bench, rows lock_window and trim_reach. ``model`` bench case with DN 25% weak: lock comes after 40 to 48 cycles, but the trim then runs to code 31, which cannot cancel 25%, and the logic sets ``cal_fail`` (row model_cases, in the pending list).
   * - R6
     - Injection turned on at an arbitrary counter phase. ``sel`` can open while the reference is high, or hold the ring for 4.5 ns. A missing reference edge keeps DN on for 10 ns, and loss of lock has no action.
     - high
     - Align step, ``gate`` closing one ring period after its ``fb`` edge, and loss of lock presetting vctrl and acquiring again.
     - ``model`` bench cases, row model_cases: injection turned on at 8 reference phases (lock again within 14 cycles at every phase), a missing and a 1 ns late reference edge (loss of lock, preset and lock again within 23 to 28 cycles). The start itself is covered on transistors by the ``inject`` bench's align case (see S2).
   * - R7
     - The NAND-NAND mux glitches low when ``sel`` falls while ref and fb are high and ``selb`` has not yet risen, stretching the injected cycle by 20 to 40 ps that the PFD cannot see.
     - medium
     - ``sel`` and ``selb`` make before break.
     - ``inject`` bench: the make-before-break margin inside sel_margin_ps and the period error after an injection. Loop row dj_injected.
   * - R8
     - ``early`` and ``win`` launched and captured by the same reference edge leave 50 to 100 ps to resolve. An unresolved ``early`` can move a 5-bit trim by 15 codes.
     - medium
     - ``early`` and ``win`` are held until the next gate and sampled on the falling reference edge. One code per trim step.
     - The PFD holds both until the next gate; the logic samples them on the falling reference edge. Logic bench case with random ``early`` after lock (the trim moved by one code a step and froze). The flow's constraints are not built yet.
   * - R9
     - The 40-cycle transistor run cannot converge the trim, and its start error is left to chance.
     - medium
     - Band and trim preset from that corner's own measurements, vctrl preset about 300 ps fast, runs at N = 8 and N = 5.
     - ``loop`` bench, rows lock_start, dj_injected and trim_reach.
   * - R10
     - The lock-time arithmetic of the first plan summed to 306 cycles, not 230, and the trim needs up to 20 steps.
     - low
     - Sequence recomputed: lock within 264 cycles (2.6 us), trim done by 424.
     - ``model`` bench, row lock_time: cold starts at N = 5 to 8 and changes of N from 8 to 5 and 5 to 8, each with its band search, lock within 3.08 us at worst (ss).
   * - S1
     - Cold start at N = 8 and 1.71 V. The search passes at 66 counts in 64 cycles, so the ring may have only 1.6 to 3% of speed in hand. A starved stage's delay goes roughly as C VDD / I, so when the supply rises to 1.89 V the ring can slow by up to 10%, vctrl leaves the window and lock is lost in service. Towards a slower band the margin is about 5% and acquire has no step back, so it can end in ``cal_fail``. Every row passed because each run holds supply and temperature fixed.
     - high
     - The ring's drift at a fixed band is measured over the supply range at both temperature ends, and held small by the stage and bias design (headers set the edges; dlbias takes current from the header diode as the supply rises). The band overlap must exceed twice that drift plus one count of the search. The search threshold follows from the drift D: the logic passes a band at 64 (1 + D) counts or more in 64 cycles, rounded up, and acquire may step one band slower.
     - ``delay_line`` bench: D over supply and temperature at the lock points (see T1), row band_hold at -40 and 125 C, every corner. The logic passes a band at PASS_COUNT, which the benches read from the logic. Logic bench case moving the ring by D while locked.
   * - S2
     - Leaving standby at N = 8 (ring period 1.25 ns), a counter that starts on a ring edge 1.1 ns after a reference edge selects, N periods later, an edge 1.1 ns after the next reference edge. ``sel`` opens while ref is already high, the mux output rises at once leaving a runt low pulse, and d1 can clear ``sel`` while fb is still low, adding a false edge. Starting one count ahead is used up by the delay of ``start`` from the logic (about 1 ns at ss).
     - high
     - ``start`` is retimed to fb inside the counter, and the count it loads is chosen so that, with every start delay included, the first selected edge comes before its reference edge; the ring then waits at the mux.
     - ``inject`` bench, align case: start launched at eight phases 0.2 to 1.0 ns after a reference edge, ring 0 and 5% fast, N = 5 and 8, every corner. The project's rows align_start (lead of the first selected edge) and align_count (the next selected edge is N fb rises later).
   * - T1
     - D counted supply drift alone, but the band stays fixed while the die heats: at ss and 1.89 V band 0 lost 5.2 to 6.8% between -40 and 125 C near the window's top, and the lock points sat 75 to 90 mV under it.
     - high
     - D is the drift over supply and temperature together at the lock points that the search rule gives, and band_hold uses it. The stage's footer and its bias were redesigned for temperature (see the design failures). The drift at the lock points is still 5 to 8.5%, so band_hold is not met at every corner; the row stands in the pending list with its figure.
     - ``delay_line`` bench: every ratio's lock point run at the four corners of the supply and temperature ranges, row band_hold. Logic bench case moving supply and temperature together while locked.
   * - T2
     - At ss, 1.89 V and -40 C band 7's K_T at the window's bottom was about 7.2 ns/V, so G reached 2.3, while the bandwidth row is judged over the whole window.
     - high
     - The V-to-I shares were rebalanced for a tuning ratio of 1.3 to 1.55 at every corner, which left G at 0.49 and the bandwidth at 11.0 MHz at ff (window bottom). The loop capacitor then went from 11 to 13 units (0.59 pF), for a largest G of 0.41 and 8.7 MHz at ff.
     - ``loopgain`` bench at every corner, row bandwidth. Crossing runs in the corner notes.
   * - T3
     - vpre was two thirds of the supply: 1.246 V at ff and 1.127 V at 1.71 V, so the search counted at voltages the range rows never measured.
     - medium
     - vpre comes from a bandgap, buffered to 1.2 V within 11.4 mV at every corner, supply and temperature.
     - ``delay_line`` and ``loop`` benches print vpre and search at it.
   * - F1
     - With D taken at the window's top (about 11.7%) the threshold is 72 counts, and band 0 at ss, 1.71 V, 125 C gives about 71.8 counts at N = 8, so a cold start would end in ``cal_fail``.
     - high
     - D is measured at the lock points, and band 0 is accepted from 64 counts (BAND0_COUNT).
     - Logic bench cold starts at N = 5 to 8. Model row lock_time at ss.
   * - F2
     - An ordinary pull-in from vpre gives 8 to 13 early compares, so a slower step on early compares fires during pull-in and the steps run away to ``cal_fail``.
     - high
     - vctrl is preset to vpre on every band step; a slower step only when no ``win`` comes within 30 compares of a preset and every compare was early; 48 cycles a band, at most two steps.
     - Logic bench cases of a ring too fast in its band (one slower step) and a calibration that cannot succeed (``cal_fail``, codes held).
   * - F4
     - Three one-bit search windows give 8 outcomes for 9 answers, so band 0 was handed over uncounted.
     - medium
     - A fourth window counts the band found.
     - Logic bench cold starts and the case where no band reaches the count.
   * - F5
     - The transistor loop was preset by a search at 66 counts, so its figures described states the loop no longer enters.
     - medium
     - The loop and loopgain benches pick the band by the logic's own rule, with PASS_COUNT read from the logic.
     - ``loop`` and ``loopgain`` benches.
   * - L1
     - A band counted 68 in its trial window and 67 in the fourth (band 5 at N = 6 runs at 67.7 counts), so the sequencer ended in ``cal_fail`` although band 4 would have locked.
     - high
     - The fourth window accepts the band found from one count under PASS_COUNT, the phase error of a 64-cycle count.
     - Logic bench cold start at N = 6.
   * - L2
     - A ring 1% slow at vpre gives compares inside the lock window, so none is late by the first rule, and the loop locked with vctrl 23 mV above the window.
     - medium
     - A faster step when neither of the two compares after the first following a preset is early.
     - Logic bench case of a ring 1% slow.
   * - L3
     - A ring 3% slow selects an edge after the reference edge, the PFD sees fb alone and reports early, and the loop locked at half the reference rate with lock asserted.
     - high
     - Lock also needs the terminal count to advance at least 6 times in its 8 compares, and fewer than 6 advances in the first 8 compares after a preset take a faster step.
     - Logic bench case of a ring 3% slow.
   * - P1
     - The logic's trim steps on ``early`` from the PFD, whose zero lies away from the zero at the mux output by the mux's path skew. In the settled transistor loop the error at the mux output less the error at the PFD pins is 45 and 65 ps at tt, 49 and 80 ps at ss and 30 and 38 ps at ff (N = 8 and 5, loop bench, schematic), because the ring's slow fb edges cross the mux later than the reference's sharp edges. A trim run by the logic would leave the output 30 to 80 ps off, beyond the 20 ps of lock_tt, while the transistor loop is preset to the mux's zero.
     - high
     - The PFD's input copies already carried most of the mux's path skew; what was left came from the copies' narrower fingers and from the edge flops' load on the copies' first stage, 11 to 31 ps in the closed loop. The mux is now drawn in fingers as wide as the copies' devices and the flops take their complement clock from their own inverters: the flops' arrival difference then lies within -2.7 to +2.5 ps of the error at the mux output (one-off probe of the loop deck near lock, tt, ss, ff, N = 8 and 5, schematic).
     - Covered: the loop bench presets the trim to the code whose charge zero lies where early clears in the offset deck, the code the logic's trim converges to, and the last ten cycles stay within 1.4 ps at tt, 8.8 ps at ss and 10.7 ps at ff (loop bench in CI, N = 8 and 5, schematic). The logic's trim does not step in the transistor run (it stays under override), which the pending list keeps (logic_transistor_trim).
   * - V1
     - The pump was not off with ``en`` low. ``en`` only parted ipm from ipump, while ``dn`` still joined the DN main cascode's gate to ipm, which kept ipump's last voltage, so DN current reached vctrl through the align wait (2.8 ns at ss), and the UP side was built the same way. At ss, N = 8 vctrl fell 38 mV around the first pumped compare and model_agreement was 35.2%. Every align (band step, relock, standby refresh and exit) did the same, while the model's pump, which multiplies every current by ``en``, did not.
     - high
     - ``pump_en`` rises on the falling reference edge after the align compare, so that compare never pumps. In cpump, ``en`` low ties the main cascodes' on levels (apm, ipm) to their off levels and the dumps' off levels to their on levels, so a pulse from the PFD moves no cascode gate; the references and bias lines stay biased. A first run of this fix settled 15 to 20 ps from zero in the closed loop, which was traced to the loop bench's trim preset rather than to the pump (see the design failures, Charge pump). Done.
     - ``pump`` bench case with ``en`` low and ``up`` and ``dn`` driven as in the align wait, own row pump_off_charge (at most 1 fC, every corner): 0.0002 fC at tt, ss and ff, where the earlier pump put -21.8 fC into vctrl at ss (pump bench, schematic). Logic unit bench check that ``pump_en`` moves only on the falling edge. ``loop`` bench row model_agreement at every corner, N = 8 and 5: 5.2% at tt, 14.2% at ss, 8.4% at ff (schematic with the extracted counter, one-bench runs).
   * - V2
     - Runt pulses on clk_out. ``clk_en`` is registered on the reference and changes about 0.35 ns after the compared ``fb`` edge, while ``fb`` is high for half a ring period, and clkbuf was NAND(in, en) then inverters. The first pulse at lock was 0.65 of 1 ns at N = 5 (0.275 of 0.625 ns at N = 8), the last before standby or a failure was cut, and ``enable`` low cleared ``clk_en`` at any phase. ``fb`` also drove the gate's NAND directly, so its load changed with ``en`` and the loop's phase error stepped by about 20 ps in the cycle where lock turned the buffer on.
     - high
     - Glitch-free gate in clkbuf: ``en`` passes through latches that are open only while the clock input is low, cleared while the bias is off, so every output pulse is whole. ``fb`` drives one fixed inverter ahead of the gate, so its load does not depend on ``en``.
     - ``buffer`` bench case: ``en`` toggled at 8 phases of the ring cycle at every corner, own row gate_pulse (shortest high and low pulse at clk_out at least 45% of the period): 49.4% at ss, 49.8% at tt, 49.6% at ff, where the earlier buffer gave 24.9% at ss (buffer bench, schematic). Rows duty and duty_mismatch, and the narrow-pfet fault caught by duty.
   * - V3
     - Leaving standby could not change band. The exit went to align without a preset, and the band-step rules count from a preset, so a ring that drifted during standby (up to the 8% that band_hold measures) ran 48 cycles without ``win`` and ended in ``cal_fail``.
     - medium
     - After a standby exit, 4 compares without ``win`` are a loss of lock: preset, acquire, band steps allowed.
     - Logic bench run standby_drift: lock at N = 8, standby, ring 10% slow, exit. Loss of lock 8.9 cycles after the exit, one band faster, lock again at 42.5 cycles, no ``cal_fail`` (logic bench, RTL and model at typical parameters).
   * - V4
     - A trim override overwrote the calibrated code (override set, TRIM written, override cleared: the written code stayed until N changed, about 34 ps of static offset at 20 codes off). A trim started from code 31 after an override stepped to 0, so DN jumped from +24% to -26% with the pump on.
     - medium
     - The calibrated code and the override code are separate registers, the pump gets the override code only while the override is set, and a step never leaves 0 for 31 or 31 for 0.
     - Logic bench run trim_override: override at 31 through the first lock, released, relock through standby, the trim stepping by one code to 15; override again gives 31, release gives 15. Unit bench monitors that the trim never wraps and that clearing the override returns the calibrated code.
   * - V5
     - Standby did not stop the ring. The core had no pin for it, so the ring and the counter ran at full rate and standby saved only the buffer.
     - medium
     - The core has a ring-stop input: dlbias ``stop`` takes vbn and vbp to the rails. The logic's ``ring_stop`` holds it between refreshes and releases it 4 cycles before each refresh's start and one cycle before start at the exit. The counter restarts aligned at each refresh. Because the stopped E-TSPC flops still conduct, a header pfet (cell counter_switch) opens the counter's supply while the ring is stopped and clamps sel, selb, gate and tc low.
     - ``standby`` bench at tt (whole core, schematic with the extracted counter): standby power, own row standby_power (at most 1 mW): 0.522 mW with the counter's supply switch open between refreshes (2.07 mW without it, most of it in the ratioed E-TSPC flops); own row standby_outputs (no rise of sel, gate or tc while the switch is open); the refresh and the exit start the ring aligned (own rows standby_restart and standby_restart_count). ``model`` bench row relock with the stopped ring: 14 cycles at tt, ss and ff.
   * - V6
     - The trim reached +23% on DN where the model case of DN 25% weak needs +33%, so the case ended in ``cal_fail`` at every corner. The plan's own budget (+-25%) was short.
     - medium
     - The trim moves DN by -35% to +35% in 31 steps. Not done: three attempts (2.5% and 2.9% a code, and the earlier 1.6% with the pump's enable redesign) are in the design failures (Charge pump). A step wide enough for the 25% case left the loop 15 to 20 ps off zero at ss, beyond lock_corners and dj_injected, on a trim preset that was itself off, so the trim is still 1.6% a code.
     - ``model`` bench row model_cases, in the pending list (with 2.9% a code it was met at tt, ss and ff, codes 28, 26 and 28). ``offset`` rows trim_reach and lock_window, ``loop`` rows lock_corners and dj_injected.
   * - V7
     - Wire estimates of 1 to 4 fF on the ring's nodes and the routes between blocks, where the drawn counter extracted 4 to 8 fF on each local node and 13 to 40 fF on its longer nets. band_high has 6% in hand at ss 125 C (847.9 MHz), so wires like the counter's would take the ring below 800 MHz.
     - medium
     - Every estimate from the drawn counter's extracted figures, with the ring resized where range is lost. This is taken with the ring's redesign for temperature (band_hold), which is not done yet.
     - Not covered yet. ``delay_line`` row band_high at ss and every loop row, once the ring is redesigned. The estimates of the ring's nodes are still the earlier ones.
   * - V8
     - Low findings of the same reading. No circuit fault moved a row of the model since the pump fault moved to the pump bench. The README's layout section held unfilled placeholders for the cell's size. The code stepped a band faster after two late compares following a preset, where the plan said 8. The logic bench never exercised the tc and lock watchdogs. ``clk_en`` stayed high while the loop reacquired after a loss of lock, so the output ran at the window's top (up to 12% fast) through band steps. A CTRL write while ``enable`` is low is lost.
     - low
     - The loop capacitor cut to three units is a planted fault. The README gives the cell's size from its layout. The plan now follows the code on the faster step, since a late compare with vctrl at the window's top means the band is slow. ``clk_en`` falls with a loss of lock and rises again with lock. The lost CTRL write is an integration note, since ``enable`` low resets the logic.
     - Fault lpf_three_units, caught by row bandwidth (``loopgain`` bench, 50 MHz at ff). Logic bench runs tc_watchdog (band step exactly at the 8th compare), lock_watchdog (a false lock at half the reference rate caught) and loss_of_lock (no clock at clk_out until lock returns).
   * - J1
     - The delay line's bias moves every stage at once. The headers mirror dlbias's diode 13.5 to 1 and the footers 7.4 to 1, and vbp and vbn carry only their wire and the stages' gates, so the diode's noise is a common-mode frequency noise of about 2.6 ps rms in the band by hand at tt. Summed per node from the kicks it would count 3 units of variance for 9, and a ``.noise`` of the ring nodes that holds dlbias would count it twice.
     - high
     - The bias is a source of its own: ``.noise`` of the bias cell's idl path and dlbias at the lock vctrl, with vbn and vbp loaded by the stages, read through a VCVS that forms the ring's fractional frequency change (kp v(vbp) + kn v(vbn), both sensitivities measured on the ring). The kicked rings run on ideal vbn and vbp, so the per-node sum holds the ring's own devices only.
     - ``jitter`` bench at every corner, row random_jitter with the share of each source printed. The bias is the largest source: 2.10, 1.81 and 2.02 ps at tt, ss and ff (80, 60 and 86% of the variance), against the plan's 3 ps line (one-bench runs, schematic).
   * - J2
     - Injection clears the ring's phase, not its frequency, so "ring noise cleared at each injection" overstates what the loop leaves of 1/f ring noise by 1.6 to 1.8, and the eighth edge's accumulation (2.83 sigma for white noise) is not what the band holds (about 1.4 sigma). The reference edge is the injected edge and reaches the output at about unity, not through a low-pass.
     - medium
     - ``model/jitter_budget.py`` is a per-edge model of the loop over 2^17 reference cycles: each ring period's error from the ring and the bias, the reference edge as the injected edge, the PFD's compare of the replaced edge, the pump's charge as time at the PFD, and e[k+1] = (1 - G) e[k] with the corner's G, integrated over the output edges' spectrum from 10 kHz to 50 MHz.
     - Known-answer tests of the budget: white ring noise gives 1.388 sigma open and 1.436 sigma at G = 0.22 (plan 1.39 and 1.43), the 1/f ratios are 1.58, 1.69 and 1.83 at G = 0.13, 0.22 and 0.42 (plan 1.61, 1.72 and 1.87, one Gaussian draw; the design failures give the scatter), a white reference passes at 1.057 and 1.19 of its loop-open figure at G = 0.13 and 0.42, and missing or garbled inputs fail.
   * - J3
     - A 1% kick moves a crossing by at most 3.75 ps, while the integration error at 200 steps a cycle is about 0.2 ps a period and always slow, and ngspice cuts its step around each kick, so an unpaired reading shows an advance of the size of the ISF's mean, which sets the flicker term.
     - medium
     - Each kick is read against an unkicked copy in the same deck, and each +q kick is followed by -q at the same phase (Gamma from their difference). Kicks beside each crossing run at 2q too. The decks take 400 steps a period.
     - ``jitter`` bench, every corner: isf_sign 1 (every -q kick moved its edge the other way), isf_linearity_pct 4.5, 3.6 and 6.1% at tt, ss and ff, and the ISF's mean, spread and peak of every node printed (one-bench runs, schematic).
   * - J4
     - CI took 267 CPU-minutes with no jitter bench, the loop bench about 77 of them, and the jitter bench as first planned (on the whole loop) would have added 36 to 130.
     - high
     - A CPU budget per bench in the plan. The jitter bench works on the bare delay line with its loads as capacitance (2.6 to 2.9 CPU-minutes a corner). The loop bench runs N = 8 at every corner and N = 5 at tt, and ``make loop-ratios`` runs N = 5, 6 and 7 at ss and ff. The buffer's mismatch samples run bands 0 and 7 alone, and the inject and standby searches stop two ring cycles after the edge they read.
     - CI's time and CPU, printed by ``.ci/run``, and the README's table of each bench's CPU at tt. The ``loop-ratios`` record in the README.
   * - J5
     - The ripple run as planned could not read its row. 20 mV moves the ring 0.06 to 0.5% in frequency and the loop leaves 0.15 to 0.44 of it at 1 MHz, while the noiseless loop already spreads its periods by 12 to 23 ps, and the last ten cycles hold 36 degrees of the 1 us ripple.
     - medium
     - supply_jitter is each output edge's time error less the mean of its edge index, over one whole ripple period after 22 settling cycles, on a run started in lock. It is a make target, ``make ripple``, whose figures are recorded. A run with no ripple (``ripple_none``) shows what is left of the loop's own pattern.
     - ``make ripple`` at tt, ss and ff (ripple bench, schematic with the extracted counter): supply_jitter 7.41, 25.66 and 9.41 ps against 15 ps, so ss misses. The stretch row stays in the pending list with these figures.
   * - C1
     - N = 7 divided by 8 at 1.0 GHz, ss, on the ring's own fb edges.
     - medium
     - match0 through a transmission gate, tc_b with a fast rise.
     - ``counter`` bench, fb from the ring's third stage.
