# Design failures

Each note gives what failed, why, and what fixed it. Figures are from the schematic netlists at the corner named.

## Delay line

- **Header threshold.** pfet_01v8 at L = 0.3 um needed about 1.2 V of Vsg at 50 uA, because its threshold rises with length. vbp fell to about 0.4 V, the V-to-I device went into triode, and the frequency barely tuned. The bias diode and the stage headers are now pfet_01v8_lvt. pfet_01v8 is used only at L = 0.15 um.
- **Band step too large.** One 14 fF unit on a node of about 17 fF halved the frequency. The node capacitance now comes mostly from larger stage devices, and the units are 2.7 um squares (about 16 fF).
- **Corner spread.** A fixed MIM load with a resistor-set current gave a 1.8x spread between ss and ff, because the kit's resistor and capacitor corners move together. Removing the fixed MIM brought the spread to about 1.55x.
- **Duty over temperature.** Slow starved edges into regular-threshold pull-ups moved the switching point with temperature (pfet_01v8's threshold falls about 2 mV/K against 0.6 mV/K for nfet_01v8), so the duty ran from 48% to 53%. The pull-ups in the stages and the mux's input NANDs are now lvt, and the duty error is at most 1.3%.
- **Mux rise and fall.** A weak mux output (pfet W = 4 um) gave 30 to 40 ps of rise and fall asymmetry and 52.7% duty in band 0. The output NAND was resized.
- **Sweep state in ngspice.** Vectors made with `let` inside `.control` vanish when `tran` makes a new plot, so the bench lost its loop state. The loop state is now held in `set` variables.
- **Settling check.** A period-spread check failed at ss -40 C because crossing interpolation adds about 1% peak-to-peak on 4 ns periods. The bench now compares the mean frequency of the two halves of each run (limit 0.5%).

## Phase detector

- **Slow reset release.** gate released the flip-flops through three inverters, so with fb 300 ps late the reference edge was lost and DN stayed on until gate fell. The clear is now NOR(gate, gate delayed by four stages), so gate rising releases through one gate while gate falling still clocks the flags first.
- **Reset delay too long.** Delay inverters at L = 0.5 um gave about 220 ps a stage and 1.3 ns pulses. Six minimum inverters now give 270 to 460 ps over corners.
- **Unequal complement paths.** UP was timed by an inverter pair and DN by a pass gate and an inverter, so DN was about 30 ps longer. The pump now takes its timing from upb and dnb alone, both from identical inverter pairs (matched within 1 ps).

## Charge pump

- **Floating cascode source.** With the switches between the current source and the cascode, the cascode's source fell 0.2 to 0.36 V between compares. A 280 ps UP pulse then delivered 7.3 fC instead of 5.6 fC with a tail of several ns, an error of about 35 ps. The current is now steered by switching the gates of two equal cascodes (to vctrl and to a dump rail), so the sources never float.
- **Slow DN cascode gate at ss.** An nfet pass device worked as a source follower and settled too slowly, and the DN charge fell to 0.84 of its value at ss. It is now a transmission gate with an lvt nfet.
- **Bias lines pumped by the switching.** Switching the cascode gates moved the bias lines by +75 and -40 mV over about 15 compares, which pushed the UP source towards triode (+35 ps of offset at tt). Larger bias resistors and no cascode on the nfet copy fixed it. The pump still needs about 15 compares to settle, so the offset bench drops the first 15 of every run.
- **Trim compressed.** With the source devices at 0.19 V of Vds the trim reached only 0.78x and 1.22x. Raising Vds to about 0.26 V restored 0.75x and 1.23x.
- **Narrow-width effect.** A DN base device with 0.75 um fingers moved from 0.757x at tt to 0.695x at ff. Every trim finger is now 0.5 um wide.
- **A net named gnd.** ngspice takes a net named gnd as ground. It was renamed.
- **Bias lost with en low.** en low pulled the pump's reference nodes to the rails, so the first 65 to 350 ns after en carried little or no charge, which cost the closed loop its capture. The references and bias lines now stay biased while en is low; en switches only the paths that turn the two main cascodes on, so a pulse with en low moves the current between the dump and nowhere. The cascode gates return their charge through copies of the reference filters (poff, noff), which keeps the bias lines still from one compare to the next. A one-off run at tt outside the project's benches (schematic netlist, 1 ns pulses into 100 pF, not kept) gave 0.992 (DN) and 0.999 (UP) of the settled charge on the first compare after en, and 6.7 to 8.1 pA into vctrl with en low at 125 C.

- **Pump on with en low (design review V1).** en parted only ipm from ipump, so ipm held the voltage it had when en fell, and a DN pulse with en low still joined the DN main cascode's gate to it. The pump bench's disabled case (one output high for 3 ns with the other over its last 0.4 ns, after the pump had run) put -21.8 fC into vctrl at ss, against about -54 fC for the same pulse with the pump on. Fix: switches on the level nodes behind the PFD's pass gates. With en low the main cascodes' on levels (apm, ipm) are tied to their off levels and the dumps' off levels (poff_dump, noff_dump) to their on levels, with the references and bias lines still biased. The same case then gives 0.0002 fC at tt, ss and ff (pump bench, schematic). The fix was first taken out again, because in the whole transistor loop with the clock gate and the ring stop it settled 15 to 20 ps from zero at tt and ss (lock_tt 20.6 ps, dj_injected 40.0 ps at tt; lock_corners 23.5 ps at ss; loop bench, schematic with the extracted counter). Those runs preset the trim through codes 0, 16 and 31, and the earlier pump gave the same -13 ps with that preset (see Trim preset on the chord of the end codes). Run again with the chord preset and the trim at 1.6% a code, the loop gives lock_tt 5.26 ps, lock_corners 7.12 ps at ss and 8.01 ps at ff, dj_injected 22.97 ps at tt (N = 5), 13.54 ps at ss and 11.67 ps at ff, and model_agreement 5.2, 14.2 and 8.4% at tt, ss and ff (loop bench, one-bench runs, schematic with the extracted counter), so the fix is kept.
- **Trim short of a weak DN source (design review V6), not fixed.** Units of one finger against the reference's 62 give 1.6% a code and DN from 0.75x to 1.25x, which cannot cancel the model case of DN 25% weak. Attempt 1: units of 2 to 32 fingers against 80 in the reference (2.5% a code, 2.41% measured about code 16) still ran that case to code 31 and cal_fail (model bench, tt, schematic), because the trim overshoots its balance code by one or two codes before it reverses. The model bench's mismatch deck, run once with only the trim step changed, ended at code 29 with 2.65%, 28 with 2.8% and 26 with 3.0% a code. Attempt 2: a DN source of 37 fingers with units of 2 to 32 fingers against 68 in the reference (2.9% a code, 0.54x to 1.46x) met model_cases at tt, ss and ff (codes 28, 26 and 28), but a step of 15 ps at ss left the loop about -19 ps from zero (see Static offset at ss with the wider trim). Attempt 3: the earlier 1.6% step with the enable redesign of V1 gave code 10 at tt and about -20 ps, but that run used the three-code preset, which gave -13 ps with the earlier pump too, so attempts 2 and 3 were both judged on a preset that was itself off. The trim is back at 1.6% a code (with the pump's enable fix, see Pump on with en low), and model_cases stands in the pending list. A 5-bit trim with equal steps cannot give both the 33% reach and a step under about 10 ps at ss, so a further attempt needs unequal steps (finer about the centre code), or attempt 2 judged again with a preset that holds for a bowed trim.

- **PFD input paths.** The fb edge from the ring is slow (about 300 ps), the reference edge from the receiver fast, and the PFD's plain inverters at its inputs delayed them differently from the mux. Each PFD input stage is now a one-fifth copy of the mux's input and output NANDs, so a slow fb edge is delayed in the PFD as it is in the mux.
- **Copies that did not copy (design review P1).** With the one-fifth copies, the arrival difference of the PFD's edge flops still lay 11 to 31 ps from the error at the mux output in the closed loop (a one-off probe deck: the loop bench's transistor deck near lock with the pump off, tt, ss and ff, N = 8 and 5, schematic; not kept), so a trim on early would have left the output that far off. Two causes: the copies' 1 um fingers have a higher threshold than the mux's 5 um fingers (narrow-width effect), which delays the slow fb edge more than the sharp reference edge, and the edge flops loaded the copies' first stage (rckb, fckb) half again with their complement clock gates. The mux is now drawn in five fingers (1.2 um in the input NANDs, 6 um in all, since five 1 um fingers slowed its fb path by 10 to 20 ps) and the copies' input NANDs at 1.2 um, so every copy device is one finger of its mux device; the flops take their complement clock from an inverter of their own. The probe then gives -2.7 to +2.5 ps. The cost is the mux's speed: the ring runs about 1% slower at ss and 2% at ff at the same vctrl.
- **Window under twice the untrimmed offset at ff.** Once the copies matched the mux, the untrimmed offset at the mux output at ff rose from 16.7 to 37.0 ps (offset bench, ff, schematic), since the old copies' skew had hidden part of the pump's own imbalance at ff, and lock_window fell to 1.90. The two window inverters went from L = 0.25 to L = 0.3 um, which gives 3.77 at ff (offset bench, ff, schematic).

## Offset bench

- **Single-point PWL.** A PWL source with one point made ngspice stop with "timestep too small". Every PWL now ends with a point at 1 s.
- **Trim ends outside the sweep.** With the second pump and PFD, the zero of code 0 at ss and 0.6 V lay about 245 ps before the reference, beyond the sweep of +-150 ps around the untrimmed zero, and the bench stopped. The sweep now spans +-270 ps.
- **Charge scatter.** The charge per compare scatters by about 0.2 fC, so the zero taken from the two nearest skews was noisy. It is now a least-squares fit over all compares.
- **Window beyond the sweep at ss.** With the L = 0.3 um window inverters the window's early edge at ss lay past -380 ps of programmed skew (-280 ps at the pins), outside the window sweep, and the offset and model benches stopped at ss. Both sweeps now go on to -600 ps on the early side alone, since beyond +440 ps the fb edge leaves the gate and the compare breaks; the charge zero and slopes are fitted on the inner sweep of +-400 ps only, where the charge is linear in the skew.
- **fb edge too fast.** An fb edge of 120/70 ps gave offsets of +18 to +47 ps, while a ring-like edge of 340/210 ps gives -46 to +27 ps and moves the mux's path skew to 22 to 69 ps. The bench keeps the ring-like edge.

## Behavioural loop and swaps

- **Gate closing in the behavioural counter.** gate closed on the fb edge after the compared one, so the PFD took that edge as a second compare and added a DN pulse every cycle. The loop held at +95 ps. gate now closes on the falling mux output half a ring period after the injection, which the transistor counter must also respect.
- **XSPICE flip-flop delays.** d_dff's rise and fall delays default to 1 ns and add to the clock delay, so tc lagged by 1.04 ns. Every delay is now given.
- **ngspice .func with a node argument.** ngspice does not substitute a node name passed to a .func, which gave a singular matrix. The expressions are written out.
- **Mux swapped alone.** Under the transistor mux's input load the behavioural stages slowed too much, and band 0 could not reach the preset point (N T = 10.5 ns at 1.2 V). The mux, the stages and dlbias are swapped as one group.
- **Preset by linear interpolation.** On the transistor ring a straight line between two control voltages gave a start error of 446 ps instead of 300 ps. The preset now comes from five points across the window.
- **Pump slow after enable.** With every cell on transistors the loop lost capture (error 7.5 ns). With en low the pump pulled its reference nodes to the rails, so its 1.8 pF bias filter had to recharge from 20 uA once en rose: no charge for 65 ns, DN at 90% after 180 ns, UP only after 225 ns. The start sequence gives the pump one reference cycle. Fixed in the pump (see Charge pump).
- **Preset point above the window at ff.** vpre is two thirds of the supply, 1.246 V at ff, so the band search (run at vpre) chose band 5 at N = 8, whose ring at 1.2 V was still 1% slow. The preset curve, sampled from 0.6 to 1.2 V only, had no point 300 ps fast and the loop bench stopped. vpre is the fast end of the window at each corner, so the bench now adds the search's own run at vpre to the curve; the loop at ff then starts at 1.219 V and locks at 1.166 V.
- **Offset taken at the PFD pins.** With the transistor PFD and mux the loop settled 40 to 60 ps away from zero at the PFD pins with only 2 ps of deterministic jitter, because the pins see the PFD's and the mux's path skews. The phase error is now taken at the mux output (the ring's own edge through the mux's fb path against the injected edge), and the trim is preset to cancel the offset in that coordinate.

- **Trim preset on the chord of the end codes.** With the wider trim the charge zero bows away from the straight line between codes 0 and 31, so the preset from those two codes alone chose code 18 at tt, N = 8, and the loop settled at +16.6 ps (loop bench, tt, schematic). The offset runs now include code 16, and the preset and the model's offset follow the measured codes, which gave code 14 and -14.8 ps. With the earlier trim of 1.6% a code the three-code preset was worse: it chose code 12 at tt and the loop settled at -13 ps (lock_tt 13.9 ps, dj_injected 32.3 ps), where the chord of codes 0 and 31 chose code 15 and the loop settled at +1.5 ps (lock_tt 2.75 ps, dj_injected 15.0 ps; loop bench, tt, schematic with the extracted counter). The polynomial through three codes bends between them by more than the trim's own bow. The preset is the chord again.
- **Static offset at ss with the wider trim.** With 2.9% a code the loop at ss settles about -19 ps from zero at the mux output at both ratios (codes 14 and 15), so lock_corners reads 21.8 ps at N = 8 and dj_injected 33.2 ps at N = 5 (loop bench, ss, schematic). The preset code agrees with where the loop's own early would clear within 2 ps at the PFD pins. About 12 ps of the offset is the gap between the offset deck's mux path skew and the closed loop's (see Trim preset misses the closed loop at ff), and the rest is the rounding to a trim step that is now 15 ps at ss. With 2.5% a code the same runs gave 26.5 ps at N = 8, still settling by 0.35 ps a cycle. With the clock gate and the ring stop merged in, the same trim gave lock_corners 23.8 ps and dj_injected 43.2 ps at ss and dj_injected 34.1 ps at tt (loop bench, schematic with the extracted counter), so this trim is not kept (see Trim short of a weak DN source). Part of the offset may come from the three-code preset (see Trim preset on the chord of the end codes), which these runs used.
- **Settle time dropped its own rise.** The ring's settle time returns from the loop run in nanoseconds, and at ss, N = 5, the round trip put it a fraction of a femtosecond after the rise it names, so only three rises before start were counted and the bench stopped. Both uses of it now allow a picosecond of slack.
- **Slow pull-in at ss after the ring redesign.** The flatter tuning curve left G about 0.13 at the top of the window at ss, and at N = 8 the error decays by about 0.87 a cycle, so after 26 cycles the last ten still held 34 ps (lock_corners) and 40 ps of period spread (dj_injected). The loop runs 40 reference cycles again, as the plan gives, and ss settles to 5.2 ps.
- **Trim preset misses the closed loop at ff.** The trim code comes from the offset deck's charge zeros plus its mux path skew, with a ring-like driven fb. In the closed loop the mux path skew differs from that deck's by 2 to 20 ps, so at ff and N = 8 the loop settles at +20.9 ps with the preset code (loop bench, schematic). A better estimate needs the ring's own fb edges at the lock point, and the logic's own trim needs the PFD to see the mux's zero (design review P1).
- **Trim preset from early.** With the PFD's copies matched to the mux (see Phase detector), the loop run presets the trim to the code whose charge zero lies where early clears in the offset deck (a fine sweep of 14 more compares), which is the code the logic's trim converges to. The loop then settles at 1.5 and -0.3 ps at tt, -6.7 and +8.1 ps at ss and +15.2 and +10.3 ps at ff (N = 8 and 5, loop bench, schematic, before the window change). At ff the error steps by about 20 ps when the logic asserts lock and turns the output buffer on, which loads fb; the rest of that offset is not explained yet.
- **No preset point at ss, N = 8.** With the slower mux, band 0 at vpre ran only 74 ps ahead of the reference at ss (8 T = 9.926 ns), so no vctrl in the window was 220 ps fast and the bench stopped. Where the band at vpre is less than 220 ps fast the run now starts at vpre, which is the logic's own preset (start error 254 ps).

- **Model agreement at ss with the drawn counter.** With the extracted counter and the faster ring the loop bench's agreement at ss, N = 8 rose to 35.2% (6.1% at tt, 15.9% at ff). In the transistor run vctrl falls 38 mV in the 1.4 ns after pump_en rises, before any compare with the pump on (19 uA for 1.4 ns, as if DN were left on from the align cycle, whose gate closed by its timeout 12 ps after the reference edge), and the ring runs about 1.1% faster after start than before it (the align shortfalls settle at -14 ps a period instead of decaying to zero), likely through the counter's wires coupled to mux, d1 and fb. Three trials on the saved run moved little: the model's counter delays fitted from the transistor counter instead of placeholders (first errors -361 and -360 ps), the ring curve scaled by the settled ratio alone instead of a line through the free and settled ratios (34.5%), and the wake memory off (first error -289 ps against the transistors' -297 ps, but the first correction still 27 ps against 127 ps). The PFD's outputs in the align cycle are the next thing to probe. The row is pending.

## Ring supply drift

- **Slower at a higher supply, then faster.** A starved stage's delay goes roughly as C VDD / I, so in the first ring the frequency at band 1 and 0.9 V rose 10.2% (-40 C) and 8.4% (125 C) from 1.71 to 1.89 V at tt, more than the band overlap could hold once the search had picked a band (design review S1). Doubling the header (51 um) and making the pull-downs and footers lvt lets the headers set the edges at every supply; dlbias then takes current from the header diode as the supply rises (RV and MPT) and adds a share from a native follower whose current moves little with supply or temperature (MFN into RF). The delay_line bench now runs its point nearest 800 MHz at 1.71, the corner's supply and 1.89 V, and row band_hold keeps the overlap above twice that drift plus one count of the search.
- **Ideal bench loads.** The first delay_line bench fed idl from a resistor and loaded fb with fixed capacitors, so it missed the bias cell's supply and temperature dependence and the counter's clock load. The bench now uses the bias cell, the free-running counter, the PFD and the clock buffer as loads.

## Ring temperature drift and tuning

- **Falling edges slow when hot.** At a fixed bias current the ring slowed 11 to 21% from -40 to 125 C at ff, mostly on the stages' falling edges (28 to 39% slower), because the footer diode (MND, 1 um) ran at a large overdrive and the footer's saturation voltage rose with temperature. MND is now 4 um and the footers 28 um (ratio 7 for equal rise and fall); the ring drifts -7% (ff), -4% (tt) and 0% (ss) at a fixed current.
- **Bias current rose hot at the window's bottom.** The quarter-idl share gained 50% hot and the control share a near-constant current, so the bias gave 46% more current at 0.6 V but 16% at 1.2 V. The tuning ratio fell from about 2.0 cold to 1.45 hot, and low lock points drifted 12 to 17%. The quarter-idl share was removed, RF became res_high_po and RT 19.5 kOhm.
- **Overlap against loop gain.** Every share still gains a near-constant current hot, so the tuning ratio is 1.40 to 1.54 cold and 1.29 to 1.38 hot. G is largest cold at a band's bottom and the overlap smallest hot, so the band unit came down to 2.5 um (14 fF): largest G 0.433, least overlap 11.8% (ss 125 C).
- **Supply sensitivity by corner.** A wider (70 um) or longer (0.5 um) header left the spread of the stage's supply sensitivity between ss and ff at about 4% and was not kept.
- **Drift at the lock points still 8.5% (attempt 1 of T1).** With the redesign above, D over supply and temperature together reached 8.5% (ff -40 C lock of N = 5 in band 7 at 0.87 V, moved to 1.71 V and 125 C), so band_hold is -7.5% with the 11.8% overlap (scratch ring deck, schematic). The stage's drift at a fixed current depends on frequency and band (N = 8 lock points about -7%, N = 5 lock points -1 to +3%), which the bias, seeing only vctrl, cannot remove.

- **Where the drift comes from (attempt 2 of T1, analysis, no change kept).** Scratch sweeps of the stage at a fixed bias showed the drift in the falling edges, which the pull-down wins against the header in contention (header 12.75 times the unit, footer 7 times). The period moves roughly as b - a P with b near 200 ps, so the drift depends on the ratio and band (about 6% between the lock points of N = 5 and 8), which the bias, seeing only vctrl, cannot cancel. With the bandgap's vpre the CI run gives band_hold -4.48% at ss 125 C (delay_line bench, schematic), and D reaches 9.5% at ff 125 C. A third attempt needs a stage whose edges are set by the starved device alone.

- **Ring headroom for the drawn counter.** With the extracted counter on fb, mux and d1 the ring fell to about 790 MHz in band 0 at the top of the window at ss 125 C (inject bench: no band reaches 800 MHz; delay_line band_high 811 MHz), since it had only 0.2% to spare there before. A wider header and footer (MH 56, MF 31) gave +6.7% but raised the slowest point too: band_hold fell to -12.6% at ff 125 C and band_low rose to 490.8 MHz. A shorter control-share resistor (RT 5.4 um with MH 52, MF 28.5) gave +4.1% and a better band_hold (-2.41% at ss 125 C), but the faster tops move N = 6 to 8 one band slower at ff -40 C, where K_T is larger, and the loop bandwidth rose to 10.93 MHz against 10. RT 5.8 with MH 53.5, MF 29.4 gave 9.78 MHz and -4.97%. The design keeps RT 6.0 um, MH 54, MF 29.65 (ratio unchanged): band 0 at 1.2 V reaches 847.7 MHz at ss 125 C (+4.6%), the bandwidth is 9.32 MHz at ff, and band_hold is -5.80% at ss 125 C and -8.0% at ff 125 C, 1.7 and 4.5 points worse than before the counter was drawn (delay_line, inject and loopgain benches, extracted counter).
- **Singular matrices in the first Newton step.** With the extracted counter the delay line's initial solution found the bias cell's tap_b singular at ss, 1.71 V, -40 C, and the loop gain bench's pump deck found buffer_zero singular at some held voltages at ff. Gmin stepping converged in both, but the benches take a singular matrix in the log as a failure. Both decks now start with gmin stepping (`.options noopiter`).

## Bias and vpre

- **vpre from a divider.** Two thirds of the supply put vpre at 1.127 V at 1.71 V and 1.246 V at 1.89 V, so the band search counted at voltages the range rows never measured (design review T3). vpre now comes from a current-mode (Banba) bandgap of W0p68 pnps and xhigh_po resistors of one width, amplified and buffered to 1.2 V. Over tt, ss and ff, each with the kit's passives at both ends, at 1.71, 1.8 and 1.89 V and -40, 27 and 125 C, it lies within 11.4 mV of 1.2 V and settles in 62 to 95 ns after en, with ipump and idl within 0.3% of their earlier values (scratch bias deck, schematic). The generator takes 58.7 uA at tt.
- **Leakage with en low.** vpre is held at vdd with en low, so the lvt output pfet sees no drain voltage and leaks 0.16 uA at ff 125 C where the divider took about 1 uA.

## Counter

- **Start at any ring phase (design review S2).** A counter started on any ring edge could select an edge up to 1.1 ns after its reference edge, opening sel while ref was already high. start is now sampled twice on fb and loads a fixed starting count one cycle after it is seen, so that the first selected edge comes before its reference edge for a start launched 0.2 to 1.0 ns after a reference edge, at N = 5 and 8, with the ring 0 to 5% fast. The ring then waits at the mux for up to about 4.4 ns; the inject bench checks at every corner that the next selected edge is N fb rises later (row align_count), which it would not be if the dynamic nodes lost their state in that wait.

- **Schematic speed before drawing.** The counter reached 1.0 GHz at ss -40 C on its schematic (1.1 GHz failed), with no room for the 20 to 55% that extraction costs. Four limits were found in turn by probing the counter bench's decks. First, clear_p3 (0.42/0.3) recharged clear_z only while d1 was low, about 0.25 V a cycle, so sel barely opened at 1.1 GHz; it became 0.84/0.15. Second, gate closed 7 ps after the next fb rise at 1.3 GHz through arm_p3 into about 22 um of gate; arm_p3, arm_n3 and the NOR sizes went up, and arm_z now drives the series pfet next to the output in both NORs. Third, at ss 125 C the flops' outputs settled 230 ps after the fb rise (p2 and p3 at 0.42) and the tc register's n1 (0.42/0.4) could not pull x down in the half cycle; n1 went to 0.42/0.3, p2 to 0.84, p3 to 1.0, n3 to 2.4 and the bit output inverters to 2.52/1.26. Fourth, clear_n1 and arm_n1 (0.42/0.5) were too slow at 1.7 GHz and went to 0.42/0.3. One sizing reached 1.6 GHz everywhere but its larger clock inverter and arm_p3 slowed the ring to 788.9 MHz at ss 125 C, where the inject bench needs 800 MHz in band 0, so the loads on fb, mux and d1 were held at the first counter's. Result (counter bench, schematic with wire estimates): 1.6 and 1.5 GHz at ss -40 and 125 C, 2.0 and 1.8 GHz at tt, 2.4 and 2.2 GHz at ff, for about 50% more counter power.
- **Extraction cost.** Drawn in three rows with metal2 channels, the counter first reached 0.7 GHz at ss on its extracted layout against 1.0 GHz on the schematic, and 0.9 GHz with the faster sizing above (counter bench, ss -40 and 125 C). The extracted wires carry 4 to 8 fF on every flop's inner nodes and 20 to 40 fF on fb_b, arm_z and tc, where the schematic estimated 0.5 to 4 fF; most of it is coupling between neighbouring tracks and columns. Narrower metal2 tracks (0.14 um between via pads) gained one step (0.7 to 0.8 GHz); a wider column pitch, a shorter track pitch and other finger widths changed the total by less than 5%.
- **Sizing on the extracted layout.** At ss 125 C the arm flop samples tc in the mux-high phase of the cycle in which tc rises, and tc came 640 ps after fb (170 ps for fb_b, 290 ps through the tc register, 180 ps for its output inverter into 21 fF), later than the mux fall, so arm never fired. At ss -40 C the one clock inverter (2.5/1.25) lifted fb_b to only 1.42 V into 40 fF of wire and 24 gates. A three-stage clock buffer alone was slower than the one inverter (fb_b 265 ps after fb). The tc register on the first buffer stage (fb_inv) and drawn beside the arm flop brought tc to 255 ps after fb, but raced the bit flops on tc_b, fixed with a slow tc inverter (L 0.5); the load path after start then loaded the count twice at ss -40 C, fixed with stronger load and synchroniser outputs. The arm flop's NORs were moved beside it (arm_z 29 to 20.5 fF, tc 21 to 12.8 fF). Result on the extracted layout (counter bench): 1.0 GHz at ss both temperatures, 1.2 to 1.3 GHz at tt and 1.5 GHz at ff; the 1.2 GHz aim at ss was not reached, and the first window after start is what fails at 1.1 GHz. The gate load on fb, mux and d1 was held, and the counter draws about 0.9 mW more, most of it in the clock buffer.
- **Window closing with the extracted counter.** injection_window went negative at ss (-5.6 ps, and -47.5 ps with a faster ring): the fb fall after the injected edge came before sel fell. The clear flop sampled in time, but clear_z to cleared took 105 ps and cleared to sel 115 ps. Stronger clearinv, clear_n3 and selnor_nb moved the d1-to-sel fall from 297 to about 190 ps but let sel fall only 47 ps after selb rose (make_before_break); a wider selnand pull-up and a slightly weaker selnor_nb balanced the two terms at 52.6 ps (ss, faster ring), 53.6 ps (tt) and 39.8 ps (ff) (inject bench, extracted counter).
- **Notched tracks.** With tracks narrower than their via pads, two pads of one net closer than the metal2 spacing left a notch that both Magic and the kit's deck flagged (met2.2, m2.2). Pads closer than 0.7 um are now joined at their full height.
- **N = 7 at 1.0 GHz on the ring's own edges.** With fb from the ring's third stage (309 ps rise, 283 ps fall at ss 125 C) and the core's loads on fb, N = 7 divided by 8 at 1.0 GHz at ss, both temperatures, where the bench's faster 166 ps edges had hidden it (counter bench, extracted counter). After each terminal count the count stayed at 000 for two cycles: bit0 fell about 260 ps after fb_b, bit0_b followed 220 ps later and match0 200 ps after that, so the tc register's x rose 35 ps after fb_inv had fallen and tc stayed high for a second cycle, and tc_b through the 0.5 um inverter rose after the bit flops had sampled again. Four attempts, each drawn, extracted and probed at N = 7 and 8, 1.0 GHz, ss -40 and 125 C and ff -40 C. A short pull-up in tc_b alone still divided by 8, because the decode was late. bit0 xor nsel0 as two series branches in the register's stage 1 put 2.2 fF more wire and two drains on x (10.3 against 8.1 fF of wire), and N = 8 then never raised tc at ss 125 C; with the branches' static device next to x it counted with 80 ps to spare, a stronger n1 (0.55 um) left x under half supply with a branch on at ss -40 C, and a stage 1.5 times wider made the cell 77 um long for no gain. The AOI kept and upsized left x rising 27 ps before fb_inv at ss -40 C. Kept: match0 from a transmission gate on bit0 or bit0_b (bit0 itself for N = 5 and 7), bit0inv 1.68/0.84, the register's match0 pfet 1.68, and tcinv with a 0.15 um pfet and a 0.6 um nfet, since only a falling tc_b can upset a bit flop that is holding. At 1.0 GHz the bit flops' x now falls 344 to 359 ps before they sample after tc_b rises at ss, the register's x crosses half supply at least 145 ps (ss 125 C, N = 8, against 178 before) and 129 ps (ss -40 C, N = 8) before fb_inv falls, and tc_b falls 108 to 113 ps after the bit flops' y nodes have risen at ff -40 C (103 to 108 before). counter_1ghz is then 1.0 GHz at ss 125 C (N = 8 misses its first window at 1.1), 1.2 at ss -40 C, 1.5 and 1.3 at tt and 1.8 and 1.6 at ff, -40 and 125 C (counter bench, extracted counter, scratch probes of the same decks for the margins).

## Bias

- **Mirror headroom.** Standard pfet_01v8 mirrors needed 1.41 to 1.48 V of Vsg at 20 uA, which left about 0.2 V of headroom at 1.71 V. We moved the mirrors to pfet_01v8_lvt (0.76 V at tt).
- **Start-up latch.** A start-up pull-up of L = 2 um kept the kick device on, and the core settled at 2.4 uA instead of 20 uA. A 10 um pull-up and a W 5 / L 0.5 sense nfet release the kick once the core runs.
- **Slow start.** With a weak kick and W 8 / L 2 mirror pfets (about 550 fF on the gate line) the bias took 170 to 197 ns to settle, against 100 ns. A stronger kick (W 1 / L 0.5) and L = 1 um mirrors bring it to 28 to 51 ns over corners.
- **Temperature spread.** A strong-inversion core moved from 18 to 35 uA between -40 and 125 C. The weak-inversion core moves from 17 to 24 uA at tt. A resistor across the diode, tried for its temperature coefficient, widened the spread and was removed.

## Loop filter

- **nfet-only preset switch.** An nfet alone could not pass vpre (about 1.2 V) and reached only 0.90 to 1.15 V after 200 ns. The switch is now a transmission gate, with its control inverter supplied from vpre.
- **pfet leakage at 125 C.** A minimum-length pfet_01v8 leaked 1.4 to 26 nA with its gate at vpre, and lvt pfets up to 42 nA. The pfet is now pfet_01v8 at L = 0.35 um.
- **Junction leakage.** The kit's drain junctions leak about 24 pA/um2 at 125 C. The switch devices are fingered to shrink the drains on vctrl, and the n and p junctions are sized so that their currents cancel to under 5 pA for vctrl up to vpre - 50 mV.

## Clock buffer

- **Operating point overflow at tt.** After the bandgap replaced the divider, the first Newton step of the buffer bench's operating point at tt overflowed the body expression of the xhigh_po resistor in dlbias (ngspice reports an error, then gmin stepping converges), so the run was rejected and duty had no figure at tt. A nodeset of vpre alone cured the nominal run, but mismatch sample 10 then overflowed another of the bandgap's resistors (XRZ). The bench now gives the bandgap's main nodes nodesets at their tt values, and every run at tt, ss and ff with its 20 samples gives a figure (buffer bench, schematic).
- **Duty from the first stage.** With the NAND's pfet at W = 1 um the output duty was 54% from a 50% input, because the ring's fb edges are slow (270 to 680 ps). The pfet is now 1.8 um, which adds +0.2% at tt.
- **Runt pulses at the gate.** The buffer was NAND(fb, en) then inverters, so en cut or started a pulse at whatever phase it changed. With en toggled at eight phases of the ring cycle in each direction, the shortest high pulse was 24.9% of the period (buffer bench gate run, ss, schematic). en now passes through latches clocked by fb, and the gate NAND sees only a value that changed while the clock input was low. The same run gives 49.4% at ss.
- **Ring load moved with en.** fb drove the gate NAND directly. With en low the NAND's output stays high and its nfet stack is open, so fb saw a different load before and after lock turned the buffer on, and the phase error stepped by about 20 ps in that cycle (loop bench, tt, N = 8: -29.1 then -4.8 ps, where the loop's own decay gives about -24 ps). fb now drives one inverter of fixed load, and the latches and the NAND sit behind it. The phase error then decays evenly through that cycle (loop bench, tt, schematic: -33.5, -27.4, -22.4 ps at N = 8 and -29.3, -23.9, -20.1 ps at N = 5).
- **Duty of the input inverter over temperature.** With a pfet_01v8 input inverter the duty ran 46.6% at ss (125 C) and 52.0% at ff (-40 C), 2.4 points under and 2.3 over the input's, because the pfet's threshold moves faster with temperature than the nfet's and fb's slow edges turn that into time. The input pfet is now pfet_01v8_lvt at L = 0.35 um, as in the ring's stages, with the same gate area as before, and the buffer adds at most 0.6 points at tt, ss and ff (buffer bench, schematic).
- **Slow latches.** With minimum devices in the latches and the local wire estimates, an en edge that reached the latch just as it shut left its output near mid-supply for about 250 ps at ss, and the next latch then shut on a half-made transition. One mismatch sample at ss gave a first pulse 37 ps late and 45.3% long (buffer bench, ss, sample 5, schematic). A one-off sweep outside the project's benches (clkbuf alone at ss, 450 ps input edges, en moved by bisection onto the latch's close, schematic netlist, not kept) found a 12% pulse, and 42.8% with the latches at 2 and 1 um. A front latch, open while the clock input is low, now takes en ahead of the master, so a value caught at a close has half a period to settle before the next latch shuts. The same sweep then gives 51.5% at the worst point.
- **False operating point under mismatch at ss cold.** At ss, 1.71 V and -40 C with high passives (crossing A), mismatch sample 5 reached an operating point with vpre at 1.682 V and buffer_zero at 1.17e15 V, and the transient stopped at 21 ps. The tt nodesets on vpre and vref (1.2 V) made the direct Newton step fail, and gmin stepping then converged to the false point. Over the 20 samples there, mismatch moves vpre from 1.08 to 1.56 V. Without those two nodesets the direct step and a power-up transient both give vpre 1.081 V, while source stepping finds a third state (0.664 V) that the power-up does not reach. The nodesets on vpre and vref are removed (buffer bench, crossing A, and tt, ss and ff one-bench runs with every figure as before).

## Logic

- **Unit bench hung at time 0.** bias_en is unknown before the first reset edge, so the environment's tc loop took a zero-delay branch forever. The environment now waits for `bias_en !== 1'b1`.
- **Reset released one cycle early in d_cosim.** The smoke deck raised enable across 0.9 V at 50.05 ns, on a reference edge. It now rises at 52 ns, and Verilator's timing then matches Icarus.
- **Standby pump count.** The standby case counted 14 pump cycles of refresh in place of 16, because its count stopped before the state left standby. It now counts until the state changes.
- **Lock-count monitor.** Its run of win samples carried over across a relock and raised a false alarm. It is cleared outside acquire.
- **Cases that caught nothing.** Single-edit copies of the RTL (refresh pump without start, lock count, reversal limit, bias length, the two-step limit and the 48-cycle timeout) passed the first unit bench. Sequence and lock-count monitors, reversal and step-length checks, and the two-step and 48-cycle cases were added until each copy failed.

- **Align compare pumped.** pump_en was registered on the rising reference edge, so it rose with the align compare and the pump met that compare's DN pulse part way through. It is now retimed by a flop on the falling edge, so it rises half a cycle after the align compare and both its edges lie mid-cycle, away from every compare. The unit bench checks that pump_en moves only while the reference is low, outside reset.

- **Override case out of its band.** With the model's typical parameters taken from the model bench at tt, band 3 ends at 690 MHz, so the override case (N = 7, band 3 written) never locked and stopped after three of its four writes. The case now writes band 2, which holds 700 MHz inside its window.
- **Standby exit with a drifted ring.** The exit went to align without a preset, and the band-step rules count from a preset, so a ring that had slowed in standby could only wait out the 48-cycle timeout or be caught by the lock watchdog. In the logic bench's standby_drift run (ring 10% slow, band 1 left 1.5% slow at vpre) the old logic raised no lol and reached band 0 through the lock watchdog after a half-rate lock, 65.5 cycles after the exit. Misses after the exit now count toward a loss of lock, which presets: lol comes 8.9 cycles after the exit and lock in band 0 after 42.5 (logic bench, model at its typical parameters).
- **Override code kept after its release.** The trim register took the override code and kept it when the override was cleared, so in the trim_override run the pump stayed at code 31 after the release and the trim, once started, ran down from 31. The calibrated code and the code in use are now separate registers, and the code in use follows the override only while it is set.
- **Clock running through a reacquire.** clk_en stayed high from a loss of lock until lock returned, so the loss_of_lock run drove 20 cycles of clock at whatever rate the loop was pulling in. clk_en now follows lock.
- **Band steps of a ring far below its band.** A ring more than about 3% slow at vpre gives early compares, because sel opens after the reference edge, so the late rule never fires and the pump pulls vctrl down. The first standby_drift run, with band 1 3.3% slow at vpre, slid vctrl to 0.18 V, locked at half the reference rate and reached band 0 through the lock watchdog. The tc and lock watchdogs are what catch such a ring. The run now leaves band 1 1.5% slow at vpre, where the late rule steps the band, and each watchdog has a run of its own.
- **Lock watchdog case that never locked.** A band 2 curve from 340 to 720 MHz took vctrl through half the reference rate in one compare and on to 0.15 V, and the run ended in cal_fail after 48 cycles without a win. The curve now flattens to 390 and 410 MHz at the bottom of the window, where the loop settles into the half-rate lock that the watchdog must catch.

## Behavioural model

- **Sharp switching locked the ring to the time grid.** With a 20 mV tanh the trapezoidal steps rode the linear ramps and the period locked to 1.46000 ns, 0.4% off, at 2 and 10 ps steps. The switching width is now 10% of the supply with a 3% rail knee, and the stage current carries a fixed factor of 1.0954 found by simulating the module.
- **B sources too slow.** About 75 B sources cost 132 s of CPU for a 3 us cold start. The pump, filter, bias and output drivers moved to Verilog-A and the logic inputs to linear E sources against half the supply (65 s).
- **Supply-scaled widths under uic.** v(vdd) is 0 at the first iteration, so widths tied to it stopped the run with "timestep too small". They use max(supply, 0.5 V).
- **Stopped ring not stopped.** The run factor left 4.5e-5 of the current flowing, so nodes sat near 0.43 V at the operating point. The factor's width is now a tenth of phemul_idl_on.
- **Parabola off in band 7.** A parabola through 0.6, 0.9 and 1.2 V was 0.95% off at 0.7 V (schematic delay line, tt -40 C, one-off sweep). The curve is a cubic through 0.6, 0.8, 1.0 and 1.2 V (within 0.3%).
- **Running ring at the operating point.** With the bias on, the ring and counter failed gmin and source stepping. Model benches hold the mux output low with .ic, and `phemul` starts with the bias off.

- **Agreement with the transistor loop (model_agreement).** The first fit took the ring's curve from the window runs and the offset at the PFD pins, and missed by 23.7 to 48.5% of the step over tt, ss and ff at N = 8 and 5 (loop bench, model against schematic). The curve is now scaled through the loop run's own ring before start and once settled, and the offset is placed for the measured zero at the mux output, which brings the settled errors within a few ps (ff excepted, where the transistors settle at +20.9 ps) and every compare after the first within 4.7 to 8.3%. The first compare still misses by 22.6 to 42.0%, because the transistor ring, after waiting at the mux for the injected edge, runs fast for about five periods (37, 24, 11, 5 and 2.6 ps short at tt, N = 8). The Verilog-A ring had no such memory. It now has one (a state that charges while the ring is held at the mux and relaxes while it runs, raising the stage currents), whose gain and run time the loop bench fits from the transistor run's own align step, before the pump is enabled. With it the agreement is 5.1% at tt and 11.3% at ff (loop bench with the 13-unit filter, model against schematic). The rest of the gap at N = 5 comes from the model's aligning gate, which closes about 0.45 ns later than the transistors' and leaves 3 to 7 mV of extra DN charge on vctrl.
- **Random early case outside the window.** The logic bench's random-early case locked N = 8 in band 2 under override, which tops out at 760 MHz at the top of the window on the earlier defaults, so the model's loop sat at about 1.34 V, beyond the window. After the defaults were refitted with the extracted counter and the faster ring (band 2 now 792 MHz at 1.2 V, counter delays from the loop bench) it no longer locked at all, with either the new ring curve or the new counter delays alone; vctrl stayed at vpre. The case now uses band 1, where N = 8 locks inside the window, and passes (trim codes 14 to 17, lock held). Why band 2 stopped moving vctrl was not traced.
- **Demo stopped at lock.** `make model-demo` ended 110 ns after lock was asserted, so it reported the end of the pull-in and the first trim step as the settled error (3.1 to 30.8 ps over its last ten compares, trim at code 17). The deck stopped on the lock pin, not on the trim's freeze. It now breaks on the logic's state outputs, runs 30 reference cycles past the freeze (bounded at 600 cycles from enable), and the script fails without a freeze. The trim froze after nine steps, 376.6 reference cycles after enable (model, tt parameters).
- **Model trim settled away from the transistors'.** The model PFD's early and win came from the flops that drive its pump, so its trim could only balance UP against DN, and the demo settled at phemul_offset: code 17, +36.3 ps at the mux and +20.8 ps at the PFD pins (make model-demo, tt parameters). The transistor PFD decides early on its edge flops 22 to 33 ps before its charge zero at code 16 (-54.8 against -22.3 ps at tt, -67.2 against -44.9 ps at ss, -35.4 against -2.5 ps at ff; model bench, schematic with the extracted counter), and its window is centred on the same point. The model bench also took the pump's share off the offset with the sweep's charge slopes (21.3 and 17.9 uA at tt) while the model's pump runs on the pump deck's 19.55 and 19.61 uA, which put the model's charge zero 70 ps late at tt. The model PFD now decides early and win at phemul_early_offset on copies of its inputs, the model bench fits that point from 17 compares 10 ps apart and takes the share with the model's own currents, and the loop bench places the point for the model's mux skew. The demo then froze at code 11 and settled at -52.2 ps at the pins (transistors -47.3 ps) and -36.9 ps at the mux. The gap at the mux is the model's mux skew, about 30 ps short of the transistors' (15.6 against 47.8 ps at tt, N = 8), which is not fixed, and the code is 3 below the transistors' 14 (make trim-run). The 25% mismatch case of model_cases now freezes at code 26 with lock held at ff, and still runs to code 31 with cal_fail at tt and ss.

## Standby power

- **Counter current with the ring stopped.** The first standby run drew 2.07 mW at tt with the ring stopped, against the 1 mW of row standby_power (standby bench, schematic with the extracted counter). A copy of the deck with each block on its own supply, run once and not kept, split the 1.17 mA as 0.86 mA in the counter, 0.14 mA in the bias cell, 0.09 mA in dlbias (its follower and control shares now flow through the vbp pull-up), 0.06 mA in the pump's dumps and 0.02 mA in the receiver and PFD. The E-TSPC flops are ratioed, so with fb still some of them conduct all the time. The counter alone with its clock held drew 1.02 mA with fb low at every count and 0.14 to 0.50 mA with fb high, depending on the count. Clamping fb low in the same copy left the counter at 0.88 mA. The same bench run once at ss and ff, where the row is not held, gave 1.67 and 1.02 mW, as the ring stops at another count at each corner. The refresh and the exit started the ring correctly at all three corners (least lead 1352 ps, at ss). Two fixes were open: an idle state in which no flop fights its load, which changes the drawn counter, and a supply switch opened between refreshes, which costs the counter headroom at ss where counter_1ghz has no margin. The switch was taken, below.
- **Counter supply switch.** The counter now runs from count_vdd through a header pfet in a cell of its own (counter_switch), opened by the ring's stop, so the flops have no supply while the ring is stopped. The header is outside the drawn counter, whose n-wells are on its vdd pin, so the layout is unchanged. A 200 um header left count_vdd 21 mV below the supply on average and 53 mV at the clock edges at 1 GHz, ss -40 C, and N = 7 then failed at 1.0 GHz (counter bench, extracted counter). 400 um, and 200 um with 1.7 pF of MOS capacitance on count_vdd, failed the same way. 800 um (5 mV mean, 15 mV peak) keeps 1.0 GHz at every ratio and at both temperatures, as before the switch, and is kept. With it the counter reaches 1.3 and 1.2 GHz at tt and 1.5 GHz at ff, -40 and 125 C (counter bench, extracted counter, each deck run alone through the bench's per-ratio entry). Standby power is then 0.522 mW at tt, 0.481 mW at ss and 0.624 mW at ff (standby bench, schematic with the extracted counter), with the refresh and the exit aligned at all three corners (least lead 1418 ps, at ss).
- **selb floating in standby.** The first switch clamped sel, gate and tc low and left selb alone, because holding selb high would forward-bias the counter's pfet drains into its unpowered well. selb then followed the dying counter and sat at 0.53 to 0.93 V in standby, a mid-level on the injection mux's input. selb is now clamped low as well. With sel and selb both low the mux output is held low, which is safe only because the same stop holds the stages off. When stop falls the counter's supply returns within about 0.5 ns, and sel and gate rise by no more than 0.2 V before the counter settles (standby bench, tt).
- **tc at the counter's power-up.** In a copy of the standby deck at tt with tc probed, the tc register came up high with count_vdd at the refresh's release, a clean rise 0.5 ns after stop fell, and reached only 0.27 V at the exit's. The logic's tc domain can therefore count one extra pulse at a release. The tc checks of acquire count from the end of align and fire only on too few pulses, so one extra pulse can at most hide one count of a slow ring.

## Loop gain

- **G doubles at the bottom of the window.** Within a band K_T at 0.6 V was 2.4 times its value at 1.2 V (tt band 6: 3.03 against 1.27 ns/V), so G reached 0.58 at tt and 1.03 at ff (N = 7, band 7), 0.11 to 1.03 over the corners where the plan allows 0.12 to 0.42 (loopgain bench, schematic, first run). A change of C alone moves both ends together and cannot fix it; the ring's V-to-I must change (see Ring temperature drift and tuning).

- **Bandwidth at ff (attempt 2 of T2).** After the ring's V-to-I rebalance G reached 0.49 at ff, at 0.6 V in band 6 at N = 6, on 11 capacitor units (0.436 pF at ff), and the bandwidth was 11.02 MHz. The filter now has 13 units (0.513 pF at ff): largest G 0.413, bandwidth 8.69 MHz (loopgain bench, ff, schematic). The least G at ss falls in proportion, so the loop's pull-in at ss was rerun (see the loop's notes).

## Delay line bench

- **Drift runs at one temperature.** The drift runs set each run's temperature with `option temp` before `reset`, and reset brought back the header's .temp, so every run stayed at the corner's own temperature and D came out at 2% where the ring drifts by about 8.5% (ss 125 C, first ring redesign). The temperature is now set after reset, and a test checks the order in the deck.
- **Settling at ff with high passives.** At ff, 1.89 V and -40 C with high passives (crossing E), the drift runs at 1.71 V moved 0.52 to 0.54% between the halves of the run, over the bench's 0.5% check. The ring takes about four rises to settle from the operating point (periods 1076.7, 1135.5, 1148.3, 1157.1, 1161.7 and 1164.0 ps, then within 0.1% of 1166.5 ps). The bench now drops four rises, which leaves at most 0.22% at the five crossings and costs about 18% more delay-line CPU (delay_line, crossing E, schematic with the extracted counter; 14.2 against 12.0 CPU-minutes at tt).

## Logic flow

- **Ripple adders on the count path.** With the platform's adder map, Yosys built the tc window arithmetic from chains of full adders, and the path from the Gray synchroniser through the Gray decode and the subtraction to pump_en missed setup by 2.8 ns at the slow corner after the clock tree. The flow now leaves adders to ABC, and the worst full-cycle path of ref_clk then needs 9.8 ns of its 10 ns.
- **Half-cycle path from the compare samples.** early and win are sampled on the falling reference edge, and the rising-edge registers of the sequencer and the trim used them through up to 5 ns of logic at the slow corner. About 50 endpoints missed setup, preset the worst, by 1.05 to 1.22 ns after routing (flow bench, ss 1.60 V 100 C Liberty, extracted). A trial copy of the RTL that registered both samples again on the rising edge met setup, but it put every compare decision one reference cycle later and failed 4 checks of the logic's unit bench, so it was not kept. The sequencer now works out its next state for each of the four values of the samples, the trim works out its step for both values of early, and the samples only select the result. The unit bench passes unchanged, and a scratch bench that ran the old and the new RTL side by side for 7 million random reference cycles (16 seeds of the unit bench's ring model with random settings, flipped compares, register writes and standby) saw no output differ in any cycle.
- **Cases merged again by ABC.** With the four cases only marked `keep`, ABC still shared logic across them, and the worst path ran from early_sample through eight gates to state_n (-0.068 ns, flow bench). The select became a module of its own that synthesis keeps whole, and the next run missed by 0.984 ns on full-cycle paths instead: from the Gray count through the band-step rules and a mux4 cell (0.7 to 1.3 ns at the slow corner) into decodes placed after the select (the trim's active flag, preset and start). The outputs of the next state then moved into each case ahead of the select, and the next run missed by 0.27 ns, still through the mux4 cell and through the trim's active flag, which ABC had rebuilt from the shared next state (TRIM now and next) and so through the band-step rules. The flag is now taken from the TRIM state's own rules (no loss of lock, no standby). The trim steps exactly as before with it, because it drops its end, done and override cases by itself. The preset resets, resumed and cal_fail moved into the cases as well, and the select now comes one-hot, which ABC cannot see as a mux and builds as an AND-OR tree. Setup is then met with 0.241 ns, hold 0.082 ns and no routing violation (flow bench, routed and extracted).

## Jitter estimate

- **Flicker figure scattered from seed to seed.** The budget's first per-edge runs drew Gaussian noise in every frequency bin, and the loop-open 1/f figure over the closed one scattered from 1.52 to 1.61 at G = 0.13 over four seeds (2^17 reference cycles), because the few bins at the bottom of the band hold most of the 1/f power. Each bin now gets the PSD's own magnitude and a random phase, which gives 1.58, 1.69 and 1.83 at G = 0.13, 0.22 and 0.42 within about 1% over seeds. The plan's Model section gives 1.61, 1.72 and 1.87 from one Gaussian draw, inside the scatter above, so the known-answer test allows 3%.
- **KLU refuses .noise.** ngspice-45 takes KLU by default and prints "Noise simulation is not (yet) supported with 'option KLU'". Every noise deck carries `.options sparse`.
- **A save card empties the noise plot.** With `.save v(d)` ngspice made no noise plot and `write` wrote the constants plot without a word. The pump's noise deck leaves out the loop-gain template's save line.
- **The reference deck with the whole PFD.** Its latches needed gmin stepping at every `.dc` point and the deck took 91 CPU-seconds at ff -40 C. The PFD's input gate pair now loads ref in its place, and the deck takes 3 CPU-seconds at ff (the edge's slope moved by 3%).
- **Creep of the kicked ring.** A kicked copy left a few ps from the unkicked one drifted by a further 0.005 ps a period for each ps of offset (200 steps a period, tt), since the shared time steps stop cancelling once the two copies' edges sit at different points. With +q alone the offset reached 13 ps. Each +q kick is now followed by -q at the same phase, so the offset stays within one shift, and Gamma is (shift(+q) - shift(-q)) / 2q.
- **Kick phases drifting.** The kick deck's breakpoints made its ring run ahead of the sensitivity deck's prediction, by 17 ps after 60 periods with seven copies a node (tt). The kicks now run on three copies a node (about 35 periods each), and the bench fails if a kick lands more than a quarter of a phase step from its phase (worst 6.9 ps, ss).
- **ISF and the time step.** At 200 steps a period the kick at the start of the mux's inner fall read 5% low against 1600 steps, and its 2q kick read 8% off twice its q kick, because the other copies' kick breakpoints change the steps near each kick. The kick and sensitivity decks use 400 steps a period (1.3% against 1600), and the 3.6 to 6.1% left in isf_linearity_pct comes from that phase. The same kicks alone in a small deck agree within 0.2%.
- **A B source as vctrl.** After `alterparam` and `reset` a B source mixing vpre and a parameter gave band 0 the same 923 MHz at 0.6, 0.8 and 1.0 V. vctrl is now a VCVS from vpre in series with a DC source, each scaled by a parameter.
- **Flicker lumped by node.** Summing a node's 1/f noise as one modulated source lets its nfet and pfet terms cancel, and the lumped ring_flicker came out 2.1 to 2.3 times below the sum by device. The bench sums by device from `.noise`'s own contributions and prints the lumped figure beside it.
- **Copies of the load cells.** Two ring copies with the counter, the PFD and the clock buffer took 63.5 CPU-seconds for 20 periods against 2.7 for two bare copies (tt, scratch decks, not kept). The kicked rings carry the charge-equivalent capacitance of each load, measured at the corner on a ring with the real cells (fb 13.95, mux 9.88 and d1 7.89 fF at tt), and that ring runs within 0.6% of the ring on the real cells (1006.3 against 1012.1 MHz, band 0 at vpre, tt).

## Supply ripple

- **Ripple run started off lock.** A start at the window curve's lock voltage (1.006 V at tt) left the ring 1.0% fast on the loop's time step, and the loop took about 12 cycles and 22 mV of vctrl to settle at 0.984 V. The window runs' four-times-coarser step slows their ring by 0.8 to 1.3% at lock (tt, ff, ss). The ripple bench now scales the curve by one ring run at that voltage on the loop's step, and its runs start within 1.5 mV of their settled vctrl.
- **supply_jitter at ss, 25.66 ps against 15 ps (stretch row, not fixed).** With 20 mV peak to peak at 1 MHz the compare error at the mux swings from -8.7 to +14.3 ps at ss, the top of the plan's estimate, because ss has the lowest loop gain (G = 0.109 at lock) and the ripple moves its ring most in the loop (0.20% peak to peak against 0.05% at tt and 0.12% at ff). The delay_line bench's drift over 180 mV of supply ranked ff first (+1.27% against +1.04% at ss), which understates the slope at ss's own 1.71 V, so `make ripple` runs every corner. No fix was tried. A higher G at ss or a ring with more supply rejection are the candidates.

## CI time

- **Over the CPU and wall-time aims.** The CI run on a fresh clone with the clock gate, the ring stop, the flow and the model-row fault took 41 min 45 s and 244.0 CPU-minutes of user time (8 cores), against 30 minutes and 200 CPU-minutes; the next, with the pump's enable fix, took 40 min 50 s and 239.8 + 4.9 CPU-minutes. By run folder, the longest parts are the loop bench (about 19 minutes of wall time at each corner, two ngspice runs side by side), the model bench (10 to 11), the flow (12), the offset bench at ff (10), and the fault runs after the spec (10 in all, 6.7 of them the loop-filter fault's loop gain at three corners). Measured here with /usr/bin/time, one bench at tt while other benches ran beside it (signoff sim, schematic with the extracted counter): 16.5 CPU-minutes for the loop (with 100 steps a ring cycle; 200 are used), 8.6 for the model, 9.3 for the delay line at both temperatures, 13.4 for the buffer with its 20 samples, 5.3 for the offset, 4.2 for the loop gain, 4.3 for standby, 2.9 each for inject and counter; `make unit` takes 0.3.
- **Time step of the loop run.** Halving the closed loop's steps a ring cycle (200 to 100) cut its transient by about a fifth (n8 8.8 to 7.2 minutes, n5 6.5 to 5.0, tt) and moved lock_tt from 5.26 to 6.17 ps and dj_injected from 22.97 to 24.83 ps (loop bench, tt, schematic with the extracted counter). The gain is small against the loss of resolution, so the step stays at 200 a cycle.
- **More runs than cores.** Sign-off runs one bench a core, and the loop, delay-line, model, loop-gain and counter benches each run two to four ngspice decks side by side, so the machine holds up to two or three runs a core. Sixteen copies of one deck on 8 cores took 27.6 to 30.9 CPU-seconds each, against 23.1 alone and 24.0 with 8 at once (one-off runs of the loop-gain bench's ring deck, four band runs, not kept), and the loop-gain bench at tt took 253 CPU-seconds beside other benches against 188 alone. A bound on the runs at once across all benches (a lock file a core, taken with flock around each ngspice run) was written, but its unit test hung on a held slot and it was taken out before it reached any bench; it is not built.
- **Saved vectors.** ngspice keeps every node and branch at every time point unless the deck names what it keeps. On the closed-loop deck at tt (4 reference cycles, N = 8) a `save` of the written vectors cut the run from 154 to 95 CPU-seconds with the same output to the last digit. On the smaller decks the gain is 2 to 10% (offset 10%, counter 10%, buffer 7%, inject 4%, delay line 3%, standby within noise). A deck that runs `reset` (buffer, standby, delay line) keeps the list as a `.save` card, because `reset` reloads the circuit and drops a `save` command given before it. With the saves, the loop bench at tt took 25.8 CPU-minutes and 15.5 minutes of wall time alone (n8 transient 12.3 minutes, n5 7.7), with every figure as in the CI run before (lock_tt 5.264 ps, dj_injected 22.97 ps).
- **KLU, tried and dropped.** ngspice's KLU solver ran the same 4-cycle deck in 120 CPU-seconds against 154 with the default sparse solver, and in 74 with the saves, with waveforms equal to 0.5 uV. In the CI run with KLU on for every sign-off run, the ff loop deck at N = 5 failed its operating point (singular matrix at the bias's buffer_zero node after gmin and source stepping), and the N = 8 deck at ff was still running after 33 minutes, where the whole ff loop bench had taken 20.4 minutes with the sparse solver. The delay-line and offset figures also moved in the last digit (drift_pct 5.004 to 5.020 at tt -40 C). That run was stopped, and the sparse solver stays.
- **A bound on runs at once, built, run in CI and taken out.** The earlier version hung because it counted the cores with `nproc`, which reads OMP_NUM_THREADS, and sign-off sets that to 1 for every tool, so every run waited on a single slot. With the count from `getconf _NPROCESSORS_ONLN`, every ngspice run of the command benches took one of 8 lock files (`flock -n`, polled every 0.3 s). The CI run on a fresh clone with it (and the saves, the sparse solver and two router threads) took 47 min 25 s and 284.2 + 5.6 CPU-minutes, against 40 min 50 s and 239.8 + 4.9 before. Each waiting run spawned up to 8 flock processes every 0.3 s, with 20 to 30 runs waiting at a time, and the loop bench, which signoff starts after 41 runs of the benches before it, waited for slots too: it started at 13.6 minutes (10.1 without the bound) and ended at 28.1. In its place the command benches now run ngspice niced, and the loop bench's runs at normal priority.
- **The flow's router threads.** The flow starts late in the sign-off run, behind the loop and model benches. With four router threads it took 5.7 minutes and 13.5 CPU-minutes (one-bench run, same violations and slacks) against about 12 minutes and 10 CPU-minutes on one thread in CI, so it now uses two.
- **The counter's configuration** runs beside the main one, into its own log that is printed after the main run.
- **Niced runs, CI.** The CI run on a fresh clone of 0e7070d (saves, sparse solver, command benches' ngspice at niceness 10 and the loop bench's at 0, two router threads, the counter's configuration beside the main one) exited 0 in 44 min 52 s with 264.2 + 5.4 CPU-minutes, and printed the same figure for every row as the run of 0fa4298 (lock_tt 5.264 ps, dj_injected 22.97 ps, model_agreement 14.24% at ss, power 5.089 mW). The spec took 1943 s and the faults 709 s, the loop-filter fault's loop gain at three corners 9.2 minutes of it. The loop bench started 10.9 minutes into the spec, after 41 runs of the benches before it in signoff's order, and took 14.7, 13.5 and 16.3 minutes at tt, ss and ff. Alone at tt it takes 15.5 minutes and 25.8 CPU-minutes, so three loop corners are about 78 CPU-minutes of the run. The saves cut the loop run's own time, yet the whole run used about 24 CPU-minutes more than the run of 0fa4298. Which change took them was not measured: the niced runs, the router's second thread (four threads cost 3.5 CPU-minutes more than one in a one-bench run; two were not timed alone) and the counter's configuration run beside the main one are the candidates, and each needs a CI run of its own to tell.
- **Buffer mismatch samples on the end bands.** Each of the 20 samples ran every band, the point nearest 800 MHz and the gate run, while duty_mismatch reads only the worst duty, and every sample had its worst duty in band 0 or 7 or within 0.1 point of it. A sample now runs bands 0 and 7 alone (the deck knows a sample by the kit's mismatch switch, the post script by its seed), and band 7 takes its step from an estimate of band 6, since a step from its own period moved its duty by 0.17 point. duty_mismatch stays 3.449% at sample 5, and the bench took 5.2 CPU-minutes against 14.4 (buffer, tt, 20 samples). A sample's band 7 duty moves by up to 0.07 point with the new step.
- **The offset bench at ff.** Its 0.9 V deck took 7.9 minutes of wall time in CI, but alone it takes 2.0 CPU-minutes with the same time points and iterations as the 0.6 V deck (offset, ff). The time in CI was most likely CPU share: the deck's runs are niced, and the loop bench's runs at normal priority start about when it does. The deck was not changed.
- **Search runs past their last edge.** The inject and standby benches' band search and halvings ran 14 target periods to read the fifth fb rise, which comes by 6.8 periods at the latest (inject, ss) and 7.1 (standby, tt). They now run 10, and the standby run ends two ring cycles after its last read edge. Every figure is unchanged and inject's data files are byte-identical at tt, ss and ff. Inject at tt took 2.4 CPU-minutes against 3.3, and standby 2.2 against 3.3.
- **Delay line reloads, tried and dropped.** Setting each point's sources with `alter` in place of `alterparam` and `reset` left every figure unchanged but took 14.95 CPU-minutes against 12.03 at tt, because the later runs of one session slow down. A reload costs 0.42 CPU-seconds, about 16 s a temperature.
- **Loop ratios.** The loop bench runs N = 8 at every corner and N = 5 at tt, and `make loop-ratios` runs N = 5, 6 and 7 at ss and ff. At ss the bench took 13.6 CPU-minutes against 24.8 with N = 5 beside N = 8, with every N = 8 line the same.
- **CI inside its CPU aim.** With the cuts above and the jitter bench added, the CI run of 693dd12 on a fresh clone exited 0 in 37 min 49 s and 214.0 CPU-minutes (209.7 user, 4.4 system), against 44 min 52 s and 269.6 before. The spec took 1587 s and the faults 638 s, set by the loop-filter fault's loop gain at three corners (637 s; the other four ended within 152 s). The wall time stays over the 30-minute aim.
- **A slower host.** On the host of the last runs (2.0 GHz cores) the loop bench's closed loop at tt, N = 8, took 21.6 minutes of wall time with a few other runs beside it, against 12.3 alone before, and the model bench at ss 917 CPU-seconds with the machine loaded, against 565 alone before (one-bench runs). A 4-cycle copy of the closed-loop deck took 167 CPU-seconds with the cells of this release and 177 with the clock buffer and logic before the disabled-core changes, so the cells did not cause it. The power-up case, run after the closed loop in the same process, took the loop bench at tt past its 40-minute time-out. It now runs in a process of its own beside the closed loop, and the loop bench's time-out is 60 minutes.
- **Offset bench time-out at ff.** In the whole sign-off run of cd328f7 (the release check) the offset bench at ff, whose four decks run one after another at niceness 10 beside the loop bench's runs at normal priority, took 7, 10 and 12 minutes for its first three decks and passed its default 30-minute time-out in the fourth, so lock_window and trim_reach were not measured. Its time-out is now 80 minutes. Running its three offset decks side by side would cut its wall time, and was not done.

## Power-up

- **Power-up run past lock.** The power-up case ends through `stop when` on a copy of lock delayed by three reference cycles. ngspice tests a stop condition only on saved vectors, and that copy was not saved, so the first run went on to its bound of 80 cycles (1026 ns, 15.4 CPU-minutes at tt). The delayed lock is now saved, and the run stops at 631.6 ns.
- **Pulse at the start of the loop run.** In the loop deck bias_en is the deck's own source at full supply from t = 0, so the gate's clear is released at the operating point, which holds its front, master and slave latches at 1.8 V with clk_en at 0. clk_out is then high for 2.35 ns and pulses once more (2.78 to 3.34 ns) before the latches take clk_en (loop deck, tt, N = 8, first 6 ns). The same deck with the three latches started at 0 V gives no pulse, and the power-up case, where bias_en comes from the logic, gives none. The loop figures do not read clk_out that early, so the deck is left as it is.
- **Ring ran with enable low.** dlbias has a share of its own that runs the ring with the bias off, and ring_stop reset low, so with enable low the ring ran at 170 to 330 MHz and the core drew 0.75, 1.04 and 1.37 mA at ss, tt and ff (power-up case of the loop bench, mean over the cycle before enable). ring_stop now resets high and falls with bias_en, and the logic's unit test checks that the ring is stopped whenever the bias is off. The loop bench's row disabled_power reads the disabled core at tt.
- **Front latch outside the clear.** The clock buffer's clear reset its master and slave latches but not the front latch. With the ring stopped in reset, a front latch that powered up at one with its input high passed one whole pulse to clk_out when the clear rose and the ring started (power-up deck at ff). The clear now holds front_b high through a minimum pfet and cuts the front keeper's pull-down through a series nfet, both gated by the clear alone, so the load on fb is unchanged; With it the buffer bench gave duty 0.45, 0.62 and 0.67%, duty_mismatch 3.42, 3.96 and 2.75% and gate_pulse 49.8, 49.4 and 49.5% at tt, ss and ff (schematic, one-bench runs), against a worst of 0.74%, 3.45% and 49.4% in the CI run of 693dd12.

## Power by block

- **Counter and small blocks over their budgets (not fixed).** In the locked loop at tt, N = 8 (power bench, schematic with the extracted counter), the counter with its supply switch and retiming draws 2.415 mW against the plan's 1.5 mW, and refrx, pfd, pump and bias together 0.567 mW against 0.5. The ring with the mux (1.374 mW against 1.5) and the clock buffer (0.716 against 0.8) are within their budgets, and the total of 5.07 mW is within the 8 mW of the power row. The cause of the counter's share was not analysed. The ratioed E-TSPC flops and the wire capacitance of its extracted layout are the likely candidates.


## Trim on transistors

- **The trim hunts (not changed).** In `make trim-run` (tt, N = 8, schematic with the extracted counter) the trim ran from 16 down to 12, back up to 15, then between 13 and 15, and froze at 14 on its fourth reversal, 97 cycles after lock. After each step the loop's phase keeps moving for more than the 8 compares of a step (0.5 to 1 ps a cycle), so a step's majority of early still reflects the codes before it and overshoots by about two codes. The frozen code is where the fourth reversal falls, which here is the right code (the loop bench's preset, and +2.87 ps at the mux), but it could be one code off elsewhere. A step that waits for the loop to settle before it counts would cure it, at about twice the trim's time.
