# Corner crossings

The sign-off pairs the slow process with the low supply and heat (ss, 1.71 V, 125 C) and the fast process with the high supply and cold (ff, 1.89 V, -40 C), with the kit's resistors and capacitors moving with the transistors. The specification allows 1.71 to 1.89 V and -40 to 125 C at any process, and the kit's passives can move against the transistors. We run the short bench of each block once at five other crossings, outside CI, to see which rows hold there.

## Runs

| Crossing | Corner name | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| A, slow process cold | cross_a | ss | 1.71 V | -40 C | high |
| B, fast process hot at the low supply | cross_b | ff | 1.71 V | 125 C | low |
| C, slow process at the high supply | cross_c | ss | 1.89 V | 125 C | high |
| D, slow process with low passives | cross_d | ss | 1.71 V | 125 C | low |
| E, fast process with high passives | cross_e | ff | 1.89 V | -40 C | high |

The crossings are corners of their own in `bench/crossings.toml`, which includes the project's configuration and adds five `[[corner]]` entries. It stays outside `signoff/`, because CI runs every configuration there. `make crossings` runs delay_line, offset, loopgain, inject, counter, pump and buffer at each crossing, three runs at a time, and prints a table of every row at every crossing with its worst, marking missed rows and runs that gave no figure. Each run is one command such as

```
signoff sim bench/crossings.toml offset --corner cross_a --at temp=-40 -j 1 --out build/crossings/cross_a/offset
```

and keeps its folder, its log and its GNU time file in `build/crossings/cross_a`. The `--at temp` setting replaces the two temperature ends of the delay-line and counter rows, so those benches run once, at the crossing's temperature. The lists can be given to make:

```
make crossings CROSSINGS="cross_a cross_e" CROSSINGS_BENCHES="offset buffer" CROSSINGS_JOBS=2
```

The exit status is 0 when every run gave its figures, whether or not a row missed. CROSSINGS_JOBS counts runs, and the delay-line and loop gain benches run several ngspice decks side by side, so three runs can hold more than three cores for a while.

Notes on the runs below:

- Every cell is simulated from its schematic netlist with estimated wire loads, except the E-TSPC counter, whose extracted layout is simulated in every bench that holds it (delay_line, loopgain, inject, counter).
- The delay_line runs are those of commit cfabb74, the buffer run at A that of commit e6ad525, and the other runs those of commit 40f0fc7. These differ only in the benches. The delay-line bench now drops four settling rises where it dropped two, and the buffer bench gives no nodeset to vpre and vref (see Runs without a figure). The cells are those of the CI run of commit 693dd12. Since these runs the clock buffer's front latch is cleared with its master and slave (two minimum devices gated by the clear alone), so the buffer's crossing figures predate that change; with it the buffer bench gave duty 0.45, 0.62 and 0.67% and duty_mismatch 3.42, 3.96 and 2.75% at tt, ss and ff (one-bench runs on commit 94d481a), and the crossings were not rerun.
- The counter rows are those of `make crossings CROSSINGS_BENCHES=counter` on the counter of this release, whose bench drives fb from the ring's own third stage (counter bench, extracted counter, 4.0 to 5.7 CPU-minutes a crossing). The injection rows at the crossings come from the earlier counter and were not rerun.
- The delay-line bench adds its own drift runs at the other three corners of the supply and temperature ranges, at the crossing's process and passives, and band_hold is taken from them.
- The buffer runs the crossing's nominal devices and then the 20 mismatch samples of the duty_mismatch row (fixed seeds).
- The loop, model, jitter and standby benches were not run at the crossings.

The sign-off column gives the worst figure of the CI run of commit 693dd12 over tt, ss and ff, with the corner where it fell, as recorded in PHEMUL, Results. The pump figures there are one-bench runs at tt, ss and ff on commit cfabb74, and the buffer's mismatch figures at ss and ff are one-bench runs on commit e6ad525.

A crossing takes 27 to 29 CPU-minutes, and E takes 39, since its offset and loop gain runs are the longest. The whole set took 150 CPU-minutes.

## Delay line

| Row | Limit | A | B | C | D | E | Sign-off corners |
|---|---|---|---|---|---|---|---|
| band_low (MHz) | at most 500 | 254.81 | 494.02 | 285.64 | 436.31 | 274.47 | 473.8 (ff, 125 C) |
| band_high (MHz) | at least 800 | 882.08 | 1096.88 | 866.76 | 955.50 | 1003.34 | 850.0 (ss, 125 C) |
| band_overlap (%) | at least 10 | 15.81 | 16.62 | 16.28 | 13.52 | 24.68 | 12.2 (ss, 125 C) |
| band_hold (%) | at least 0 | +1.56 | -15.36, **missed** | -0.48, **missed** | -2.26, **missed** | +6.56 | -8.0 (ff, 125 C), **missed** |
| drift D (%) | | 6.13 | 14.18 | 7.31 | 6.86 | 7.95 | |

band_hold is the overlap less 2D + D² and one count in 64, where D is the spread of the ring's frequency at a lock point's band and vctrl over the four corners of the supply and temperature ranges. At every crossing the worst lock point is N = 5. Its frequency at the other three corners, against the crossing's own, is:

| Crossing | N = 5 band, vlock | 1.71 V, -40 C | 1.71 V, 125 C | 1.89 V, -40 C | 1.89 V, 125 C |
|---|---|---|---|---|---|
| A | 3, 1.026 V | own | +6.13% | +0.48% | +5.36% |
| B | 7, 0.629 V | -9.25% | own | -14.18% | -3.83% |
| C | 3, 0.928 V | -5.83% | +1.45% | -5.86% | own |
| D | 7, 0.924 V | -6.61% | own | -6.14% | +0.25% |
| E | 4, 1.043 V | +3.55% | +7.95% | own | +4.56% |

## Phase detector, pump and trim

| Row | Limit | A | B | C | D | E | Sign-off corners |
|---|---|---|---|---|---|---|---|
| lock_window (x) | at least 2 | 1.43, **missed** | 1.69, **missed** | 7.29 | 3.68 | 2.28 | 2.46 (ff) |
| trim_reach (x) | at least 1.2 | 0.55, **missed** | 1.04, **missed** | 3.91 | 1.96 | 1.63 | 1.72 (ff) |
| pump_balance (%) | at most 10 | 0.33 | 4.27 | 0.98 | 3.20 | 1.43 | 2.06 (ss) |
| pump_off_charge (fC) | at most 1 | 0.0002 | 0.0002 | 0.0002 | 0.0004 | 0.0001 | 0.0002 (tt, ss, ff) |

| Offset bench figure | A | B | C | D | E |
|---|---|---|---|---|---|
| worst untrimmed offset (ps) | -122.1 | +79.3 | -22.0 | +45.6 | +48.2 |
| untrimmed offset at 0.6, 0.9, 1.2 V (ps) | -122.1, -105.5, -88.1 | +30.7, +57.2, +79.3 | -22.0, +3.0, +19.1 | -6.1, +18.6, +45.6 | +24.8, +36.5, +48.2 |
| window edges (ps) | -315.8, +174.2 | -226.1, +134.0 | -279.5, +160.5 | -322.0, +168.0 | -190.1, +109.9 |
| trim step (ps a code) | 6.15 | 4.99 | 6.82 | 6.99 | 4.45 |
| shortest PFD pulse (ps) | 510.8 | 298.6 | 398.2 | 460.7 | 267.7 |
| mux path skew (ps) | 76.7 | 53.6 | 58.4 | 63.2 | 31.3 |

The pump bench gives the pump's current and the charge of its pulse pairs (3 ns on one output with 0.4 ns on the other, at vctrl 0.6 V). The sum of the two pairs' charges is what UP gives beyond DN for the same pulses:

| Pump bench figure | A | B | C | D | E | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| UP at code 16, 0.6 V (uA) | 14.08 | 26.39 | 21.07 | 26.67 | 15.34 | 19.58 | 19.77 | 20.77 |
| UP beyond DN, pulse pairs at 0.6 V (fC) | +2.99 | -3.66 | +2.38 | -0.86 | +1.11 | +0.22 | -0.28 | +0.84 |
| the same at 1.2 V (fC) | +1.53 | -8.94 | -0.33 | -5.90 | +0.02 | -1.57 | -3.45 | -0.67 |

The bias current rises with temperature and falls as the resistors rise. The sign-off pairs the high resistors with heat and the low ones with cold, so the two cancel there, and the pump runs at 19.6 to 20.8 uA. At the crossings they add, and the pump runs at 14.1 uA at A and 26.7 uA at D.

## Loop bandwidth

| Figure | Limit | A | B | C | D | E | Sign-off corners |
|---|---|---|---|---|---|---|---|
| bandwidth (MHz) | at most 10 | 2.95 | 6.18 | 4.03 | 5.59 | 4.49 | 9.32 (ff) |
| largest G | | 0.169 | 0.319 | 0.223 | 0.294 | 0.244 | |
| least G | | 0.088 | 0.165 | 0.119 | 0.155 | 0.104 | |
| loop capacitance (pF) | | 0.693 | 0.513 | 0.693 | 0.514 | 0.692 | |

The largest G falls at N = 6 and 0.6 V at every crossing. The least G is 0.088 at A, 0.104 at E and 0.119 at C, under the 0.12 that the architecture asks over N, band, window and corner (PHEMUL architecture, Loop gain). No row of the specification holds G, so we record it here. At A and E the high resistors and the cold cut the pump current to 14 to 15 uA, and the high capacitors add to the loop capacitance.

## Injection, counter and buffer

| Row | Limit | A | B | C | D | E | Sign-off corners |
|---|---|---|---|---|---|---|---|
| injection_window (ps) | at least 20 | 51.4 | 58.9 | 65.2 | 54.7 | 39.5 | 39.6 (ff) |
| align_start (ps) | at least 20 | 741.7 | 780.6 | 719.5 | 798.4 | 702.8 | 724.4 (ff) |
| align_count | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| counter_1ghz (GHz) | at least 1.0 | 1.2 | 1.4 | 1.2 | 1.0 | 1.7 | 1.0 (ss, 125 C) |

At D N = 8 misses its first window at 1.1 GHz, as it does at the ss sign-off corner at 125 C, and counts at 1.0 GHz. The search steps by 0.1 GHz.

| Row | Limit | A | B | C | D | E | Sign-off corners |
|---|---|---|---|---|---|---|---|
| duty (%) | at most 5 | 1.41 | 0.93 | 0.49 | 0.59 | 0.60 | 0.74 (ff) |
| duty_mismatch (%) | at most 5 | 5.57, **missed** | 3.08 | 3.55 | 3.98 | 3.50 | 3.45 (tt, the only corner with samples) |
| worst sample | | 8 | 6 | 5 | 5 | 5 | 5 (tt) |
| gate_pulse (%) | at least 45 | 48.62 | 49.17 | 49.59 | 49.40 | 49.23 | 49.4 (ss) |

With the bandgap's nodesets changed (see Runs without a figure), the buffer at A gives the nominal figures of the earlier deck and the same samples within 0.07 points. B to E ran on the earlier deck. In CI the 20 samples run at tt alone; one-bench runs with the samples at ss and ff give 3.98% (sample 5) and 2.79% (sample 5).

## Misses

### band_hold at B, C and D

With overlap O, band_hold holds while 2D + D² stays under O less 1.6 points, so the largest drift allowed is 7.25% at B, 7.08% at C and 5.79% at D.

- At B the slowest band reaches only 494.0 MHz at 0.6 V, so N = 5 (500 MHz) locks in band 7 at 0.629 V, at the bottom of the window, and no slower band exists. There the ring runs 14.18% slower at 1.89 V and -40 C. The higher lock points drift far less (N = 6 at 1.03 V by 4.72%, N = 7 and 8 by at most 1.82%), so the miss comes from the window's bottom, where the bias current moves most with temperature (design failures, Ring temperature drift and tuning).
- At C, N = 5 locks in band 3 at 0.928 V and runs 5.86% slower at 1.89 V and -40 C and 1.45% faster at 1.71 V and 125 C. D is 7.31%, above the 7.08% that the overlap allows.
- At D the low capacitors leave the least overlap of the crossings (13.52%), and N = 5 locks in band 7 at 0.924 V, 6.61% slower at 1.71 V and -40 C.

No fix was tried, since band_hold belongs to the ring's redesign. At B a new search rule cannot help, because band 7 is the only band that holds 500 MHz there. Either the ring needs a slower band at ff hot, which costs a fourth band bit through the ring, the mux and the logic's search, or the drift at the window's bottom must come down to about 7%, which needs the stage whose edges are set by the starved device alone.

### lock_window and trim_reach at A and B

At A the pump runs at 14.08 uA, and UP gives 2.99 fC more than DN for the pump bench's pulse pairs at 0.6 V, against 0.22 fC at tt. In the offset bench the charge of a compare is zero with fb about 199 ps ahead of the reference at the PFD (code 16, 0.6 V), which at 14 uA is 2.8 fC. With the mux path skew of 76.7 ps, the untrimmed offset at the mux output is -122.1 ps, and the window's nearer edge (+174.2 ps) is 1.43 times that. The trim moves the offset by 6.15 ps a code, so code 31 reaches only 66.8 to 70.1 ps towards zero, 0.55 of the offset. We did not trace which of the pump's switches gives the difference. A DN cascode gate that settled too slowly at ss was found once before (design failures, Charge pump).

At B the offset grows with vctrl, from +30.7 ps at 0.6 V to +79.3 ps at 1.2 V. DN is 4.27% stronger than UP at the centre code (pump_balance), and the pulse pairs give DN 8.94 fC more than UP at 1.2 V, the top of the window at the low supply. The PFD's pulse is short hot on ff (298.6 ps), and the window's late edge lies at +134.0 ps, 1.69 times the offset. The trim reaches 82.5 ps towards zero at 4.99 ps a code, 1.04 times the offset.

No fix was tried. A cure would have to bring the UP and DN switching charges together at ss cold and ff hot, and a wider trim is already pending with model_cases. Either change needs the pump, offset, loop and model benches rerun at every corner.

### duty_mismatch at A

Two of the 20 samples exceed 5% at A, sample 8 with 5.57% and sample 5 with 5.13%, and the others lie between 0.81 and 4.46%. The error comes from the clock buffer in band 0. In sample 8 fb has a duty of 48.43% there and clk_out 44.43%, so the buffer takes 4.0 points where the nominal devices add 0.3. Over the 20 samples the buffer moves the duty by 0.16 to 4.0 points. fb's edges are the slowest of the crossings at A (ss, cold, high capacitors), so a given shift of the buffer's switching threshold costs the most time there. We did not trace which device of the buffer sets it. The first run of these crossings missed at A the same way (5.48%).

No fix was tried. A larger input inverter would cut the threshold mismatch with the square root of its gate area, but it loads fb, whose speed at ss and 125 C has 6% to spare (band_high 850.0 MHz).

## Runs without a figure

Four runs gave no figure at these crossings before the counter was drawn, and two more did in the first runs on the final design. Each now gives its figures.

- **delay_line at D.** ngspice reported a singular matrix in the drift runs at 1.89 V and -40 C, which the bench counts as fatal. The deck now starts every operating point with gmin stepping (`.options noopiter`, design failures, Singular matrices in the first Newton step), and the run at D completes without the warning. Run without that option, the same point (N = 5, band 7, vctrl 0.924 V, at 1.89 V and -40 C) reports a singular matrix at xbias.buffer_zero and xbias.tap_b in the first Newton step, and dynamic gmin stepping then converges. Both operating points and a power-up transient (supply ramped from 0 to 1.89 V in 200 ns, no initial solution, bias read over 600 to 800 ns) agree within 1 uV: vpre 1.1980 V, vbn 0.7403 V, vbp 0.9654 V and the bandgap's node_a 0.8566 V. So the gmin-stepped point is the one the circuit powers up into. These were scratch decks made from the bench's deck at D and are not kept.
- **offset at A.** The window sweep now goes on to -600 ps of programmed skew on the early side (design failures, Offset bench, Window beyond the sweep at ss), and at A it finds both edges of the window, at -315.8 and +174.2 ps. The figures miss (see Misses).
- **delay_line at E.** On the final design the drift runs at 1.71 V on ff with high passives moved 0.52% (N = 8, -40 C) and 0.54% (N = 8, 125 C) from the first half of the run to the second, over the bench's 0.5%. The ring had not settled. Its periods after the operating point at 1.71 V and -40 C were 1076.7, 1135.5, 1148.3, 1157.1, 1161.7 and 1164.0 ps, and then within 0.1% of 1166.5 ps. The bench dropped two rises. It now drops four, which leaves at most 0.22% in the first runs' 160 waveforms of the five crossings and lengthens every delay-line run from 12 to 14 ring periods. The delay-line CPU time at the crossings rose from 5.8 to 6.3 minutes a run to 6.6 to 7.0 (8.8 at E). The figures moved by at most 0.2 points (band_hold -15.55 to -15.36% at B, -0.58 to -0.48% at C, -2.18 to -2.26% at D, +1.52 to +1.56% at A). The sign-off figures in the tables come from the bench that dropped two rises. At tt the bench with four rises meets every row (band_hold +2.56% at 125 C and +10.68% at -40 C) in 14.2 CPU-minutes, against the 12.0 recorded in PHEMUL, CI time (delay_line, tt, one-bench run on commit cfabb74).
- **buffer, sample 15 at A and sample 7 at E.** Both give figures now. Sample 15's overflow in a bias resistor was cured by the bandgap's nodesets in the bench (design failures, Clock buffer, Operating point overflow at tt). A mismatch sample now runs bands 0 and 7 alone, band 7 with its step from an estimate of band 6, and every sample at every crossing has at least 26 fb rises in each run against the 24 the bench measures.
- **buffer, sample 5 at A.** On the final design this sample gave no figure. Its operating point put vpre at 1.682 V, buffer_out at -1.32 V and buffer_zero at 1.17e15 V, and the transient then stopped with a time step too small at 21 ps. The bench's nodesets had set vpre and vref to 1.2 V, their values at tt, but mismatch moves vpre from 1.08 to 1.56 V over the samples at A, and ngspice's direct Newton step failed from that guess. Dynamic gmin stepping then converged to the false point. Without the nodesets of vpre and vref the direct step converges to vpre 1.081 V and buffer_out 0.876 V, and a power-up transient of the same sample (supply ramped from 0 to 1.71 V in 200 ns, no initial solution, 1 us) settles to the same values. Source stepping finds a third solution (vpre 0.664 V, vref 0.666 V), which the power-up does not reach. The bench now gives no nodeset to vpre and vref, and every other sample at A keeps the operating point it had.

## Summary

Four rows miss at the crossings:

- band_hold at B (-15.36%), C (-0.48%) and D (-2.26%), where N = 5 drifts most.
- lock_window at A (1.43) and B (1.69), and trim_reach at A (0.55) and B (1.04), from the pump's UP and DN switching charges.
- duty_mismatch at A, 5.57% in sample 8 and 5.13% in sample 5.

Every run of `make crossings` gives its figures. Every other row is met at every crossing.
