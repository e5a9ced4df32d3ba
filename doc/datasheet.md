# PHEMUL datasheet

PHEMUL is a multiplying delay-locked loop (MDLL) clock IP on SKY130. It multiplies a 100 MHz reference by N = 5, 6, 7 or 8 and drives the 500 to 800 MHz clock pin (100 fF) of a serial-link transmitter. It runs from one 1.8 V supply (1.71 to 1.89 V) between -40 and 125 C.

A ring of one NAND-NAND injection mux and three current-starved inverters runs at N times the reference. Once every reference cycle an E-TSPC counter selects the received reference edge in place of the ring's own edge, so the ring's phase error is cleared every N cycles. A phase detector gated to that injected cycle compares the reference edge with the ring edge it replaced, and a 20 uA charge pump on one capacitor sets the stage delay so that N ring periods fill one reference period. A control block `phemul_ctrl`, clocked by the received reference, starts the IP, finds the ring's band, calibrates the pump's imbalance against the injection offset, and reports lock and loss of lock.

The IP is delivered as:

- the circuit: eleven leaf cells as xschem schematics (`xschem/`), the SPICE levels above them (`spice/`), the E-TSPC counter also drawn in Magic (`layout/`);
- the control logic in synthesisable SystemVerilog (`rtl/`), with a script that takes it through the kit's stock OpenROAD flow (`flow/`);
- a behavioural model for the integrator's ngspice decks (`model/phemul.spice`, described in `doc/model.md`);
- this datasheet, the design review (`doc/design_review.rst`), the design failures (`doc/failures.md`) and the corner crossings (`doc/corners.md`).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V (1.8 V nominal) |
| Temperature | -40 to 125 C |
| Reference | 100 MHz square wave, delivered through 50 ohm with 200 ps edges |
| Multiply ratio N | 5, 6, 7 or 8 (CTRL.nsel = N - 5) |
| Output | 500, 600, 700 or 800 MHz into a 100 fF clock pin |
| Loop bandwidth | at most 10 MHz at every corner, ratio, band and control voltage |

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref_in | in | 100 MHz reference, received by two inverters (refrx). Every part of the logic runs on the received edge. |
| enable | in | Low holds the logic in reset, the bias off, the ring stopped and clk_out low. Raising it starts the sequence below. It is synchronised to the reference, and reset is released on the second reference edge after it rises. |
| standby | in | High enters standby (see Modes). Synchronised by two flops. |
| wr_en, wr_addr[2:0], wr_data[7:0] | in | Register write port, sampled on the rising edge of the received reference. Inputs must change 0.2 to 2.0 ns after that edge. |
| rd_addr[2:0] | in | Register read address, same timing as the write port. |
| rd_data[7:0] | out | Registered read data, valid one reference cycle after rd_addr. |
| clk_out | out | The multiplied clock. Held low until lock, from loss of lock until lock returns, and in standby, through a glitch-free gate. |
| lock | out | High after 8 consecutive compares inside the lock window. Low in every state except trim and locked. |
| lol | out | Loss of lock, set after 4 consecutive compares outside the window once locked. It stays set until STATUS is written. |
| vdd, vss | supply | One supply for the analog core. The logic's own supply is the digital domain's. |

## Registers

Writes take effect on the next rising edge of the received reference. Every register returns to the reset value while enable is low, so a write while enable is low is lost.

| Address | Register | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | CTRL | [1:0] nsel | 3 | N - 5. A write with a new N reruns the band search. |
| | | [2] band_override | 0 | Use BAND in place of the search. |
| | | [3] trim_override | 0 | Give the pump TRIM in place of the calibrated code. |
| 1 | BAND | [2:0] band | 0 | Band under override, 0 fastest and 7 slowest. |
| 2 | TRIM | [4:0] trim | 16 | Pump trim under override. |
| 3 | STATUS | [0] lock, [1] lol, [2] cal_fail, [5:3] state | 0 | Read only. A write clears lol. |
| 4 | CODES | [2:0] band, [7:3] trim | 0 | Codes in use. |
| 5 | COUNT | [7:0] | 0 | tc count of the last search window. |

The state field reads 0 bias, 1 search, 2 align, 3 acquire, 4 trim, 5 locked, 6 standby and 7 fail.

## Start-up

The chip team applies the supply with enable low, starts the reference, and then raises enable. Nothing needs to be written for a cold start at N = 8 (the reset value of nsel). For another ratio, CTRL is written after enable rises, which restarts the sequence at the bias step.

| Step | Cycles | What happens |
|---|---|---|
| bias | 16 | bias on, pump off, vctrl preset to the top of the control window |
| band search | 4 x 66 | binary search for the slowest band whose tc count over 64 reference cycles is at least 68, with the ring free and the pump off; a fourth window confirms the band |
| align | 2 | start is retimed to the ring, so that the first selected edge precedes its reference edge; the pump is enabled on the falling reference edge after the align compare |
| acquire | up to 48 a band | the loop pulls vctrl down from the top of the window; lock after 8 consecutive compares inside the lock window, with at most two band steps |
| trim | up to 20 x 8 | one trim code a step every 8 compares from early, frozen after four reversals |

lock rises with the end of acquire, and clk_out starts with it, whole. The trim then runs with lock asserted, because at the sign-off corners the lock window is wider than the worst untrimmed offset by a factor of two (row lock_window). Until the trim freezes (STATUS state 5), which took 97 reference cycles after lock in the trim run at tt (Trim on transistors, below), the error of the injected cycle is bounded only by the lock window, and the dj_injected figure holds from the freeze on.

### Cold start in the model

`make model-demo` runs the behavioural model at its default (tt) parameters from enable until the trim freezes, at N = 8 with nothing written (model, 1.8 V, about 1 CPU-minute).

| Step | Begins after enable | Reference cycles |
|---|---|---|
| bias | 0.026 us | 2.6 |
| search (bands 4, 2 and 1 tried, band 1 confirmed) | 0.186 us | 18.6 |
| align | 2.826 us | 282.6 |
| acquire | 2.846 us | 284.6 |
| lock | 3.026 us | 302.6 |
| trim frozen (code 11, 17 steps) | 4.396 us | 439.6 |

![Cold start of the model at tt](cold_start.png)

The plot is made by `make cold-start-plot` from the cycle table of the same run. In the model the loop settles at -52.2 ps at the phase detector's pins, where the transistor loop at tt settles at -47.3 ps. At the mux output the model reads -36.9 ps, because its mux skew is about 30 ps short of the transistors'. The transistors' own settled error at the mux is +2.87 ps after their trim froze at code 14 (Trim on transistors, below), and the lock rows give it at every corner. So the model's figure at the mux is the model's own and not an estimate of the IP's.

### Power-up on transistors

The loop bench also runs a power-up at tt, N = 8 (CI, schematic with the extracted counter, the logic through d_cosim driving bias_en and preset too). The supply ramps from zero to 1.8 V in 200 ns with enable low and the reference running, enable rises 26 ns after the ramp, and band and trim are written under override at the loop bench's presets, since the band search on transistors would take about an hour of CPU. clk_out makes no pulse from the ramp until lock (row powerup_pulses, 0; in the run of commit 6980cff it stayed below 0.11 V). bias_en rose 25.5 ns after enable, vctrl was held at the top of the window for 16 cycles, lock rose 375.5 ns after enable (17 compares after the pump was enabled), and the first clk_out rise came 2.6 ns after lock.

Before enable, with the logic in reset, the ring stopped and the counter's supply open, the core drew 0.056 mA (0.100 mW) over the last reference cycle before enable (row disabled_power, release check run of commit cd328f7). One-off runs of the same deck at ss and ff, not in CI, gave 0.078 and 0.130 mW. The power-up figures above are those of the same run.

## Modes

### Change of N

A write of CTRL with a new nsel restarts the sequence at the bias step and reruns the band search, as a cold start does, so lock returns within the cold-start time. lock falls and clk_out is held low at the write, and clk_out starts again whole at lock.

### Band override

With CTRL.band_override set, the search is skipped and the ring runs in BAND. Acquire does not step the band under override: where it would (two late compares right after a preset, too few tc counts, or no compare in the window within 30 cycles of a preset with every compare early), the logic stops in fail and sets cal_fail. The override lets a chip team start in a band found earlier, which saves the 264 cycles of the search.

### Trim override

The calibrated trim code and the TRIM register are held apart. With CTRL.trim_override set, the pump takes TRIM. Clearing the override returns the calibrated code. A trim that has not finished runs at the next lock. A trim step that reaches code 0 or 31 stops there and sets cal_fail, and the code never wraps.

### Loss of lock

Once locked, 4 consecutive compares outside the lock window set lol. lock falls, clk_out is held low through the gate, and the logic presets vctrl to the top of the window and acquires again, with band steps allowed. clk_out is held because acquire starts at the window's top, where the ring can run up to 12% fast. lol stays set until STATUS is written.

### Standby

With standby high the clock buffer is gated, the pump is disabled, the ring is stopped through the delay line's bias (ring_stop) and the counter's supply switch opens, because the E-TSPC flops are ratioed and draw current at any stopped count. Band and trim are kept. While the switch is open the counter's sel, selb, gate and tc are held low, so the mux output is low and the phase detector and the logic see no edge.

Every 256 reference cycles the ring is released 4 cycles before a refresh, which runs the loop for 4 injected cycles to hold vctrl. At the exit the ring is released one cycle before start, and lock returns after the align step and 8 compares. If the ring drifted in standby, 4 compares in a row outside the window count as a loss of lock, so the loop presets and may change band.

### Enable low

enable low resets the logic at once: the bias is turned off, the pump is disabled, the ring is held stopped through the delay line's bias (ring_stop, released with bias_en), the counter's supply switch opens, clk_out is held low through the gate's clear, and every register returns to its reset value. A CTRL, BAND or TRIM write while enable is low is lost, so the codes must be written after enable rises. The disabled core draws 0.100 mW at tt (row disabled_power, below).

## Performance

### Rows of the specification

Figures from the whole sign-off run of commit cd328f7 on a fresh clone with an empty HOME (`signoff run signoff/phemul.toml --release`, the release check below), except lock_window and trim_reach, whose offset bench passed its time-out at ff in that run. Those two are the offset bench's own printed figures at tt, ss and ff in the CI run of commit dfe1ddb, read from its run folders before that run had ended (its verdict was not seen), and they equal the CI run of 693dd12's. Each row gives its worst figure over the sign-off corners and the range over the corners it ran at.

| Row | Limit | Worst figure | Worst at | Range | Bench | Source |
|---|---|---|---|---|---|---|
| band_low: lowest frequency of all bands in the window | at most 500 MHz | 473.8 MHz | ff, 125 C | 254.9 to 473.8 | delay_line | schematic |
| band_high: highest frequency of all bands in the window | at least 800 MHz | 850.0 MHz | ss, 125 C | 850.0 to 1192.8 | delay_line | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 12.27% | ss, 125 C | 12.27 to 29.71 | delay_line | schematic |
| lock_time: cold start or change of N to lock, with the band search | at most 5 us | 3.07 us | ss | 3.03 to 3.07 | model | model |
| relock: reference cycles from the end of standby to lock | at most 20 | 14 | every corner | 14 | model | model |
| random_jitter: integrated 10 kHz to 50 MHz at 800 MHz | at most 10 ps rms | 2.35 ps | tt | 2.18 to 2.35 | jitter | estimate from schematic sensitivities and .noise |
| dj_injected: output period spread at the injected cycle after trim | at most 30 ps pp | 23.09 ps | tt (N = 5) | 9.53 to 23.09 | loop | schematic |
| counter_1ghz: counter at a 1.0 GHz input | at least 1.0 GHz | 1.0 GHz (N = 8 fails at 1.1 GHz), counter bench run alone | ss, 125 C | 1.0 to 1.8 | counter | extracted layout |
| duty: output duty error | at most 5% | 0.67% | ff | 0.45 to 0.67 | buffer | schematic |
| duty_mismatch: 20 mismatch samples, bands 0 and 7 | at most 5% | 3.42% | tt, sample 5 | 0.64 to 3.42 | buffer | schematic |
| power: analog IP locked at 800 MHz | at most 8 mW | 5.09 mW | tt | | loop | schematic |
| bandwidth: loop bandwidth over N, band and window | at most 10 MHz | 9.34 MHz | ff | 3.10 to 9.34 | loopgain | measured gains of the schematic blocks |
| injection_window: least sel window margin | at least 20 ps | 39.6 ps | ff | 39.6 to 53.8 | inject | schematic |
| lock_window: lock window over the worst untrimmed offset | at least 2 | 2.46 | ff | 2.46 to 4.46 | offset (CI run of dfe1ddb) | schematic |
| trim_reach: trim reach over the worst untrimmed offset | at least 1.2 | 1.72 | ff | 1.72 to 2.63 | offset (CI run of dfe1ddb) | schematic |
| lock_tt: phase error over the last ten cycles, whole transistor loop | at most 20 ps | 5.25 ps | tt (N = 5) | | loop | schematic |
| lock_corners: the same at every corner | at most 20 ps | 7.98 ps | ff | 4.25 to 7.98 | loop | schematic |
| lock_start: phase error of the first compare | at least 100 ps | 349.6 ps | ss | 349.6 to 442.5 | loop | schematic |
| model_agreement: model against transistors over the compared cycles | at most 20% | 5.76% | ff | 5.00 to 5.76 | loop | model and schematic |
| logic_bench: failed checks of the logic's bench | 0 | 0 | | | logic | RTL around the model |
| logic_reset: outputs unknown after reset | 0 | 0 | | | logic | RTL (Icarus) |
| flow_violations: routing violations | 0 | 0 | | | flow | routed logic |
| flow_setup: worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.186 ns | | | flow | routed logic |
| flow_hold: worst hold slack | at least 0 ns | 0.091 ns | | | flow | routed logic |
| supply_jitter (stretch): 20 mV pp ripple at 1 MHz | at most 15 ps pp | 25.66 ps, **not met** | ss | 7.41 to 25.66 | ripple (`make ripple`, commits 1737b49 and a505f80) | schematic |

Rows met on the schematic are not signed off: only `SIGNOFF PASS` is, and the main configuration ends `SIGNOFF OPEN` with the rows of the open items below.

### Project rows

| Row | Limit | Worst figure | Worst at | Bench | Source |
|---|---|---|---|---|---|
| band_hold: overlap left after the drift D over supply and temperature | at least 0% | -7.70%, **not met** | ff, 125 C | delay_line | schematic |
| model_cases: model cases that miss their own outcome | 0 | 1 (25% pump mismatch), **not met** | tt and ss (0 at ff) | model | model |
| align_start: lead of the first selected edge after start | at least 20 ps | 724.4 ps | ff | inject | schematic |
| align_count: starts followed by a wrong count | 0 | 0 | every corner | inject | schematic |
| pump_balance: UP against DN at the centre trim code | at most 10% | 2.06% | ss | pump | schematic |
| pump_off_charge: charge into vctrl with the pump disabled | at most 1 fC | 0.0002 fC | every corner | pump | schematic |
| gate_pulse: shortest clk_out pulse while en toggles | at least 45% of the period | 49.4% | ss | buffer | schematic |
| loop_logic_lock: lock asserted by the logic at the end of the transistor run | 1 | 1 | every corner | loop | schematic with the RTL through d_cosim |
| standby_power: whole core in standby | at most 1 mW | 0.522 mW | tt | standby | schematic |
| standby_restart: lead of the first selected edge after a refresh and after the exit | at least 20 ps | 2015.5 ps | tt | standby | schematic |
| standby_restart_count | 0 | 0 | tt | standby | schematic |
| standby_outputs: rises of sel, gate and tc while the counter's supply is open | 0 | 0 | tt | standby | schematic |
| powerup_pulses: clk_out pulses from a supply ramp with enable low to lock | 0 | 0 | tt | loop | schematic with the RTL through d_cosim |
| disabled_power: whole core with enable low at full supply | at most 0.2 mW | 0.100 mW | tt | loop | schematic with the RTL through d_cosim |

### Other ratios at ss and ff

CI runs the transistor loop at N = 8 at every corner and at N = 5 at tt. `make loop-ratios` runs N = 5, 6 and 7 at ss and ff with the same bench (run of commit b341900, schematic with the extracted counter, the logic through d_cosim). Every ratio locked and the logic asserted lock in each.

| Corner | N | Band, trim | lock_error_ps | start_error_ps | dj_pp_ps | agreement_pct | Compares to lock |
|---|---|---|---|---|---|---|---|
| ss | 5 | 3, 16 | 7.117 | 361.4 | 13.54 | 14.24 | 10 |
| ss | 6 | 2, 15 | 5.088 | 387.2 | 12.96 | 3.73 | 11 |
| ss | 7 | 0, 17 | 4.183 | 386.2 | 14.51 | 5.36 | 11 |
| ff | 5 | 7, 9 | 8.011 | 442.9 | 11.67 | 8.40 | 11 |
| ff | 6 | 7, 7 | 7.933 | 437.5 | 9.22 | 5.19 | 13 |
| ff | 7 | 4, 8 | 8.401 | 469.1 | 9.848 | 5.43 | 13 |

The worst lock error over every ratio and corner is 8.40 ps (ff, N = 7), and the worst model agreement is 14.2% (ss, N = 5).

### Random jitter

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is built from simulated sensitivities and device noise and put through a model of the loop. The jitter bench works at each corner's 800 MHz lock point. The ring's impulse sensitivity comes from small charge kicks on six ring nodes at 20 phases, and `.noise` at the same 20 bias points gives each device's noise into each node. The delay line's bias, the reference path and the pump are sources of their own. `model/jitter_budget.py` runs a per-edge model of the loop over 2^17 reference cycles, integrates the output edges' spectrum from 10 kHz to 50 MHz for each source alone, and adds the sources in power.

| Corner | Total (rms) | Ring | Delay-line bias | Reference path | Pump | G |
|---|---|---|---|---|---|---|
| tt | **2.35 ps** | 0.71 ps | 2.10 ps | 0.60 ps | 0.46 ps | 0.179 |
| ss | 2.34 ps | 0.73 ps | 1.81 ps | 1.20 ps | 0.43 ps | 0.109 |
| ff | 2.18 ps | 0.63 ps | 2.02 ps | 0.28 ps | 0.45 ps | 0.258 |

These are the jitter bench's figures in the release check run of commit cd328f7, the same, to the digits given, as in the CI run of 693dd12 (estimate from schematic sensitivities and .noise). The delay line's bias is the largest source at every corner, because dlbias moves every stage at once.

![Phase noise by source at tt](phase_noise.png)

The plot is made by `make phase-noise-plot` from the table of the jitter bench at tt in the CI run of 693dd12.

### Supply ripple

`make ripple` runs the whole transistor loop at N = 8 with 20 mV peak to peak at 1 MHz on vdd. After 22 settling cycles, every clk_out rise over one ripple period is compared with the ideal grid, and each edge index's own mean is removed (injection gives every index a fixed error of its own). The stretch row allows 15 ps peak to peak.

| Corner | supply_jitter | Same run without ripple | G at lock |
|---|---|---|---|
| tt | 7.41 ps | 1.59 ps | 0.174 |
| ss | 25.66 ps, **not met** | 3.46 ps | 0.109 |
| ff | 9.41 ps | 0.47 ps | 0.257 |

These come from the ripple bench (`bench/ripple.toml`), schematic with the extracted counter, at commits 1737b49 (tt, ff) and a505f80 (ss). ss misses because its loop gain is the lowest and the ripple moves its ring the most (0.20% peak to peak in the loop).

### Tuning curves

![Tuning curves of every band at tt, ss and ff](tuning_curves.png)

The curves come from `make tuning-curves` (the tuning bench of `bench/datasheet.toml`, the delay_line bench's own deck with the drawn counter's extracted load, 7 points from 0.5 to 1.3 V in each band, each corner at its own supply and temperature). The lock points are those of the delay_line bench's search and lock rules.

| Band | tt, 0.6 / 1.2 V (MHz) | ss, 0.6 / 1.2 V (MHz) | ff, 0.6 / 1.2 V (MHz) |
|---|---|---|---|
| 0 | 741.3 / 1013.5 | 663.0 / 850.0 | 823.1 / 1192.7 |
| 1 | 641.1 / 893.2 | 568.9 / 744.2 | 725.4 / 1067.3 |
| 2 | 561.8 / 793.3 | 494.2 / 655.7 | 645.3 / 961.5 |
| 3 | 502.3 / 716.4 | 438.9 / 588.4 | 583.6 / 877.2 |
| 4 | 451.9 / 650.3 | 392.1 / 529.8 | 530.9 / 804.0 |
| 5 | 412.7 / 597.6 | 356.3 / 484.7 | 488.7 / 745.0 |
| 6 | 378.4 / 551.0 | 325.2 / 444.9 | 451.4 / 691.5 |
| 7 | 350.6 / 513.1 | 300.3 / 412.5 | 420.6 / 647.6 |

| N | tt: band, vlock, Kvco | ss | ff |
|---|---|---|---|
| 5 | 6, 1.066 V, 283 MHz/V | 3, 0.888 V, 255 MHz/V | 7, 0.872 V, 388 MHz/V |
| 6 | 4, 1.086 V, 323 MHz/V | 2, 1.030 V, 261 MHz/V | 7, 1.112 V, 373 MHz/V |
| 7 | 2, 1.006 V, 382 MHz/V | 0, 0.744 V, 328 MHz/V | 5, 1.127 V, 420 MHz/V |
| 8 | 1, 1.022 V, 410 MHz/V | 0, 1.067 V, 292 MHz/V | 3, 1.085 V, 479 MHz/V |

At ff, N = 7, the delay_line bench's rule picks band 5, while the loop's own search in the whole core picked band 4 (`make loop-ratios`). N = 5 at ff sits in band 7 at 0.87 V, the nearest of all lock points to the window's bottom, which is where band_hold misses.

### Power by block

`make power-blocks` runs the whole transistor loop at tt, N = 8, started at the lock voltage, on copies of the levels in which every block has its own supply source, and averages the last 10 of 20 reference cycles (power bench of `bench/datasheet.toml`, schematic with the extracted counter, commit f06a5d7). It locked with a lock error of 3.33 ps.

| Block | Power (mW) | Plan's budget (mW) |
|---|---|---|
| Ring: three stages with their band banks, and dlbias | 1.029 | 1.5 with the mux |
| Injection mux | 0.345 | |
| Counter with its supply switch and retiming flops | 2.415 | 1.5 |
| Clock buffer into 100 fF | 0.716 | 0.8 |
| refrx, pfd, pump and bias | 0.567 (0.022, 0.190, 0.105, 0.250) | 0.5 |
| Analog total | 5.072 | 8 (row power) |

The counter and the four small blocks are over their budgets (by 0.9 and 0.07 mW), and the analog total is within the power row. The logic is not in these figures. The flow's own power report for the routed logic (CI run of 693dd12) gives 2.40 mW at its slow corner and 3.48 mW at its fast corner. That report has no switching activity and clocks tc at the 250 MHz of its timing constraint where the counter gives 100 MHz in service, so it is an upper figure and not a simulation.

### Area

`make area` (`doc/area.tcl`) prints the area by block. Only the counter is drawn. Every other figure is an estimate: the block's device area from its schematic netlist, times 16.6, the counter's ratio of drawn area to its own device area. That ratio is high for large devices and capacitors, so the table also gives the estimate with the capacitors and resistors at their own size.

| Block | Area (um2) | With passives at their own size (um2) | Source |
|---|---|---|---|
| etspc_counter | 3136 | 3136 | drawn layout (66.0 by 47.51 um) |
| counter_switch | 6217 | 6217 | estimate |
| cpump | 68797 | 9072 | estimate |
| bias | 12855 | 4818 | estimate |
| dstage (three) | 7235 | 5191 | estimate |
| lpf | 4684 | 399 | estimate |
| pfd | 1979 | 1979 | estimate |
| dlbias | 1537 | 814 | estimate |
| clkbuf | 1363 | 1363 | estimate |
| injmux | 806 | 806 | estimate |
| refrx | 303 | 303 | estimate |
| Analog total | 108911 | 34096 | |
| Logic, routed block | 62983 | | flow report, CI run of 693dd12 (19374 um2 of cells at 25% utilisation) |

### Trim on transistors

The trim's own stepping was run on the whole transistor loop at tt, N = 8, with the logic through d_cosim, the band under override and the trim free from its centre code (`make trim-run`, bench `trim_run` of `bench/trim_run.toml`, schematic with the extracted counter, commit 36c61d1, 54 CPU-minutes). The run's own copy of the core puts a 0 V source between the pump's output and vctrl, so the pump's charge is read in every reference cycle.

| Figure | Value |
|---|---|
| Frozen code | 14, the code the loop bench presets at tt |
| Freeze | 97 reference cycles after lock, after 12 steps and 4 reversals |
| Settled phase error at the mux output (last 10 cycles) | +2.87 ps, spread under 0.01 ps |
| Largest charge at a code change, beyond the cycles beside it | -0.47 fC (-0.79 mV on 0.599 pF), at 16 to 15, where all five bits switch |
| Other code changes | 0.02 to 0.15 fC |
| Largest such charge in a cycle without a change | +0.12 fC, the loop's recovery in the cycle after the 16 to 15 change |
| Lock | asserted from the 11th compare to the end, lol and cal_fail never set |

The trim hunts before it freezes: from 16 it ran down to 12 and back to 15, then between 13 and 15. After each step the loop's phase drifts for more than the 8 compares of a step, so a step's majority of early still reflects the codes before it. The frozen code is where the fourth reversal falls, here the right one. Only tt at N = 8 was run on transistors, and the model runs the trim at every corner.

### Corner crossings

The specification's ranges allow any supply and temperature at any process, and the kit's passives can move against its transistors. `make crossings` runs each block's shortest bench once at five crossings (A: ss, 1.71 V, -40 C, high R and C; B: ff, 1.71 V, 125 C, low; C: ss, 1.89 V, 125 C, high; D: ss, 1.71 V, 125 C, low; E: ff, 1.89 V, -40 C, high), schematic with the extracted counter, on the cells of this release. `doc/corners.md` gives every figure with its run. Every run gave its figures, and these rows miss there:

| Row | Limit | Miss | Cause |
|---|---|---|---|
| band_hold | at least 0% | -15.36% at B, -0.48% at C, -2.26% at D | N = 5 locks near the window's bottom, where the ring drifts most with temperature |
| lock_window | at least 2 | 1.43 at A, 1.69 at B | the bias gives the pump 14.1 uA at A, and UP's switching charge exceeds DN's by 2.99 fC; at B DN is 4.3% stronger at the top of the window |
| trim_reach | at least 1.2 | 0.55 at A, 1.04 at B | the same offsets against 6.2 and 5.0 ps a code |
| duty_mismatch | at most 5% | 5.57% at A (2 of 20 samples) | the buffer's threshold mismatch on the slowest fb edges of any crossing |

Every other row holds at every crossing, among them the bandwidth (at most 6.18 MHz), the counter at 1.0 GHz (D at the limit, with N = 8 failing at 1.1 GHz; the others at 1.2 to 1.7 GHz) and the injection window (39.5 ps at E). The misses stand in the pending list.

## Open items

`signoff/pending` lists every figure not met and every part not built, each with its best figure and its reason, and CI prints it. On this release it holds:

- band_hold, the overlap left after the ring's drift over supply and temperature: -7.70% at ff, 125 C (above), and -15.4%, -0.5% and -2.3% at crossings B, C and D. Two attempts are recorded in the design failures, and a third needs a redesign of the delay stage.
- model_cases: the model's 25% pump mismatch case ends in cal_fail at tt and ss, because the trim's 1.6% a code reaches about 23% of DN where 33% is needed. Three attempts on the trim's step are recorded in the design failures.
- supply_jitter, the stretch row: 25.66 ps at ss against 15 ps (`make ripple`, above).
- lock_window (1.43 at A, 1.69 at B), trim_reach (0.55 at A, 1.04 at B) and duty_mismatch (5.57% at A) at the corner crossings.
- The ring's wire loads (design review V7), still the first estimates where the drawn counter shows larger ones.
- Mode changes on transistors: a band step, an override, a change of N and a loss of lock are read at the pins in the logic bench around the model only.

### Release check

`signoff run --release` was run on a fresh clone of commit cd328f7 with an empty HOME, both configurations side by side on 8 cores (7172 s of wall time and 552.6 CPU-minutes of user time in all, the CI run of the next commit beside it over the last 20 minutes):

- `phemul_counter`: SIGNOFF PASS (lock, pex, lvs, drc, spec with counter_1ghz_extracted 1 GHz at ss -40 C, faults 1 of 1).
- `phemul`: SIGNOFF FAIL, spec 34 of 38 items passed in 4098 s, faults 5 of 5 caught in 3055 s. The four that failed: band_hold (-7.70%) and model_cases (1), both open rows of the pending list, and lock_window and trim_reach, which were not measured because the offset bench passed its 30-minute time-out at ff. The offset bench's time-out is now 80 minutes (design failures, Offset bench time-out at ff).

In the CI run of dfe1ddb, with the new time-out, the offset bench at ff ended in about 38 minutes of wall time with lock_window 2.46 and trim_reach 1.72. So a release still holds band_hold and model_cases open, with every other pending row; a release check with the new time-out was not run.

## What was simulated and what was not

Simulated:

- Every block on its own bench at tt, ss and ff, with both temperature ends for the delay line and the counter, from the schematics with estimated wire loads and junction areas, and the counter from its extracted layout (capacitance only) wherever a bench holds it.
- The whole transistor loop with every analog block as transistors and the logic as RTL through d_cosim: 40 reference cycles at N = 8 at every corner and at N = 5 at tt in CI, N = 5, 6 and 7 at ss and ff in `make loop-ratios`, the trim's stepping at tt and N = 8 in `make trim-run`, a 1 MHz supply ripple at every corner in `make ripple`, and a power-up from a supply ramp to lock at tt in CI.
- The cold start with the band search, the relock from standby, the loss of lock and the model cases (a missing and a late reference edge, injection at eight phases, 25% pump mismatch) in the behavioural model, with parameters fitted at each corner.
- The logic in its own bench around the model, its reset in Icarus, and its routed netlist's timing at the flow's slow and fast corners.
- Mismatch, 20 samples with fixed seeds, on the clock buffer's duty cycle only.
- Each block's shortest bench at five crossings of process, supply, temperature and passives (`make crossings`, `doc/corners.md`).

Not simulated:

- The layout of every block but the counter, so their wire loads are estimates, and no resistance of any wire, no substrate coupling and no supply network.
- The band search, the relock from standby and a loss of lock on transistors. Those run in the model alone, and the transistor loop starts from preset codes.
- Random jitter as noise in time. It is an estimate from `.noise` and the impulse sensitivity, and supply and substrate noise other than the 1 MHz ripple are not in it.
- Mismatch of the ring, the phase detector, the pump and the counter beyond what the trim covers, and the trim's stepping at ss and ff on transistors.
- The logic's gate netlist in the loop, and the logic's power other than the flow's own report.
- Electromigration, ageing, ESD and the package.
- Quadrature outputs for a half-rate serializer, which are later work.

## Sources of the figures

Every figure in this datasheet names the run that made it and its source:

- **schematic** means the ten undrawn cells from their schematic netlists with estimated wire loads and junction areas, and the counter from its extracted layout (capacitance only) wherever the bench holds it;
- **extracted layout** means the counter's own layout, extracted;
- **model** means the behavioural model with its parameters measured by the same bench at the same corner;
- **estimate** means a figure computed from simulated sensitivities and device noise, not from a noisy simulation.

The sign-off corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C), with the kit's resistors and capacitors moving with the transistors. The delay_line and counter benches run both temperature ends at every corner.
