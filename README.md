# PHEMUL

PHEMUL is a multiplying delay-locked loop (MDLL) clock IP on SKY130. It multiplies a 100 MHz reference by N = 5, 6, 7 or 8 and drives the 500 to 800 MHz clock pin of a serial-link transmitter, from a 1.71 to 1.89 V supply between -40 and 125 C. A ring of one NAND-NAND injection mux and three current-starved inverters runs at N times the reference. Once every reference cycle an E-TSPC counter selects the received reference edge in place of the ring's own edge, so the ring's phase error is cleared every N cycles. A PFD gated to that injected cycle compares the reference edge with the ring edge it replaced, and a 20 uA charge pump on one capacitor sets the stage delay so that N ring periods fill one reference period.

```
ref_in -- refrx --+--------------> injmux --> dstage --> dstage --> dstage --+--> clkbuf --> clk_out (100 fF)
                  |          sel,selb ^   |  d1                             |  fb
                  |                   +-- etspc_counter (fb, mux, d1) <------+
                  +----> pfd <-- gate ----+                                  |
                          | up/dn, early, win                                |
                          v                                                  |
           cpump (20 uA, trim[4:0]) --> lpf (0.59 pF, preset) --> vctrl --> dlbias --> vbn/vbp
           bias (beta multiplier) --> ipump, idl, vpre
```

## Results

Figures as printed by `signoff run signoff/phemul.toml` in a run of `.ci/run` on a fresh clone of commit 693dd12 with an empty HOME (37 min 49 s and 214.0 CPU-minutes, 209.7 user and 4.4 system, on 8 cores; verdicts SIGNOFF OPEN for `phemul`, every row below met except those marked, which stand in the pending list, and SIGNOFF PASS for `phemul_counter`). Each row gives its worst figure over tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C); the delay_line and counter benches run -40 and 125 C at each corner. The E-TSPC counter is drawn, and every bench that holds it simulates its extracted layout (wire capacitance only); the other ten cells are schematic netlists with estimated wire loads. Since this run the loop bench runs N = 5 at tt alone, so lock_corners and model_agreement are N = 8's at ss and ff; the other ratios at ss and ff are recorded below (`make loop-ratios`), where N = 5 at ss gives 14.2% of model agreement. "Schematic" in the source column means those ten cells with the extracted counter wherever the bench holds it. Model figures come from the behavioural model with its parameters measured by the same bench at the same corner.

| Row | Limit | Worst figure | Bench, corner | Source |
|---|---|---|---|---|
| band_low: lowest frequency of all bands in the window | at most 500 MHz | 473.8 MHz | delay_line, ff 125 C | schematic |
| band_high: highest frequency of all bands in the window | at least 800 MHz | 850.0 MHz | delay_line, ss 125 C | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 12.2% | delay_line, ss 125 C | schematic |
| band_hold (own): overlap left after the drift D over supply and temperature | at least 0% | -8.0%, **not met** | delay_line, ff 125 C | schematic |
| duty: output duty error | at most 5% | 0.74% | buffer, ff | schematic |
| duty_mismatch: 20 mismatch samples, bands 0 and 7 | at most 5% | 3.45% | buffer, tt (sample 5) | schematic |
| gate_pulse (own): shortest clk_out pulse while en toggles at eight phases of the ring cycle | at least 45% of the period | 49.4% | buffer, ss | schematic |
| counter_1ghz: counter fmax | at least 1.0 GHz | 1.0 GHz (1.1 GHz fails) | counter, ss -40 and 125 C | extracted layout |
| counter_1ghz_extracted (configuration phemul_counter): the same on the counter alone | at least 1.0 GHz | 1.0 GHz (1.5 GHz at ff) | counter, ss -40 and 125 C | extracted layout |
| counter area (phemul_counter, etspc_counter.area_um2) | | 3164.7 um2 (66.0 by 47.95 um) | drc, lvs, pex | extracted layout |
| injection_window: least sel window margin | at least 20 ps | 39.6 ps | inject, ff | schematic |
| align_start (own): lead of the first selected edge after start | at least 20 ps | 724.4 ps | inject, ff | schematic |
| align_count (own): starts followed by a wrong count | 0 | 0 | inject, every corner | schematic |
| lock_window: lock window over worst untrimmed offset | at least 2 | 2.46 | offset, ff | schematic |
| trim_reach: trim reach over worst untrimmed offset | at least 1.2 | 1.72 | offset, ff | schematic |
| pump_balance (own): UP against DN at the centre trim code, vctrl 0.6 to 1.2 V | at most 10% | 2.1% | pump, ss | schematic |
| pump_off_charge (own): charge into vctrl with the pump disabled and the PFD pulsing as in the align wait | at most 1 fC | 0.0002 fC | pump, every corner | schematic |
| bandwidth: loop bandwidth, worst over N, band and window | at most 10 MHz | 9.32 MHz | loopgain, ff | measured gains of the schematic blocks |
| lock_tt: phase error, last ten cycles, whole transistor loop | at most 20 ps | 5.26 ps | loop, tt | schematic |
| lock_corners: the same at every corner | at most 20 ps | 7.98 ps | loop, ff (N = 8) | schematic |
| lock_start: phase error of the first compare | at least 100 ps | 359.1 ps | loop, ss | schematic |
| dj_injected: output period spread, last ten cycles | at most 30 ps | 22.97 ps | loop, tt | schematic |
| random_jitter: integrated 10 kHz to 50 MHz at 800 MHz | at most 10 ps | 2.35 ps (largest source the delay line's bias) | jitter, tt | model estimate from schematic sensitivities and .noise |
| power: analog IP locked at 800 MHz | at most 8 mW | 5.09 mW | loop, tt | schematic |
| model_agreement: model against transistors over the compared cycles | at most 20% | 5.28% | loop, ff (N = 8) | model and schematic |
| loop_logic_lock (own): lock asserted by the logic at the end of the transistor run | 1 | 1 at N = 8, and N = 5 at tt | loop, every corner | schematic with the RTL through d_cosim |
| standby_power (own): whole core in standby, ring stopped, counter supply open, bias on | at most 1 mW | 0.522 mW | standby, tt | schematic |
| standby_restart (own): lead of the first selected edge after a refresh and after the exit | at least 20 ps | 2015.5 ps | standby, tt | schematic |
| standby_restart_count (own): refresh and exit starts followed by a wrong count | 0 | 0 | standby, tt | schematic |
| standby_outputs (own): rises of sel, gate and tc while the counter's supply is open | 0 | 0 | standby, tt | schematic |
| lock_time: cold start or change of N to lock | at most 5 us | 3.11 us | model, ss | model |
| relock: cycles from the end of standby to lock | at most 20 | 14 | model, every corner | model |
| model_cases (own): model cases that miss their outcome | 0 | 1 (25% pump mismatch), **not met** | model, every corner | model |
| logic_bench: failed checks of the logic bench | 0 | 0 | logic | RTL and model |
| logic_reset: outputs unknown after reset | 0 | 0 | logic | RTL (Icarus) |
| flow_violations: routing violations in the stock OpenROAD flow | 0 | 0 | flow | routed logic |
| flow_setup: worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.212 ns | flow | routed logic |
| flow_hold: worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.086 ns | flow | routed logic |

The loop bench runs 40 reference cycles at N = 8 at every corner and at N = 5 at tt, with every analog block as transistors. The band is preset by the logic's search rule and vctrl from that corner's own measurements; the trim is preset to the code whose charge zero lies where `early` clears in the offset deck, the code the logic's trim converges to. The logic runs in the transistor deck through d_cosim: it is given the band and trim under override through its register port, its acquire rules and lock count act on the transistors' early, win and tc, and it drives the codes, start, pump_en and clk_en and asserts lock (own row loop_logic_lock). The trim's own stepping runs in the model alone (pending, logic_transistor_trim). The model of the same run follows. The crossings of process, supply, temperature and passives are in `doc/corners.md`.

`make loop-ratios` runs the loop bench's other ratios, N = 5, 6 and 7, at ss and ff, outside CI. It keeps each corner's logs in `build/loop-ratios` and exits 0 when every run locks. The power row reads the power at N = 8 alone, so these runs give it no figure and the target prints that row as not measured. The run of commit b341900 (loop bench, schematic with the extracted counter, the logic through d_cosim) locked every ratio, and the logic asserted lock in each:

| Corner | N | Band, trim | lock_error_ps | start_error_ps | dj_pp_ps | agreement_pct | Compares to lock |
|---|---|---|---|---|---|---|---|
| ss | 5 | 3, 16 | 7.117 | 361.4 | 13.54 | 14.24 | 10 |
| ss | 6 | 2, 15 | 5.088 | 387.2 | 12.96 | 3.73 | 11 |
| ss | 7 | 0, 17 | 4.183 | 386.2 | 14.51 | 5.36 | 11 |
| ff | 5 | 7, 9 | 8.011 | 442.9 | 11.67 | 8.40 | 11 |
| ff | 6 | 7, 7 | 7.933 | 437.5 | 9.22 | 5.19 | 13 |
| ff | 7 | 4, 8 | 8.401 | 469.1 | 9.848 | 5.43 | 13 |

Every ratio is within its row's limit. Several are worse than N = 8 at their corner, which CI still runs: the worst lock error is 8.40 ps (ff, N = 7) and the worst model agreement 14.2% (ss, N = 5), against 7.98 ps and 5.28% for N = 8 at ff. The ss corner took 31.7 CPU-minutes and ff 34.4, with the three ratios side by side. The N = 8 figures at ss are the same to the last digit with and without N = 5 beside them (one-bench runs of commits 106c61f and e057a10).

Six faults, each a patch applied to a copy, are caught: a narrow pfet in the clock buffer (duty), the trim code left out of reset (logic_reset), the pump's UP source at twice its width (pump_balance), the loop capacitor cut to three units (bandwidth), the counter's supply switch wired with its stop pin on vss, so that it never opens (standby_power, 2.07 mW at tt) and, in the counter's layout, the clear flop's first-stage gate landed on the mux track beside d1 (LVS).

Rows not met, and parts of the specification not built yet, are listed in `signoff/pending` with their best figure and reason. CI prints that list after every run.

## Random jitter

Random jitter is an estimate. ngspice's devices are silent in transient and it has no periodic noise analysis, so the figure comes from simulated sensitivities and device noise, put through a model of the loop. The jitter bench (`bench/jitter.tcl`, with the noise decks of `tcl/jitter_noise.tcl`) works at each corner's 800 MHz lock point: the band that the logic's search picks for N = 8, and the vctrl at which that band runs at 800 MHz.

- **Ring devices.** The impulse sensitivity function of the six ring nodes (the mux's two inner nodes, mux, d1, d2 and fb) comes from 20 kicks a node over one cycle. Each kick is a 0.5 fC pulse of 4 ps, read against an unkicked copy in the same deck, so that both share every time step. Every +q kick is followed by -q at the same phase, and the phases beside each crossing also take 2q. The kicked rings run on ideal vbn and vbp at dlbias's output, with their loads as the charge-equivalent capacitance that the counter, the PFD and the clock buffer draw at the corner. `.noise` gives the short-circuit noise current of every device into each held ring node at the 20 phases, white and 1/f. The sum through the ISF gives the ring's white and 1/f frequency noise, the 1/f part summed device by device.
- **Delay-line bias.** The bias cell's idl path and dlbias move every stage at once, so their noise is a source of its own. `.noise` at the lock vctrl reads kp v(vbp) + kn v(vbn), where kp and kn are the ring's measured frequency sensitivities to each bias line.
- **Reference path.** The 50 ohm source and refrx, as voltage noise at the receiver's switching point over its edge's slope.
- **Pump.** The pump's noise current with UP and DN on, over the PFD's measured overlap at lock, as time at the pump current.
- **Loop.** G = N K_T I_cp / C at the lock point, with K_T from kp, kn and dlbias's slopes, and I_cp and C as the loopgain bench measures them.

`model/jitter_budget.py` turns these into jitter. It is a per-edge model of the loop over 2^17 reference cycles: each ring period carries its ring and bias error, the injected edge is the reference edge, the PFD compares the replaced ring edge with the next reference edge, and the pump moves the period by e[k+1] = (1 - G) e[k]. Injection therefore clears the ring's phase but not its frequency, which only the loop removes. The output edges' spectrum is integrated from 10 kHz to 50 MHz, each source alone, and the sources add in power. Its known-answer tests are in the design review (J2).

| Corner | rj_ps | Ring | Bias | Reference | Pump | G | Band, vctrl | isf_linearity_pct |
|---|---|---|---|---|---|---|---|---|
| tt | **2.348** | 0.714 ps (9.2%) | 2.104 ps (80.3%) | 0.603 ps (6.6%) | 0.463 ps (3.9%) | 0.179 | 1, 0.975 V | 4.5 |
| ss | 2.336 | 0.733 ps (9.8%) | 1.812 ps (60.2%) | 1.204 ps (26.6%) | 0.431 ps (3.4%) | 0.109 | 0, 1.037 V | 3.6 |
| ff | 2.177 | 0.629 ps (8.4%) | 2.016 ps (85.7%) | 0.280 ps (1.7%) | 0.449 ps (4.3%) | 0.258 | 3, 1.041 V | 6.1 |

These are the jitter bench's figures in the CI run of commit 693dd12 (schematic, each share a share of the variance). The row random_jitter allows 10 ps at the worst corner, here tt. The delay line's bias is the largest source at every corner, its white part from the vbn diode and its 1/f part from the vbp diode of dlbias. The ring's white jitter is about 0.5 ps a period, mostly from each stage's footer. The reference path is largest at ss (1.2 ps, against the plan's 0.5 ps line), mostly from refrx's first nfet (55 to 63% of its white part and nearly all of its 1/f part). Three simplifications are known and lean towards a larger figure: the reference's time noise takes the receiver's whole DC gain at a held point, the pump's white noise takes the band's density over the whole overlap (about 1.4 times too much at tt), and the bias's white noise is taken as white up to half the output rate. The kicked rings run on ideal vbn and vbp, without the lines' switching ripple, and run 2.6 to 3.4% slower than on dlbias (1285 against 1246 ps at tt), so the ISF is that of a ring near 778 MHz. The bench takes 2.6 to 2.9 CPU-minutes a corner.

![Phase noise by source](doc/phase_noise.png)

The plot is made by `make phase-noise-plot` (`doc/plot_phase_noise.py`) from the table that the jitter bench writes beside its budget file (here the tt run of the CI run above, the worst corner).

## Supply ripple

The stretch row supply_jitter is a make target outside CI, since its run is about three times the loop bench's. `make ripple` runs the whole transistor loop at N = 8 with the logic through d_cosim, started at the lock voltage, with 20 mV peak to peak at 1 MHz on vdd from the start. Band, vctrl and trim come from the loop bench's own procedure. After 22 settling cycles, every clk_out rise over one ripple period (800 rises) is compared with the ideal grid, reference edge k plus j T_ref / 8. Injection gives every edge index a fixed error of its own, so each index's mean over the window is removed, and supply_jitter is the peak-to-peak of what remains. `make ripple` runs tt, ss and ff side by side (about 35 CPU-minutes a corner) and keeps its logs in `build/ripple`. The configuration `bench/ripple.toml` also holds `ripple_none`, the same run with no ripple.

| Corner | supply_jitter | Before the index mean | G at lock | Ring movement in the loop | Same run without ripple |
|---|---|---|---|---|---|
| tt | 7.41 ps | 15.8 ps | 0.174 | 0.049% pp | 1.59 ps |
| ss | 25.66 ps, **not met** | 34.4 ps | 0.109 | 0.201% pp | 3.46 ps |
| ff | 9.41 ps | 22.0 ps | 0.257 | 0.117% pp | 0.47 ps |

These figures come from the ripple bench, schematic with the extracted counter, at commits 1737b49 (tt, ff) and a505f80 (ss), which run the same deck and measurement as the landed bench. The row allows 15 ps and, as a stretch row, gates nothing. It stays in the pending list. ss misses because its loop gain is the lowest and the ripple moves its ring the most. The edge-by-edge difference of the ripple and no-ripple runs gives 24.5 ps at ss, so the miss does not come from settling.

## Drawn counter

The E-TSPC counter and its retiming flops are the one drawn cell. `layout/etspc_counter.tcl` draws it in Magic from the kit's device generators, and `make layout` writes `build/layout/etspc_counter.mag` and its GDS. The script reads the devices and their nets from the schematic netlist, so a size changed in the schematic is drawn on the next run, and LVS in signoff compares the two.

- Three rows, each with a vss rail over a p-tap strip at the bottom, the nfets, the pfets in one n-well and a vdd rail over an n-tap strip at the top. Devices wider than 2 um are drawn as equal fingers.
- Sources and drains drop in metal1 to metal2 tracks in the channel outside their row, and gates to the channel between the nfets and the pfets. Nets that do not overlap share a track. A net in more than one channel has one metal3 column through them.
- nfets sit on a half-micron grid and pfets on the whole micron, so no two gate drops meet in the middle channel.
- Signal pins are labelled on their metal3 columns inside the cell, to be reached from metal4 above. vdd and vss are metal2 straps at the left and right edges, joined to every rail.
- The cell is 66.0 by 47.95 um, 3164.7 um2 (signoff figure etspc_counter.area_um2, the bounding box of the drawn cell).

![Counter layout](doc/etspc_counter_layout.png)

The picture is made by `make layout-plot` (`doc/plot_layout.py`, KLayout's Python module) and shows diffusion, poly, local interconnect and metal 1 to 3.

Extraction costs the counter about 40% of its speed: the wires carry 4 to 8 fF on each flop's inner nodes and 13 to 40 fF on the clock, tc and arm_z, mostly as coupling between neighbouring tracks and columns. The counter was sized on its extracted layout (clock buffer in three stages, the tc register on an earlier clock phase) without adding load to fb, mux or d1, which the ring cannot spare.

The counter takes its supply (count_vdd) through `counter_switch`, a leaf cell with an 800 um header pfet that opens while the ring is stopped. Every bench that holds the counter runs it through the switch, and the benches without a standby hold it closed. At 1 GHz and ss -40 C count_vdd sits 5 mV below the supply on average and 15 mV at the clock edges (counter bench, extracted counter), and counter_1ghz stays at 1.0 GHz. A narrower header cost the counter its 1.0 GHz (design failures, Standby power).

## Integration

The IP's pins are ref_in, enable, standby, wr_en, wr_addr[2:0], wr_data[7:0], rd_addr[2:0], rd_data[7:0], clk_out, lock, lol, vdd and vss. The control logic `phemul_ctrl` (`rtl/`) runs on the received reference. enable and standby are synchronised to it, and the register port is synchronous to it.

Raising enable starts the bias (16 cycles), the band search (four windows of 64 reference cycles), the align step and acquire. lock rises after 8 consecutive compares inside the lock window, and the trim then runs from `early`, one code a step. A write of CTRL with a new N reruns the search. lol is set after 4 compares outside the window once locked, and the logic then presets vctrl and acquires again, with band steps allowed. clk_out is held low from lol until lock returns, since acquire starts at the top of the window where the ring can run up to 12% fast. cal_fail is set when no band reaches the search count, when acquire needs more than two band steps, or when the trim reaches an end code. In standby the clock buffer is gated, band and trim are kept, and the logic's ring_stop stops the ring, since the delay line's bias takes vbn and vbp to the rails. The same signal opens the counter's supply switch (`counter_switch`), because the E-TSPC flops are ratioed and draw current at any stopped count. The switch holds sel, selb, gate and tc low while it is open, so the mux output is held low and the PFD and the logic's tc domain see no edge. The standby bench counts rises of sel, gate and tc while the supply is open (own row standby_outputs, 0 at tt). At a release tc can come up high with the counter's supply, which gives the logic one extra tc pulse (design failures, Standby power). Every 256 reference cycles the ring is released 4 cycles before a refresh, which runs the loop for 4 injected cycles, and at the exit it is released one cycle before start. Standby power is 0.522 mW at tt against the 1 mW of row standby_power (`signoff sim signoff/phemul.toml standby --corner tt`, schematic with the extracted counter), and the refresh and the exit start the ring with at least 2021 ps of lead. After a standby exit, 4 compares in a row outside the window count as a loss of lock, so a ring that drifted in standby is preset and may change band.

The pump takes the TRIM register's code only while trim_override is set. Clearing the override returns the calibrated code. A trim step that reaches code 0 or 31 stops there and sets cal_fail, and the code never wraps.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | nsel[1:0] (N - 5), band_override, trim_override |
| 1 | BAND | band[2:0], used under override |
| 2 | TRIM | trim[4:0], used under override |
| 3 | STATUS | lock, lol (sticky, cleared by a write), cal_fail, state[2:0] |
| 4 | CODES | band[2:0] and trim[4:0] in use |
| 5 | COUNT | count of the last search window |

`model/phemul.spice` holds the behavioural model as one subcircuit `phemul` with the IP's pins and typical parameters, for an integrator's ngspice deck. The logic runs inside it through d_cosim. `doc/model.md` gives its equations and use.

## Logic flow

`flow/flow.tcl` takes `phemul_ctrl` through the stock OpenROAD-flow-scripts flow (`$FLOW_HOME`, platform sky130hd) to a routed block, reading its sources from `rtl/phemul_ctrl.f`. `make flow` runs it in `build/flow`, and the sign-off bench `flow` runs it in its own folder. Yosys reads the SystemVerilog through its slang front end and maps it at the typical library. Floorplan, placement, the clock tree and routing are repaired and timed at two corners of the kit's hd cells in one run, with a hold margin of 0.1 ns.

| Corner | Liberty |
|---|---|
| slow | ss, 1.60 V, 100 C |
| fast | ff, 1.95 V, -40 C |

The kit has no hd library at 1.71 V and 125 C. The slow corner is therefore taken below our lowest supply and the fast corner above our highest. The constraints are in `flow/phemul_ctrl.sdc`:

- ref_clk at 100 MHz, and tc as a clock of 4 ns, the fastest ring the counter follows (1.25 GHz) divided by 5.
- A 5% derate, early and late, on cells and nets, and 0.1 ns (setup) and 0.05 ns (hold) of clock uncertainty.
- The register port arrives 0.2 to 2.0 ns after the rising reference edge, and the outputs have 2.0 ns outside.
- early and win arrive up to 2.5 ns after the rising edge of their compare and are captured by the falling-edge registers.
- enable and standby have a bound of half a reference cycle, and the crossings between ref_clk and tc (the Gray count and the tc reset) a bound of one tc period. None of them has a hold check.

early and win are sampled on the falling reference edge, so every path from the samples to a rising-edge register has half a cycle. The sequencer therefore works out its next state and its outputs from its own registers for each of the four values of the two samples, the trim works out its step for both values of early, and the samples only select one result. The select is the module `phemul_sample_select`, which carries `keep_hierarchy`, since ABC otherwise merges the cases and puts the samples back at the head of the rules. It takes a one-hot select, so ABC builds it as an AND-OR tree, which is faster than the mux4 cell. The logic decides exactly as before on every compare, and the cost is cell area (14,800 um2 after synthesis at tt, against 10,900 um2 with the samples read directly).

The bench prints `violations` (the detailed router's last count, which must agree with its DRC report), `setup_slack_ns` and `hold_slack_ns` (the worst path group over both corners, timed on the routed block with extracted parasitics). A missing or unreadable report fails the bench.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| flow_violations | 0 | 0 | |
| flow_setup | at least 0 ns | 0.212 ns | slow |
| flow_hold | at least 0 ns | 0.086 ns | fast |

These figures come from the flow bench in the CI run of the Results section, at 25% core utilisation, which took about 9.5 CPU-minutes on one core; the flow now gives the router two threads (at 35% the detailed router began with about 1,400 violations and the run took 11.6). The worst setup path at 35% utilisation ran from the Gray count through the band-step rules of acquire to the sequencer's count of compares since the preset, and the paths from the two samples kept 0.48 ns (one-bench run before the utilisation change). The flow's `make lvs` is not used. LVS of a drawn block goes through signoff.

## CI time

`.ci/run` prints its wall time and, from bash's `times`, the CPU time of everything it ran. The aim is 30 minutes on 8 cores, about 240 CPU-minutes. The CI run of commit 693dd12 on a fresh clone with an empty HOME exited 0 in 37 min 49 s and 214.0 CPU-minutes (209.7 user, 4.4 system): the main configuration's spec took 1587 s and its five faults 638 s after it, and the counter's configuration ran beside it. So the CPU is inside the aim and the wall time is not, because the faults start only after the whole spec and the longest of them, the loop-filter fault, reruns the loop gain bench at three corners (637 s, against at most 152 s for each of the other four).

Each bench alone at tt, timed with `/usr/bin/time` around `signoff sim signoff/phemul.toml BENCH --corner tt` (schematic with the extracted counter). Other runs shared the machine during most of these, so the figures carry about 15% of noise.

| Bench | CPU-minutes at tt | Other corners | Runs |
|---|---|---|---|
| loop | 20.0 | 13.6 (ss), 12.8 (ff) | N = 8 and 5 at tt, N = 8 elsewhere |
| delay_line | 12.0 | 11.3 (ss), 11.9 (ff) | both temperature ends |
| model | 8.2 | | |
| flow | 9.8 | | one run, no corners, two router threads |
| logic | 5.4 | | one run, no corners |
| buffer | 5.2 | | with its 20 mismatch samples (bands 0 and 7) |
| offset | 4.7 | 8.5 (ff) | |
| loopgain | 3.6 | 3.7 (ss) | |
| jitter | 2.9 | 2.6 (ss), 2.9 (ff) | |
| counter | 2.8 | | both temperature ends |
| inject | 2.4 | 2.4 (ss), 3.6 (ff) | |
| standby | 2.2 | | tt only |
| pump | 0.5 | | |

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, netgen, KLayout with its Python module, Tcl 8.6, Icarus Verilog, Verilator, OpenVAF, OpenROAD-flow-scripts with OpenROAD and Yosys (`$FLOW_HOME`, default /opt/orfs/flow), Python 3 with NumPy for the jitter budget (Matplotlib for its plot) and `signoff`, the project's sign-off tool. `.ci/run` installs the Debian packages it uses and NumPy where it is missing, and checks for the others.

The command benches run ngspice at niceness 10, except the loop bench, which is sign-off's longest and starts late in its order, so its runs keep their cores while the machine holds more runs than cores. The deck benches (buffer, inject, standby) are run by signoff itself at normal priority.

```
make            # netlists and the model library, then the transistor loop with the logic at tt, N = 8, and its model; exit 0 when locked and lock asserted
make test       # unit tests of the measurements, then signoff run on every configuration
make layout      # the counter's layout in build/layout (Magic); make layout-plot redraws doc/etspc_counter_layout.png
make logic-bench model-demo rtl-lint logic-reset logic-unit
make flow       # phemul_ctrl through OpenROAD at slow and fast corners in build/flow
make loop-ratios # the loop bench at N = 5, 6 and 7, ss and ff, in build/loop-ratios (about 66 CPU-minutes)
make ripple     # the supply ripple run at tt, ss and ff in build/ripple (about 35 CPU-minutes a corner)
make phase-noise-plot   # doc/phase_noise.png from a sign-off run's jitter table
```

The main job simulates every cell from its schematic netlist, the counter included, where sign-off's loop bench simulates the counter's extracted layout. Its figures therefore differ a little from the table above (at tt, N = 8, the schematic counter draws about 0.5 mW less), and the summary line says which netlist it ran.

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the eleven leaf cells, one xschem schematic each |
| `layout/` | the Magic script that draws the E-TSPC counter |
| `spice/` | the levels above the leaf cells: `delay_line.spice` and `mdll_core.spice` |
| `bench/` | the benches: ngspice decks with their Tcl post scripts, and the command benches (`mdll.tcl` is the loop, `model.tcl` the model, `logic.tcl` the logic, `jitter.tcl` the random jitter, `ripple.tcl` the supply ripple run with its own configuration `ripple.toml`) |
| `model/` | the behavioural model: Verilog-A and XSPICE blocks, `phemul.spice` with the IP's subcircuit, the logic's d_cosim wrapper, and the random jitter budget `jitter_budget.py` |
| `rtl/` | the control logic `phemul_ctrl`, one module a file |
| `flow/` | the logic's OpenROAD flow: its configuration, constraints and driver |
| `tcl/` | measurement procedures shared by the benches |
| `tests/` | unit tests of every measurement the project writes, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design failures, the model, the corner crossings, and the plots with their scripts |
