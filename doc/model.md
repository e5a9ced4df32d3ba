# Behavioural model

The model is the MDLL closed in ngspice, one behavioural block for each block of the IP, with the control logic itself running inside the simulation. Every block has the pins of its transistor cell, so a bench can put a model block where the cell stands. Each parameter is meant to be a figure that a bench measures on the transistor blocks at one corner.

The continuous blocks are Verilog-A modules compiled by OpenVAF into one OSDI library (`make osdi` gives `build/osdi/phemul.osdi`). OpenVAF is continuous-time only, so the modules hold no events, delays or crossings. The counter and the PFD are XSPICE digital models with every delay given. `phemul_ctrl` runs through d_cosim as a Verilator library (`make build/cosim/phemul_ctrl_cosim.so`).

## Files

| File | Contents |
|---|---|
| `model/phemul.spice` | the parameters, one subcircuit a block, the core and the top |
| `model/va/phemul.va` | the OSDI library: ring, buffer, pump, filter, bias source, output driver |
| `model/demo.spice`, `model/demo.tcl` | cold start at N = 8 (`make model-demo`) |
| `model/model.tcl` | parameter reading, the ring curve and the demonstration's figures |

A deck uses the model with these lines:

```
.include model/phemul.spice
.param phemul_loop_capacitor=0.45p
.control
pre_osdi build/osdi/phemul.osdi
.endc
```

A `.param` line after the include overrides the default of the same name, as the one above does.

The logic is loaded from `phemul_logic_library`, a path taken from the folder ngspice runs in (by default `build/cosim/phemul_ctrl_cosim.so`). A deck that uses `phemul_core` alone does not load it.

## Subcircuits

| Subcircuit | Pins | Model |
|---|---|---|
| `phemul` | as the IP: ref_in enable standby wr_en wr_addr[2:0] wr_data[7:0] rd_addr[2:0] rd_data[7:0] clk_out lock lol vdd vss | core and logic |
| `phemul_core` | as `spice/mdll_core.spice` | the blocks below, codes on pins |
| `phemul_delay_line` | as `spice/delay_line.spice` | Verilog-A ring |
| `phemul_etspc_counter` | as the etspc_counter cell | XSPICE |
| `phemul_pfd` | as the pfd cell | XSPICE |
| `phemul_cpump` | as the cpump cell | Verilog-A |
| `phemul_lpf` | as the lpf cell | Verilog-A |
| `phemul_bias` | as the bias cell | Verilog-A |
| `phemul_refrx`, `phemul_clkbuf` | as their cells | Verilog-A buffer |

Every digital pin is a voltage read against half of the block's own supply, and every digital output swings from vss to vdd. The filter has no supply pin, so it reads preset against half of `phemul_supply_nominal`. The blocks put no capacitance on their inputs, so that the ring runs at its parameters whatever reads its nodes.

`phemul` brings the received reference out of the core to the logic's clock through an adc_bridge. Its input vector lists ref first and win last and its output vector nsel1 first and ring_stop last, the order of the table in `model/phemul_ctrl_cosim.v`. ring_stop drives the core's stop pin. The logic's outputs reach the core through dac_bridges and drivers that scale them to the supply. cal_fail and state stay on internal nodes as levels from 0 to 1 V (`x1.cal_fail`, `x1.state2` and so on).

## Delay line

The mux and the three stages are each a current into a node capacitance, switched by a tanh of the input against half the supply and limited within a few tens of millivolts of each rail. The mux keeps both NAND arms, so sel and selb low together pull its output low as the transistor mux does.

The ring follows a curve given as four frequencies a band, at vctrl = 0.6, 0.8, 1.0 and 1.2 V (the window's ends and two points evenly between them). Inside the window the frequency is the cubic through the four points, and outside it the cubic's end slopes continue as straight lines, with a soft floor at a tenth of the lowest point. A band between codes blends the eight curves, so a band step is smooth. From the frequency f, each stage gets the delay t = (1/(2f) - mux_delay)/3 and the current

I = shape · C · vdd / (2 t), with shape = 1.0954.

An ideal switch would give a delay of C vdd / 2I. A tanh-switched stage driven by a stage like itself is later by the factor shape, which was found by simulating the module at bands 0, 3 and 7 and 0.6, 0.9 and 1.2 V. Its spread over those eight points was 0.1%, and it holds for 2 ps and 10 ps time steps. The stages run at full speed when idl carries well over `phemul_idl_on` and stop below it, so the ring stops with the bias.

The stop pin stops the three stages, as the transistor cell's stop takes their bias to the rails, while the mux keeps its drive. Their currents follow a bias state on an internal node, which falls to 0 while stop is high and returns to 1 after it with the time constant `phemul_stop_time`. Nothing fits it yet. In the standby bench at tt (schematic with the extracted counter) the transistor ring gave its first fb rise 5.8 ns after the release and ran within 0.12% of its free period four cycles later.

We chose a cubic because the curves are not parabolas near the bottom of the window. A sweep of the schematic delay line at tt -40 C (7 points each in bands 0 and 7, run once outside the project's benches) put the parabola through 0.6, 0.9 and 1.2 V up to 0.95% away from band 7 at 0.7 V. The cubic through 0.6, 0.8, 1.0 and 1.2 V stays within 0.3% in both bands.

The test `tests/test_model_ring.tcl` runs the model's delay line in bands 1 and 6 at 0.6, 0.9, 1.0 and 1.2 V with the default parameters and compares each frequency with the curve. The largest error was 0.11% (band 1, 0.6 V), at a 10 ps time step.

Note that a ring that runs at the operating point sits at its metastable point, and with the counter reading it the operating point may not converge. A bench that starts with the bias on sets the mux output low with `.ic` (`.ic v(xcore.xloop.mux)=0` for a `phemul_core` named xcore). `phemul` starts with the bias off and needs nothing.

The transistor ring runs fast for a few periods after it has waited at the mux, as it does in the align step for about 2 ns. The model keeps a wake-up memory r for this, a state from 0 to 1 on an internal node, which charges with the time constant `phemul_wake_rest_time` while the ring is held and decays with `phemul_wake_run_time` while it runs. Every current of the mux and the stages is raised by the factor 1 + `phemul_wake_gain` · r. The ring counts as held once fb has come round while its own arm is off and the ref arm keeps the mux output low. Counting from sel alone would charge r for most of a period at every compare, also at lock, where the transistor ring does not wait. The default gain is 0, which leaves r without effect. A test in `tests/test_model_ring.tcl` holds a line at the mux for 4 ns with a gain of 0.1 and checks its first three periods after the release against the decay below within 10%.

The loop bench fits the memory from its own transistor run, on the align step alone, which comes before the pump is enabled. It measures the shortfall of each segment between the injected edge and the first compare: the first from the released mux edge to fb, against the free ring's mux to fb delay, and then each fb period, against the free period before start. After a release r decays as r0 exp(-t/run_time), so a segment from a to b is short by gain · r0 · run_time · (exp(-a/run_time) - exp(-b/run_time)). The bench takes the run time from a least-squares search and the amplitude from a linear fit. One wait cannot tell the gain from the rest time, so the bench takes the rest time equal to the wait and r0 = 1 - 1/e. On the saved runs at tt, ss and ff, N = 8 and 5, the fit gave gains of 0.06 to 0.12 and run times of 1.4 to 2.5 ns, and the shortfalls decayed by a factor of about 2 a period at N = 8. The model's own align step then showed the same shortfalls within 9 ps. Most of that difference is a steady 1 to 6 ps a period by which the model's ring runs slow after the align step even without the memory, since its aligning gate closes later and leaves a few millivolts of extra DN charge. Without it the shortfalls agree within about 4 ps. With the memory fitted, the largest gap between the model's and the transistors' phase errors on those runs fell from 23 to 42% of the step to 4 to 13%. At N = 5 it is still at the first compare, mostly from that steady drift over the five periods before it.

The mux's ref path is about 15 ps faster than its fb path, because the receiver's edge is sharper than the ring's and a tanh switch answers a sharp edge sooner. The demonstration shows it as the difference between the phase error at the PFD pins and at the mux output.

## Counter

The counter is the three-flop count of the cell, clocked by fb rising through an adc_bridge. start is retimed twice on fb and loads a count of 3 on the second fb edge after start rises. At the last count (4 + nsel), sel is set on the falling mux output and cleared on the falling d1 that follows the injected edge. selb rises `phemul_counter_gate` after the clearing flop, and sel falls `phemul_counter_sel_fall` after it, so the mux never sees both low. gate follows the set flop and closes on the falling mux output half a ring period after the injected edge, before the next fb edge can reach the PFD. tc is the last count.

The loop bench fits the counter's delays to the transistor counter in its own loop run (the extracted layout of the drawn counter). It takes the median delay from each falling mux output to the sel rise, the selb fall and the gate rise, and from each falling d1 to the selb rise, and their mean less half an edge is the sum of `phemul_counter_clock_to_q` and `phemul_counter_gate`. Only that sum reaches the pins, so it is split equally. `phemul_counter_sel_fall` is the rest of the delay from the falling d1 to the sel fall, `phemul_counter_tc` the rest of the delay from the fb rise to the tc rise (at least 1 ps), and `phemul_counter_edge` the sel rise from 20 to 80% of the supply over 0.6.

## PFD and pump

The PFD is a tri-state detector of two flops held reset while gate is low. Its ref and fb paths differ by the static offset, so that a balanced pump settles with fb `phemul_offset` after ref at the pins. The reset path makes UP and DN overlap by `phemul_pfd_overlap`.

early and win are decided by a second pair of flops on copies of the two inputs, whose paths differ by `phemul_early_offset`. early is high when the fb copy arrives first, so it clears where fb is `phemul_early_offset` after ref at the pins. win is high when the second copy arrives within `phemul_pfd_window` of the first, so the window is centred on the same point. The copies' flops clear only while gate is low, and early and win hold until the next compare.

The transistor PFD takes both flags from arbiters on its edge flops, and they do not change where its pump balances. The model bench finds the three points at code 16 in the PFD sweep of the offset deck, at the pins (one-bench runs at each corner, schematic with the extracted counter):

| Corner | Charge zero | early clears | Window centre |
|---|---|---|---|
| tt | -22.3 ps | -54.8 ps | -59.8 ps |
| ss | -44.9 ps | -67.2 ps | -82.2 ps |
| ff | -2.5 ps | -35.4 ps | -40.4 ps |

The window's edges come from the sweep's 40 ps steps, and early from 17 more compares 10 ps apart, so the window's centre is known to about 20 ps. The logic's trim steps the pump until early is high as often as low, so a trimmed loop settles at the early point, with the code whose charge zero lies there. With its flags on the pump's own flops, the model's trim could only balance UP against DN, and the model settled at `phemul_offset` whatever the transistors' early did.

The model bench fits `phemul_offset` so that the model's charge zero at code 16 lies on the transistors'. It takes the pump's share of the overlap off with the currents that the model's pump is given. The sweep's charge slopes are not those currents (21.3 and 17.9 uA at tt, against 19.55 and 19.61 uA from the pump deck), and a share taken with them put the model's zero 70 ps late at tt, 9 ps late at ss and 14 ps early at ff. The loop bench places `phemul_early_offset` as it places the offset, at the transistors' early point at the mux output less the model's own mux skew.

The pump gives `phemul_pump_up` when UP is on and `phemul_pump_dn16 · (1 + phemul_pump_trim_step · (code - 16))` when DN is on, both scaled by the current drawn from ipump over `phemul_bias_current`. Each switch pair conducts by the mean of its true and complement inputs. Both currents fade within `phemul_pump_headroom` of their rail. With en low the pump carries only `phemul_pump_leakage` into vctrl, which fades within 0.1 V of the rail it flows towards. The transistor pump is not yet as clean: a PFD pulse with en low still moves about -22 fC into vctrl at ss (pump bench, row pump_off_charge), which the model leaves out, so the model's align cycle is optimistic.

At balance the error at the PFD pins is the offset plus the pump's share of the overlap:

t_fb - t_ref = phemul_offset + phemul_pfd_overlap · (I_dn - I_up) / I_dn

A one-off check of the blocks at the default parameters of the time (PFD and pump into 100 pF, 2 ps steps) gave an overlap of 331 ps, a delay of 0.45 ns from ref to UP and 0.50 ns from fb to DN, and 0.89 fC a compare at zero skew (378 ps of UP against 331 ps of DN).

The test `tests/test_model_pfd.tcl` runs the model's PFD and pump at code 16 with the offset at 22.2 ps and the early point at -40 ps and then at +70 ps. In both runs early clears, and the window's edges lie, within 5 ps of where the parameters put them, and the charge still changes sign between skews of 15 and 35 ps.

## Filter and bias

The filter is one capacitor with a switch of `phemul_preset_resistance` to vpre, closed while preset is high. vctrl starts at `phemul_vctrl_start` through an `.ic` inside the cell. The bias source sends `phemul_bias_current` out of ipump and idl and holds vpre at `phemul_vpre` through `phemul_vpre_resistance`. All three follow en with the time constant `phemul_bias_settling`.

## Parameters

The defaults in `model/phemul.spice` are the figures that the model bench fitted at tt (1.8 V, 27 C) on the schematic netlists with the extracted counter: the ring curve from its runs of the delay line at 0.6, 0.8, 1.0 and 1.2 V in every band, the pump's currents, trim step and leakage, the PFD's overlap, window, offset and early point, the loop capacitance and vpre. At ss and ff the bench fits its own. The counter's delays come from the loop bench at tt, N = 8 (see Counter); the model bench takes the defaults. Parameters marked as placeholders have no figure behind them yet, and the bench lists them as not measured.

| Parameter | Unit | Meaning | Default |
|---|---|---|---|
| `phemul_f<b>_<k>` | Hz | ring frequency in band b (0 to 7) at point k (0 to 3) of the window | band 0: 739.5, 832.1, 924.3, 1011.1 MHz; band 7: 350.5, 404.5, 459.4, 511.7 MHz |
| `phemul_vctrl_low`, `phemul_vctrl_high` | V | ends of the window, where points 0 and 3 lie | 0.6, 1.2 |
| `phemul_supply_gain` | 1/V | relative change of ring frequency per volt of supply (placeholder) | 0 |
| `phemul_supply_nominal` | V | supply at which the curve holds; twice the filter's preset threshold | 1.8 |
| `phemul_idl_on` | A | idl current at which the ring runs at half speed (placeholder) | 10u |
| `phemul_wake_gain` | 1 | rise of the ring's currents at a full wake-up memory (placeholder, fitted by the loop bench) | 0 |
| `phemul_wake_run_time` | s | decay time of the wake-up memory while the ring runs (placeholder) | 1n |
| `phemul_wake_rest_time` | s | charging time of the wake-up memory while the ring is held (placeholder) | 1n |
| `phemul_stop_time` | s | time constant of the stage bias as it falls and returns around stop (placeholder) | 2n |
| `phemul_mux_delay` | s | mux delay, fb to mux output (placeholder) | 60p |
| `phemul_receiver_delay` | s | receiver delay (placeholder) | 50p |
| `phemul_buffer_delay` | s | clock buffer delay to its internal node (placeholder) | 100p |
| `phemul_buffer_resistance` | Ω | clock buffer output resistance (placeholder) | 300 |
| `phemul_counter_clock_to_q` | s | clock to q of every counter and retiming flop | 46.7p |
| `phemul_counter_gate` | s | delay of each counter gate, selb rise and gate | 46.7p |
| `phemul_counter_sel_fall` | s | fall delay of sel after the clearing flop | 37.1p |
| `phemul_counter_tc` | s | tc after the last count is decoded | 60.7p |
| `phemul_counter_edge` | s | rise and fall time of sel, selb, gate and tc | 172p |
| `phemul_pfd_input_delay` | s | mean delay of the PFD's input paths (placeholder) | 100p |
| `phemul_offset` | s | t_fb - t_ref at the PFD pins with a balanced pump | -23.4p |
| `phemul_early_offset` | s | t_fb - t_ref at the PFD pins where early clears, the window's centre | -54.8p |
| `phemul_pfd_clock_to_q` | s | clock to q and reset to q of the PFD flops (placeholder) | 20p |
| `phemul_pfd_gate` | s | delay of each PFD gate (placeholder) | 5p |
| `phemul_pfd_overlap` | s | time UP and DN are both high | 353p |
| `phemul_pfd_window` | s | lock window half-width | 220p |
| `phemul_pfd_output_delay` | s | flops to outputs (placeholder) | 330p |
| `phemul_pfd_edge` | s | rise and fall time of the PFD outputs (placeholder) | 50p |
| `phemul_pump_up` | A | UP current | 19.55u |
| `phemul_pump_dn16` | A | DN current at trim code 16 | 19.61u |
| `phemul_pump_trim_step` | 1 | DN change per trim code, share of `phemul_pump_dn16` | 0.0156 |
| `phemul_pump_leakage` | A | into vctrl with en low | -0.92p |
| `phemul_pump_headroom` | V | compliance of both currents near their rail (placeholder) | 0.15 |
| `phemul_loop_capacitor` | F | loop capacitor | 0.599p |
| `phemul_preset_resistance` | Ω | preset switch | 1k |
| `phemul_filter_leakage` | A | into vctrl, always | 0 |
| `phemul_vctrl_start` | V | vctrl at the operating point | 0 |
| `phemul_bias_current` | A | out of ipump and idl (placeholder) | 20u |
| `phemul_vpre` | V | preset level, the window's top | 1.2 |
| `phemul_vpre_resistance` | Ω | vpre source resistance (placeholder) | 2k |
| `phemul_bias_settling` | s | time constant of the bias after en (placeholder) | 10n |
| `phemul_logic_library` | | path of the Verilator library | `build/cosim/phemul_ctrl_cosim.so` |
| `phemul_logic_delay` | s | logic clock to outputs, d_cosim's delay (placeholder) | 300p |
| `phemul_logic_edge` | s | rise and fall time of the logic's outputs (placeholder) | 100p |
| `phemul_bridge_delay` | s | delay of the adc_bridge into the logic (placeholder) | 10p |
| `phemul_output_resistance` | Ω | resistance of the lock, lol and rd_data pins (placeholder) | 100 |

The PFD's output delay is set so that UP and DN rise about 0.5 ns after their inputs, as the schematic PFD does.

## Time step

Every adc_bridge in the model turns a crossing into an event at the next accepted time point, so each PFD and counter input carries up to one time step of jitter. The demonstration runs trap with a maximum step of 10 ps, which also keeps the ring within 0.1% of its curve (0.35% at 20 ps).

## Demonstration

`make model-demo` builds the OSDI library and the logic and runs `model/demo.tcl`, which runs `model/demo.spice` from the repository root. The deck drives `phemul` with a 100 MHz reference through 50 Ω with 250 ps ramps (200 ps from 10% to 90%), raises enable at 100 ns and holds rd_addr at 4, so rd_data shows the codes in use. N is 8, the logic's reset value.

The run breaks when bias_en rises and when the logic's state enters search, align, acquire, trim and locked, and the script prints the start of each step as the run reaches it. Lock is asserted as the state enters trim, and the trim is frozen as it enters locked. The run ends 30 reference cycles after the freeze (`settle`) or 600 reference cycles after enable (`cycles`), whichever comes first. The script exits 0 when lock was asserted and the trim froze at least 30 cycles before the end, so the figures below, taken from the last ten reference cycles, come from 20 cycles or more after the last trim step.

| File in `build/model-demo` | Contents |
|---|---|
| `demo.log` | ngspice's output, with the moment of each step |
| `tail.txt` | every time point of the last 200 ns, for the figures |
| `edges.txt` | ref, fb, mux and gate at every time point from align on, for the error of every compare |
| `samples.txt` | vctrl, state, lock and rd_data once a reference cycle, about 4.8 ns after each reference rise |
| `cycles.txt` | one row a reference cycle: time, vctrl, state, band, trim, lock, and the error of that cycle's compare at the mux and at the PFD pins (nan without a compare), headed by the moments of enable and of each step |

| Figure | Meaning |
|---|---|
| step, begins_us, cycles | start of each step after enable rises: bias (bias_en), search, align, acquire, lock (state trim) and trim frozen (state locked) |
| lock_time_us | from enable rising to the lock pin rising |
| trim_frozen_us | from enable rising to the freeze |
| band, trim | read back through rd_data |
| frequency_mhz | clk_out over the last 10 reference cycles |
| phase_errors_ps | error of each of the last 10 compares at the mux output (negative: ring fast) |
| phase_error_mean_ps, phase_error_spread_ps, phase_error_worst_ps | their mean, greatest less least, and the one of largest magnitude |
| pfd_error_mean_ps | the same compares at the PFD pins |
| cpu_seconds | CPU time of ngspice |

The run at the default parameters (model, tt parameters, 1.8 V) gave:

| Step | Begins after enable | Reference cycles |
|---|---|---|
| bias | 0.026 us | 2.6 |
| search | 0.186 us | 18.6 |
| align | 2.826 us | 282.6 |
| acquire | 2.846 us | 284.6 |
| lock | 3.026 us | 302.6 |
| trim frozen | 4.396 us | 439.6 |

| lock_time_us | band | trim | frequency_mhz | phase_error_mean_ps | phase_error_spread_ps | phase_error_worst_ps | pfd_error_mean_ps | cpu_seconds |
|---|---|---|---|---|---|---|---|---|
| 3.026 | 1 | 11 | 800.26 | -36.9 | 0.2 | -37.0 | -52.2 | 57.5 |

The search tried bands 4, 2 and 1 and confirmed band 1. Lock came 18 compares after acquire began, the first pumped compare being 1022 ps early. The trim then stepped from code 16 down to 9, up to 12, down to 9 and up to 12 again, and froze at 11 at its fourth reversal, 17 steps and 137 reference cycles after lock.

The settled error is -36.9 ps at the mux output (-37.0 to -36.8 ps over the last ten compares) and -52.2 ps at the PFD pins. The trim converges where early is high as often as low, which is the PFD's early point (`phemul_early_offset`, -54.8 ps at the pins). The mux output adds the model's mux skew of about 15 ps. The transistors' mux skew is some 30 ps larger (47.8 ps in the closed loop of the loop bench at tt, N = 8, CI run of 693dd12), and there the loop settled 0.45 ps from zero at the mux and -47.3 ps at the pins, with the trim preset to code 14. The loop bench places the model's PFD zero and early point for the model's own mux skew, which the default parameters do not do. The settled figure at the pins is therefore the one to compare with the transistors, and the figure at the mux is the model's own.

![Cold start of the model](cold_start.png)

The plot is made by `make cold-start-plot` (`doc/plot_cold_start.py`) from `build/model-demo/cycles.txt` of the run above. The error axis is logarithmic beyond 20 ps.

The tests of the figures, the compares, the cycle table, the state and the log are in `tests/test_model_demo.tcl`, on waveforms and logs made in Tcl with known errors, codes, states and moments.

## Older behavioural cells

`model/cells/` holds the first behavioural model: one subcircuit a leaf cell, with the cell's own name and port list, built of B sources and XSPICE gates. `model/loop.spice` closes it at N = 8 with codes from sources (`make model`), and `model/swap.tcl` replaces one group of cells at a time by its schematic netlist (`make swap`, about 90 minutes). The swap flow still uses these cells, so they are kept as they are.

- The dstage cell reads vctrl on vbn as the dlbias cell passes it, so the mux, the stages and dlbias are swapped as one group.
- Swapped one at a time, the transistor pump failed to lock (no charge for 65 ns after en, since fixed in the pump), the transistor PFD locked 60 ps early, and the transistor mux's ref path was 56 ps faster than its fb path.
- With every cell behavioural the loop locked to within 2 to 3 ps at the mux output, from 300 ps fast in 12 compares and from vpre in 20.
