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

Figures as printed by the whole sign-off run of commit cd328f7 on a fresh clone with an empty HOME (`signoff run signoff/phemul.toml --release`, the release check of the datasheet), which gave every row below as in CI but lock_window and trim_reach, whose offset bench passed its time-out of 30 minutes at ff; those two are the offset bench's printed figures in the CI run of dfe1ddb, read before that run had ended, and equal those of the CI run of 693dd12. Every row below is met except those marked, which stand in the pending list. Each row gives its worst figure over tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C); the delay_line and counter benches run -40 and 125 C at each corner. The E-TSPC counter is drawn, and every bench that holds it simulates its extracted layout (wire capacitance only); the other ten cells are schematic netlists with estimated wire loads. The loop bench runs N = 8 at every corner and N = 5 at tt; the other ratios at ss and ff are in the datasheet (`make loop-ratios`), where N = 5 at ss gives 14.2% of model agreement. "Schematic" in the source column means those ten cells with the extracted counter wherever the bench holds it. Model figures come from the behavioural model with its parameters measured by the same bench at the same corner.

| Row | Limit | Worst figure | Bench, corner | Source |
|---|---|---|---|---|
| band_low: lowest frequency of all bands in the window | at most 500 MHz | 473.8 MHz | delay_line, ff 125 C | schematic |
| band_high: highest frequency of all bands in the window | at least 800 MHz | 850.0 MHz | delay_line, ss 125 C | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 12.3% | delay_line, ss 125 C | schematic |
| band_hold (own): overlap left after the drift D over supply and temperature | at least 0% | -7.7%, **not met** | delay_line, ff 125 C | schematic |
| duty: output duty error | at most 5% | 0.67% | buffer, ff | schematic |
| duty_mismatch: 20 mismatch samples, bands 0 and 7 | at most 5% | 3.42% | buffer, tt (sample 5) | schematic |
| gate_pulse (own): shortest clk_out pulse while en toggles at eight phases of the ring cycle | at least 45% of the period | 49.4% | buffer, ss | schematic |
| counter_1ghz: counter fmax | at least 1.0 GHz | 1.0 GHz (N = 8 fails at 1.1 GHz), counter bench run alone | counter, ss 125 C | extracted layout |
| counter_1ghz_extracted (configuration phemul_counter): the same on the counter alone | at least 1.0 GHz | 1.0 GHz (1.2 GHz at ss -40 C, 1.6 GHz at ff), counter bench run alone | counter, ss 125 C | extracted layout |
| counter area (phemul_counter, etspc_counter.area_um2) | | 3135.7 um2 (66.0 by 47.51 um) | drc, lvs, pex | extracted layout |
| injection_window: least sel window margin | at least 20 ps | 39.6 ps | inject, ff | schematic |
| align_start (own): lead of the first selected edge after start | at least 20 ps | 724.4 ps | inject, ff | schematic |
| align_count (own): starts followed by a wrong count | 0 | 0 | inject, every corner | schematic |
| lock_window: lock window over worst untrimmed offset | at least 2 | 2.46 (CI run of dfe1ddb) | offset, ff | schematic |
| trim_reach: trim reach over worst untrimmed offset | at least 1.2 | 1.72 (CI run of dfe1ddb) | offset, ff | schematic |
| pump_balance (own): UP against DN at the centre trim code, vctrl 0.6 to 1.2 V | at most 10% | 2.1% | pump, ss | schematic |
| pump_off_charge (own): charge into vctrl with the pump disabled and the PFD pulsing as in the align wait | at most 1 fC | 0.0002 fC | pump, every corner | schematic |
| bandwidth: loop bandwidth, worst over N, band and window | at most 10 MHz | 9.34 MHz | loopgain, ff | measured gains of the schematic blocks |
| lock_tt: phase error, last ten cycles, whole transistor loop | at most 20 ps | 5.25 ps | loop, tt (N = 5) | schematic |
| lock_corners: the same at every corner | at most 20 ps | 7.98 ps | loop, ff (N = 8) | schematic |
| lock_start: phase error of the first compare | at least 100 ps | 349.6 ps | loop, ss | schematic |
| dj_injected: output period spread, last ten cycles | at most 30 ps | 23.09 ps | loop, tt (N = 5) | schematic |
| random_jitter: integrated 10 kHz to 50 MHz at 800 MHz | at most 10 ps | 2.35 ps (largest source the delay line's bias) | jitter, tt | model estimate from schematic sensitivities and .noise |
| power: analog IP locked at 800 MHz | at most 8 mW | 5.09 mW | loop, tt | schematic |
| model_agreement: model against transistors over the compared cycles | at most 20% | 5.76% | loop, ff (N = 8) | model and schematic |
| loop_logic_lock (own): lock asserted by the logic at the end of the transistor run | 1 | 1 at N = 8, and N = 5 at tt | loop, every corner | schematic with the RTL through d_cosim |
| standby_power (own): whole core in standby, ring stopped, counter supply open, bias on | at most 1 mW | 0.522 mW | standby, tt | schematic |
| standby_restart (own): lead of the first selected edge after a refresh and after the exit | at least 20 ps | 2015.5 ps | standby, tt | schematic |
| standby_restart_count (own): refresh and exit starts followed by a wrong count | 0 | 0 | standby, tt | schematic |
| standby_outputs (own): rises of sel, gate and tc while the counter's supply is open | 0 | 0 | standby, tt | schematic |
| lock_time: cold start or change of N to lock | at most 5 us | 3.07 us | model, ss | model |
| relock: cycles from the end of standby to lock | at most 20 | 14 | model, every corner | model |
| model_cases (own): model cases that miss their outcome | 0 | 1 (25% pump mismatch), **not met** | model, tt and ss (0 at ff) | model |
| logic_bench: failed checks of the logic bench | 0 | 0 | logic | RTL and model |
| logic_reset: outputs unknown after reset | 0 | 0 | logic | RTL (Icarus) |
| flow_violations: routing violations in the stock OpenROAD flow | 0 | 0 | flow | routed logic |
| flow_setup: worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.186 ns | flow | routed logic |
| flow_hold: worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.091 ns | flow | routed logic |
| powerup_pulses (own): clk_out pulses from a 200 ns supply ramp with enable low until lock | 0 | 0 | loop, tt | schematic with the RTL through d_cosim |
| disabled_power (own): whole core with enable low at full supply | at most 0.2 mW | 0.100 mW | loop, tt | schematic with the RTL through d_cosim |

The loop bench runs 40 reference cycles at N = 8 at every corner and at N = 5 at tt, with every analog block as transistors. The band is preset by the logic's search rule and vctrl from that corner's own measurements; the trim is preset to the code whose charge zero lies where `early` clears in the offset deck, the code the logic's trim converges to. The logic runs in the transistor deck through d_cosim: it is given the band and trim under override through its register port, its acquire rules and lock count act on the transistors' early, win and tc, and it drives the codes, start, pump_en and clk_en and asserts lock (own row loop_logic_lock). The model of the same run follows. At tt the bench also runs a power-up case: the supply ramps from zero in 200 ns with enable low, then the logic runs its own start-up, driving bias_en and preset as well, to lock (own row powerup_pulses).

The datasheet, `doc/datasheet.md`, is what a chip team integrates from: pins, registers, start-up and modes, every row with its run and source, the other ratios at ss and ff (`make loop-ratios`), the trim's own steps on transistors (`make trim-run`), random jitter by source, the supply ripple run (`make ripple`), tuning curves, power by block and area. The crossings of process, supply, temperature and passives are in `doc/corners.md` (`make crossings`).

Six faults, each a patch applied to a copy, are caught: a narrow pfet in the clock buffer (duty), the trim code left out of reset (logic_reset), the pump's UP source at twice its width (pump_balance), the loop capacitor cut to three units (bandwidth), the counter's supply switch wired with its stop pin on vss, so that it never opens (standby_power, 2.07 mW at tt) and, in the counter's layout, the clear flop's first-stage gate landed on the mux track beside d1 (LVS).

Rows not met, and parts of the specification not built yet, are listed in `signoff/pending` with their best figure and reason. CI prints that list after every run.

## Drawn counter

The E-TSPC counter and its retiming flops are the one drawn cell. `layout/etspc_counter.tcl` draws it in Magic from the kit's device generators, and `make layout` writes `build/layout/etspc_counter.mag` and its GDS. The script reads the devices and their nets from the schematic netlist, so a size changed in the schematic is drawn on the next run, and LVS in signoff compares the two.

- Three rows, each with a vss rail over a p-tap strip at the bottom, the nfets, the pfets in one n-well and a vdd rail over an n-tap strip at the top. Devices wider than 2 um are drawn as equal fingers.
- Sources and drains drop in metal1 to metal2 tracks in the channel outside their row, and gates to the channel between the nfets and the pfets. Nets that do not overlap share a track. A net in more than one channel has one metal3 column through them.
- nfets sit on a half-micron grid and pfets on the whole micron, so no two gate drops meet in the middle channel.
- Signal pins are labelled on their metal3 columns inside the cell, to be reached from metal4 above. vdd and vss are metal2 straps at the left and right edges, joined to every rail.
- The cell is 66.0 by 47.51 um, 3135.7 um2 (signoff figure etspc_counter.area_um2, the bounding box of the drawn cell).

![Counter layout](doc/etspc_counter_layout.png)

The picture is made by `make layout-plot` (`doc/plot_layout.py`, KLayout's Python module) and shows diffusion, poly, local interconnect and metal 1 to 3.

Extraction costs the counter about 40% of its speed: the wires carry 4 to 8 fF on each flop's inner nodes and 13 to 40 fF on the clock, tc and arm_z, mostly as coupling between neighbouring tracks and columns. The counter was sized on its extracted layout (clock buffer in three stages, the tc register on an earlier clock phase) without adding load to fb, mux or d1, which the ring cannot spare.

The counter bench drives fb from a copy of the ring's third stage in band 0 at the top of the control window, so the counter sees the ring's own edges at each corner and temperature (309 ps rise and 283 ps fall at ss 125 C), and fb carries the mux, the counter, the input stages of the PFD and the clock buffer, and the core's wire. Run alone at each corner (`signoff sim signoff/phemul.toml counter`) on the drawn counter of this release, it gives 1.2 and 1.0 GHz at ss, 1.5 and 1.3 GHz at tt and 1.8 and 1.6 GHz at ff, at -40 and 125 C. At ss 125 C N = 8 misses its first window at 1.1 GHz.

The counter takes its supply (count_vdd) through `counter_switch`, a leaf cell with an 800 um header pfet that opens while the ring is stopped. Every bench that holds the counter runs it through the switch, and the benches without a standby hold it closed. At 1 GHz and ss -40 C count_vdd sits 6 mV below the supply on average and 17 mV at the clock edges (a probed copy of the counter bench's deck, N = 8, extracted counter), and the counter reaches 1.2 GHz there. A narrower header cost the counter its 1.0 GHz (design failures, Standby power).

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
| flow_setup | at least 0 ns | 0.186 ns | worst of slow and fast |
| flow_hold | at least 0 ns | 0.091 ns | worst of slow and fast |

These figures come from the flow bench in the run of the Results section (in the CI run of 693dd12 they were 0.212 ns at the slow corner and 0.086 ns at the fast one, before the ring's stop in reset), at 25% core utilisation, which took about 9.5 CPU-minutes on one core; the flow now gives the router two threads (at 35% the detailed router began with about 1,400 violations and the run took 11.6). The worst setup path at 35% utilisation ran from the Gray count through the band-step rules of acquire to the sequencer's count of compares since the preset, and the paths from the two samples kept 0.48 ns (one-bench run before the utilisation change). The flow's `make lvs` is not used. LVS of a drawn block goes through signoff.

## CI time

`.ci/run` prints its wall time and, from bash's `times`, the CPU time of everything it ran. The aim is 30 minutes on 8 cores, about 240 CPU-minutes. The CI run of commit 693dd12 on a fresh clone with an empty HOME exited 0 in 37 min 49 s and 214.0 CPU-minutes (209.7 user, 4.4 system): the main configuration's spec took 1587 s and its five faults 638 s after it, and the counter's configuration ran beside it. So the CPU is inside the aim and the wall time is not, because the faults start only after the whole spec and the longest of them, the loop-filter fault, reruns the loop gain bench at three corners (637 s, against at most 152 s for each of the other four).

On the host of the last runs, whose 2.0 GHz cores run the same decks about 1.6 to 1.8 times slower (design failures, A slower host), the same work no longer fits the aim. The release check of commit cd328f7 (`signoff run --release` on both configurations, which runs what CI's sign-off runs) took 7172 s of wall time and 552.6 CPU-minutes of user time: the main configuration's spec 4098 s and its faults 3055 s, the CI run of the next commit beside it over the last 20 minutes. The CPU aim is not met on that host, and the cut it needs (about half of the simulation) is not made.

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
make model-demo  # the model's cold start at N = 8 until the trim freezes, about 1 CPU-minute
make logic-bench rtl-lint logic-reset logic-unit
make flow       # phemul_ctrl through OpenROAD at slow and fast corners in build/flow
make loop-ratios # the loop bench at N = 5, 6 and 7, ss and ff, in build/loop-ratios (about 66 CPU-minutes)
make ripple     # the supply ripple run at tt, ss and ff in build/ripple (about 35 CPU-minutes a corner)
make phase-noise-plot   # doc/phase_noise.png from a sign-off run's jitter table
make trim-run   # the trim's own steps on the transistor loop at tt, N = 8, in build/trim-run (about 54 CPU-minutes)
make crossings  # each block's short bench at the five crossings of bench/crossings.toml, in build/crossings (about 150 CPU-minutes)
make tuning-curves      # every band's tuning curve at tt, ss and ff, and doc/tuning_curves.png (about 11 CPU-minutes a corner)
make power-blocks       # the locked loop at tt, N = 8, with each block's supply read apart (about 8 CPU-minutes)
make area       # area by block: the drawn counter and estimates for the rest
make cold-start-plot    # doc/cold_start.png from the cycle table of make model-demo
```

The main job simulates every cell from its schematic netlist, the counter included, where sign-off's loop bench simulates the counter's extracted layout. Its figures therefore differ a little from the table above (at tt, N = 8, the schematic counter draws about 0.5 mW less), and the summary line says which netlist it ran.

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the eleven leaf cells, one xschem schematic each |
| `layout/` | the Magic script that draws the E-TSPC counter |
| `spice/` | the levels above the leaf cells: `delay_line.spice` and `mdll_core.spice` |
| `bench/` | the benches: ngspice decks with their Tcl post scripts, and the command benches (`mdll.tcl` is the loop, `model.tcl` the model, `logic.tcl` the logic, `jitter.tcl` the random jitter, `ripple.tcl` the supply ripple run with its own configuration `ripple.toml`, `trim_run.tcl` the trim on transistors with `trim_run.toml`, `tuning.tcl` and `power.tcl` the datasheet's runs in `datasheet.toml`, and `crossings.toml` the corner crossings) |
| `model/` | the behavioural model: Verilog-A and XSPICE blocks, `phemul.spice` with the IP's subcircuit, the logic's d_cosim wrapper, and the random jitter budget `jitter_budget.py` |
| `rtl/` | the control logic `phemul_ctrl`, one module a file |
| `flow/` | the logic's OpenROAD flow: its configuration, constraints and driver |
| `tcl/` | measurement procedures shared by the benches |
| `tests/` | unit tests of every measurement the project writes, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, design failures, the model, the corner crossings, the area script, and the plots with their scripts |
