# Corner crossings

The sign-off pairs the slow process with the low supply and heat (ss, 1.71 V, 125 C) and the fast process with the high supply and cold (ff, 1.89 V, -40 C), with the kit's resistors and capacitors moving with the transistors. The specification allows 1.71 to 1.89 V and -40 to 125 C at any process, and the kit's passives can move against the transistors. We ran the short bench of each block once at five such crossings, outside CI, to see which rows hold there.

The crossing runs below were made on the schematic before the injection mux went to five fingers, the PFD's input copies were matched to it and the window inverters lengthened (see the design failures, Phase detector). They have not been rerun since, nor after the counter was drawn and the ring's header, footer and control share were stepped for its extracted load, so the figures of the offset, inject and delay line benches at the crossings belong to the earlier mux, PFD, ring and schematic counter.

## Runs

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| A, slow process cold | ss | 1.71 V | -40 C | high |
| B, fast process hot at the low supply | ff | 1.71 V | 125 C | low |
| C, slow process at the high supply | ss | 1.89 V | 125 C | high |
| D, slow process with low passives | ss | 1.71 V | 125 C | low |
| E, fast process with high passives | ff | 1.89 V | -40 C | high |

Each bench was run with `signoff sim`, one corner, one supply and one temperature a run, for example:

```
signoff sim signoff/phemul.toml offset --corner ss --at vdd=1.71 --at temp=-40 -j 1
```

The `--at temp` setting replaces the temperature ends of the delay-line and counter rows, so each bench ran once at its crossing. For D and E we used a scratch copy of the project's configuration, kept outside `signoff/`, with two corners added:

```
[[corner]]
name = "ss_rclow"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_rchigh"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
```

Notes on the runs:

- Every block was simulated from its schematic netlist (build/xschem), since no block is drawn yet.
- The benches were delay_line, offset, loopgain, inject, counter and buffer. The loop, model and logic benches were not run.
- The delay-line bench adds its own drift runs at the other ends of the supply and temperature ranges, at the crossing's process and passives, and band_hold is taken from them.
- For the delay-line and counter rows, A is also one of the sign-off points, since those rows run both temperature ends at every corner.
- The loop filter grew from eleven to thirteen capacitor units while these runs were going on. Of these benches only loopgain and buffer include it, so we ran those two again with thirteen units. The tables give the thirteen-unit figures, and for the loop bandwidth the eleven-unit figures as well.
- The buffer ran at each crossing's nominal devices and then with the 20 mismatch samples of the duty_mismatch row (fixed seeds).

The nominal figures in the tables are those of the sign-off corners on the same schematic netlists, where we have them.

## Delay line

| Row | Limit | A | B | C | D | E | Sign-off corners |
|---|---|---|---|---|---|---|---|
| band_low (MHz) | at most 500 | 244.21, met | 473.13, met | 272.54, met | no figure | 263.20, met | 358.6 (tt, 125 C) |
| band_high (MHz) | at least 800 | 863.26, met | 1064.03, met | 845.39, met | no figure | 987.91, met | 947.6 (tt, 125 C) |
| band_overlap (%) | at least 10 | 14.34, met | 16.30, met | 15.67, met | no figure | 22.93, met | 16.64 (tt, 125 C), 11.73 (ss, 125 C) |
| band_hold (%) | at least 0 | +1.11, met | -8.98, **missed** | +0.71, met | no figure | +3.94, met | +4.16 (tt, 125 C), +7.94 (tt, -40 C), -4.48 (ss, 125 C) |

band_hold misses at B by 9 points. At ff, 1.71 V and 125 C the search puts N = 5 (500 MHz) in band 7, the slowest band, at 0.73 V, near the bottom of the control window. At the same band and control voltage the ring runs 6.3% slower at 1.71 V and -40 C and 11.2% slower at 1.89 V and -40 C, which is the worst drift of all the crossings. The other ratios drift 3.0 to 5.1% there. At A, C and E the worst drift is 5.7%, 6.5% and 8.4%, and band_hold is met with 0.7 to 3.9 points to spare.

The run at D did not complete. Its band grid at 1.71 V and 125 C ran, but in the drift runs at 1.89 V and -40 C ngspice reported a singular matrix at the operating point, at an emitter of the bias cell's bandgap transistors (sky130_fd_pr__pnp_05v5), in the decks of N = 5, 7 and 8. ngspice went on through gmin stepping, but the bench counts this warning as fatal and gave no figure. The grid printed these band ends, which no row judged:

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 0.6 V (MHz) | 757.9 | 682.4 | 616.9 | 565.5 | 519.0 | 482.2 | 448.5 | 420.5 |
| 1.2 V (MHz) | 941.6 | 859.2 | 784.7 | 725.6 | 670.4 | 626.3 | 585.8 | 551.8 |

From these ends the bench's own overlap procedure gives 13.4%. The lowest frequency (420.5 MHz) and the highest (941.6 MHz) are within band_low and band_high.

## Phase detector, pump and trim

| Row | Limit | A | B | C | D | E | tt |
|---|---|---|---|---|---|---|---|
| lock_window (x) | at least 2 | no figure | 1.41, **missed** | 3.03, met | 3.88, met | 3.05, met | 3.86 |
| trim_reach (x) | at least 1.2 | no figure | 1.40, met | 1.96, met | 2.70, met | 2.34, met | 2.85 |
| worst untrimmed offset (ps) | | | +58.2 | -42.8 | +34.9 | +24.9 | |
| window half-width (ps) | | | 82.0 | 129.6 | 135.4 | 75.9 | |

lock_window misses at B. The untrimmed offset there is +58.2 ps (code 16, vctrl at 1.2 V), while the lock window spans -198 to +82 ps, so its nearer edge is only 1.41 times the offset.

The offset bench at A stopped without a figure. The PFD's win flag stayed set from the earliest skew of the window sweep (fb 278 ps before the reference at the PFD) up to +115 ps, and cleared from +134 ps on. With no clear compare on the early side the bench found only one edge of the window, so neither lock_window nor trim_reach was measured.

## Loop bandwidth

| Loop filter | Limit | A | B | C | D | E | Sign-off corners |
|---|---|---|---|---|---|---|---|
| 13 units (MHz) | at most 10 | 3.01, met | 5.89, met | 4.07, met | 5.75, met | 4.40, met | |
| 11 units (MHz) | at most 10 | 3.62, met | 7.24, met | 4.93, met | 7.06, met | 5.34, met | 6.10 (tt), 11.02 (ff) |

With thirteen units the largest G is 0.17, 0.31, 0.22, 0.30 and 0.24 at A to E, always at the bottom of the window (0.6 V). The measured loop capacitance is 0.69 pF with high capacitors and 0.51 pF with low ones. At D the low capacitors bring the slow process to 5.75 MHz, close to the 5.89 MHz of B.

## Injection, counter and buffer

| Row | Limit | A | B | C | D | E |
|---|---|---|---|---|---|---|
| injection_window (ps) | at least 20 | 49.2, met | 48.8, met | 50.0, met | 57.4, met | 34.5, met |
| align_start (ps) | at least 20 | 782.2, met | 776.6, met | 743.6, met | 786.8, met | 670.4, met |
| align_count | at most 0 | 0, met | 0, met | 0, met | 0, met | 0, met |
| counter_1ghz (GHz) | at least 1.0 | 1.0, met | 1.5, met | 1.4, met | 1.2, met | 1.4, met |
| duty (%) | at most 5 | 3.82, met | 0.45, met | 1.24, met | 1.41, met | 2.75, met |
| duty_mismatch (%) | at most 5 | 5.48 in 19 samples, **missed** | 1.15, met | 2.27, met | 2.62, met | 3.78 in 19 samples, no figure |

The counter holds at A only at its limit. N = 5 counts at 1.0 GHz and fails at 1.1 GHz, and the search steps by 0.1 GHz.

The duty_mismatch row misses at A. Of the 19 samples that ran, two exceed 5% (5.48% in samples 7 and 10), and the spread is 2.24 to 5.48%. Sample 15 was voided by an ngspice error at its operating points, an overflow in the body expression of one of the bias cell's resistors (xr3d, "out of range for ^"), so signoff measured no figure for the row. With the eleven-unit filter the row at A missed as well (5.94% at worst, two of 20 samples over 5%).

At E sample 7 gave no figure either. Its ring ran about 9% slower than at the nominal devices (a band 1 period of 1.59 ns against 1.45 ns), so the 24th fb rise fell beyond the bench's run in bands 1 to 7 and the measures failed. The other 19 samples lie between 1.36 and 3.78%.

## Summary

Three rows miss at the crossings:

- band_hold at B (ff, 1.71 V, 125 C), -8.98%.
- lock_window at B, 1.41x against 2x.
- duty_mismatch at A, where two of the 19 samples that ran give 5.48%.

Four runs did not complete:

- delay_line at D, stopped by the singular-matrix warning in the bandgap at 1.89 V and -40 C.
- offset at A, whose win flag stayed set to the early end of the sweep.
- buffer mismatch sample 15 at A, stopped by the overflow in a bias resistor at its operating point.
- buffer mismatch sample 7 at E, whose slow ring did not fit the bench's run.

Every other row that got a figure is met.
