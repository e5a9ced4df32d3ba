# Behavioural loop model

The model is the MDLL closed in ngspice with a behavioural subcircuit in place of every leaf cell. Each file in `model/cells/` holds one `.subckt` with exactly the port list of its schematic, so a deck can take any mix of behavioural and transistor cells. The core level `spice/mdll_core.spice` and the ring level `spice/delay_line.spice` are the same for both.

## Cells

Continuous cells are B sources with smooth (tanh) switching, driving an RC output, and read every logic input against half of their own supply. The counter and the PFD are XSPICE digital models. Every gate, flip-flop and bridge in them has its delay given, because XSPICE defaults to 1 ns.

| Cell | Model | Main parameters |
|---|---|---|
| refrx | two smooth inverters | 4 fF input |
| injmux | smooth sum of products sel·ref + selb·fb, so sel and selb low together glitch the output | 1 kΩ into 25 fF |
| dstage | current into a node capacitor, pulled up or down by the input, with compliance near the rails | i0 = 136 µA × (1 + 0.6/V × (vbn − 0.9 V)), cnode = 20 fF, band unit 3.5 fF |
| dlbias | passes vctrl to vbn and the bias state to vbp, with a 35 kΩ diode load on idl | ring stops when idl carries under 10 µA |
| etspc_counter | 3-bit count on fb from a lookup table, loaded with 3 on the second fb edge after start, sel set on the falling mux output at the last count and cleared on the falling d1 | clock to q 40 ps, gates 20 ps, selb rises 20 ps before sel falls |
| pfd | tri-state PFD reset by gate low, early sampled on the dn edge, win from the age of the first edge when the second arrives | reset overlap 150 ps, window 100 ps |
| cpump | UP copies the current into ipump, DN is trimmed to 0.75 + 0.5 × code/31 of it | 35 kΩ diode load on ipump |
| lpf | one capacitor and a 1 kΩ preset switch | 0.50 pF |
| bias | 20 µA out of ipump and idl, vpre = 1.2 V through 2 kΩ | 10 ns settling after en |
| clkbuf | gated buffer | 300 Ω output |

The behavioural dstage reads vctrl on vbn and the bias state on vbp, as the behavioural dlbias passes them through. The two are therefore swapped together, and with the injmux, because a transistor mux or a transistor gate load slows the behavioural stages far more than it slows real ones. Swapped alone, the transistor injmux pushed the ring out of reach of band 0 (N·T = 10.5 ns at 1.2 V).

In the model's counter, gate follows the set flop, so it closes on the falling mux output half a ring period after the injected edge. An earlier version closed gate on the fb edge after the compared one. The PFD then took that edge as a second compare and added a DN pulse every cycle, which held the loop locked at +95 ps. A transistor counter must close gate before the next fb rising edge reaches the PFD.

The free-running ring in the core (band 0, tt, behavioural cells) gives:

| vctrl (V) | 0.60 | 0.75 | 0.90 | 1.05 | 1.20 |
|---|---|---|---|---|---|
| T_ring (ns) | 1.469 | 1.328 | 1.213 | 1.116 | 1.034 |
| f (MHz) | 681 | 753 | 825 | 896 | 967 |

K_T is about 0.77 ns/V near 800 MHz, so G = N·K_T·I_cp/C is about 0.25 at N = 8. These values are first estimates. They will be fitted to the delay_line, offset and loopgain benches.

## Loop run

`model/loop.spice` is the loop deck at N = 8 (band 0, trim code 16) and `tclsh model/loop.tcl` runs it in `build/loop` and prints its figures. Parameters of the deck can be overridden on the command line, for example `tclsh model/loop.tcl vstart 0.95 use_preset 1`. Times are given in seconds (tbegin 31.5e-9).

The reference is a 100 MHz pulse with 250 ps ramps (200 ps from 10% to 90%) through 50 Ω. Codes and sequence inputs come from sources through 1 kΩ. clk_out is loaded with 100 fF. The run uses trap with a time step of 6.25 ps, which is 200 steps of an 800 MHz cycle, and stops after a fixed 40 reference cycles from start.

The sequence is:

1. The operating point is found with bias_en and clk_en high, start, pump_en and preset low, vctrl at vstart and the mux output held low, so the ring starts from a defined state.
2. The ring free-runs. start rises at 21.5 ns, 0.35 ns after a reference edge at the PFD.
3. pump_en rises one reference cycle later (parameter tpump).
4. With use_preset = 1, preset is held high until 5 ns before start and vctrl starts from vpre in place of vstart.

vstart puts the ring about 300 ps fast (N·T_ring = 9.7 ns). The figures are taken from the waveforms at the PFD inputs by `tcl/measure.tcl`:

| Figure | Meaning |
|---|---|
| errors_ps | t_fb − t_ref of every compared cycle whose gate opens after pump_en |
| start_error_ps | magnitude of the first of them (start_sign gives its sign, −1 for a fast ring) |
| align_error_ps | the aligning compare between start and pump_en, where the ring waits at the mux |
| lock_error_ps | largest magnitude over the last ten compared cycles |
| offset_ps, wander_ps | mean and spread of the last ten |
| dj_pp_ps | peak-to-peak spread of the fb period over the last ten reference cycles |
| ring_settle_ns | time from t = 0 after which every fb period before start is within 5 ps of the last |
| locked | 1 when lock_error_ps is at most 20 |

The tests of these figures are in `model/test_loop.tcl` and run with `tclsh tests/run.tcl model/test_loop.tcl`.

## Results of the behavioural loop

Both runs are `tclsh model/loop.tcl` at tt, 1.8 V, with every cell behavioural.

| Case | vstart (V) | start error (ps) | align error (ps) | lock error (ps) | offset (ps) | DJ pp (ps) |
|---|---|---|---|---|---|---|
| vctrl preset 300 ps fast | 0.900 | 299 (fast) | −2053 | 2.0 | 1.4 | 4.7 |
| vctrl preset to vpre (use_preset 1) | 1.2 | 1729 (fast) | −3010 | 2.9 | 1.6 | 6.2 |

From 300 ps fast, the error falls by a factor of about 0.77 a cycle and stays within 20 ps from the twelfth compared cycle (120 ns after pump_en). From vpre it takes 20 cycles. The residual offset of about 2 ps comes from the DN ratio of code 16 (1.008) over the 150 ps reset overlap. The wander of 1 to 3 ps most likely comes from the XSPICE input bridges, which switch on the time grid.

These runs set the loop settings for the transistor run:

- The ring starts from the operating point and its period is steady from its first cycle (5.4 ns when vctrl is pulled to vpre, 3.6 to 4.8 ns with the transistor delay line). Nothing in the loop needs more than a few ns before start, apart from the transistor pump (see below). bias_en is high at the operating point, so the bias cell's own settling is not part of these runs.
- start comes 0.35 ns after a reference edge. With the counter loaded with 3, the aligning compare then waits 2.05 ns at the mux. From vpre the wait grows to 3.0 ns, beyond the 2.5 ns the counter is designed to hold, so the transistor run must use the 300 ps preset and not vpre.
- pump_en one reference cycle after start keeps the aligning compare off the capacitor. With the pump on, that compare would put 2.05 ns of DN current (41 fC, 82 mV) on it, which by the model's K_T turns the ring from 300 ps fast to about 200 ps slow, outside the one-sided capture range. This is an estimate and was not simulated.
- The first compared cycle after pump_en carries the preset error, about 300 ps fast. Note that the transistor delay line adds the mux's path mismatch to it (360 to 400 ps).

## Swap flow

`tclsh model/swap.tcl` closes the loop once with every cell behavioural, then once for each group below with its schematic netlist in place. It builds each netlist with `make build/xschem/CELL.spice` and adds the PDK's tt models at 27 °C. For every step it measures the free-running ring at five values of vctrl (start low) in each band from the fastest, takes the band whose preset point lies nearest 0.9 V, and refines vstart with one more run. Groups without a schematic are skipped and listed. The default mode is cumulative, and `-mode single` swaps one group into an otherwise behavioural loop. Results go to `build/swap/results.md` (or the folder given with `-out`) with the MD5 of every netlist used, and the script exits with 1 when a step did not lock. A cumulative run takes about 90 minutes.

The order is cpump, lpf, pfd, the delay line (injmux, dstage, dlbias), etspc_counter, refrx, bias and clkbuf. The mux is swapped with the stages because the behavioural stages are fitted to the behavioural mux, and their delay grows with any added load far more than a transistor stage's does. Swapped alone, the transistor injmux pushed the ring out of reach of band 0 (N·T = 10.5 ns at 1.2 V).

## Swap results

These are schematic runs at tt, 27 °C, taken while the cells were still being designed, and where the capacitor is behavioural it was still 0.45 pF (the lpf schematic holds 0.50 pF). Netlists are named by the first digits of their MD5. The rows for lpf, refrx, bias and clkbuf alone come from an earlier run that did not record them.

One group at a time, the rest behavioural:

| Transistors | Locked | Band | Start error (ps) | Lock error (ps) | Offset (ps) | DJ pp (ps) | Netlists |
|---|---|---|---|---|---|---|---|
| none | yes | 0 | 301 | 2.5 | 2.0 | 5.4 | |
| cpump | no | 0 | 300 | 143 | 104 | 177 | cpump 21cc9865 |
| lpf | yes | 0 | 301 | 2.8 | 2.0 | 5.8 | |
| pfd | no | 0 | 272 | 63.7 | −62.3 | 61.4 | pfd 2e53aebe |
| delay line | yes | 0 | 398 | 2.1 | 1.3 | 57.7 | injmux fe1c1298, dstage 21ad30c7, dlbias 383e72c1 |
| etspc_counter | yes | 0 | 301 | 4.7 | 2.5 | 5.2 | etspc_counter b9dfb7f7 |
| refrx | yes | 0 | 304 | 3.6 | 1.9 | 7.3 | |
| bias | yes | 0 | 304 | 3.0 | 2.4 | 6.2 | |
| clkbuf | yes | 0 | 305 | 3.5 | 2.2 | 7.2 | |

Cumulative, with the pump last so that the rest of the loop could be seen first:

| Added | Locked | Band | Start error (ps) | Lock error (ps) | Offset (ps) | DJ pp (ps) |
|---|---|---|---|---|---|---|
| lpf | yes | 0 | 305 | 2.9 | 1.6 | 5.5 |
| pfd | no | 0 | 274 | 63.7 | −62.1 | 61.6 |
| delay line | no | 1 | 361 | 42.1 | −41.7 | 3.6 |
| etspc_counter | no | 1 | 362 | 40.1 | −39.9 | 4.5 |
| refrx | no | 1 | 357 | 51.5 | −51.3 | 2.2 |
| bias | no | 1 | 357 | 51.5 | −51.3 | 2.2 |
| clkbuf | no | 1 | 357 | 51.8 | −51.7 | 2.1 |
| cpump | no | 1 | 397 | 7479 | | |

The last row is the whole loop on transistors (lpf 3a1663fe, pfd 46fde7c1, injmux fe1c1298, dstage 21ad30c7, dlbias 383e72c1, etspc_counter 9a546c23, refrx e0c096f8, bias 27953711, clkbuf 65fe8aa6, cpump a4e8bf76). It did not lock.

What broke the loop:

- The pump delivers no charge for about 65 ns after en. DN reaches 90% of its charge about 180 ns after en, and UP starts only after 225 ns and reaches 95% after 350 ns (netlist a4e8bf76, 300 ps pulses on a 0.45 pF capacitor, behavioural bias). When en is low, the pump pulls its reference nodes to the rails, and the filter capacitors of about 1.8 pF on ipump and on the PMOS reference gate (ap) must then be recharged by 20 µA. The loop gets one reference cycle, so it runs on DN alone, overshoots to 240 ps slow and falls out of the one-sided capture range. The pump must be ready within a few ns of en, for example by keeping its reference branches biased while en is low and gating only the steering switches.
- The PFD locks the loop about 60 ps early (netlist 2e53aebe). Its outputs rise about 0.5 ns after its inputs, and its fb path is about 65 ps slower than its ref path.
- In the loop, the transistor mux's ref path is about 56 ps faster than its fb path, so the injected cycle is 56 ps shorter than the free cycles and DJ is 58 ps. The sharp edge from the receiver against the slow edge of the last stage is the likely cause, but it was not separated from a mismatch inside the mux. With the transistor PFD in place the two mismatches nearly cancel (DJ 2 ps), but the phase error at the PFD pins is then −40 to −52 ps. The trim balances the error that the PFD sees, so the ref and fb paths of the mux must be matched with their real input edges.
