# PHEMUL

PHEMUL is a multiplying delay-locked loop (MDLL) clock IP on SKY130. It multiplies a 100 MHz reference by N = 5, 6, 7 or 8 and drives the 500 to 800 MHz clock pin of a serial-link transmitter, from a 1.71 to 1.89 V supply between -40 and 125 C. A ring of one NAND-NAND injection mux and three current-starved inverters runs at N times the reference. Once every reference cycle an E-TSPC counter selects the received reference edge in place of the ring's own edge, so the ring's phase error is cleared every N cycles. A PFD gated to that injected cycle compares the reference edge with the ring edge it replaced, and a 20 uA charge pump on one capacitor sets the stage delay so that N ring periods fill one reference period.

```
ref_in -- refrx --+--------------> injmux --> dstage --> dstage --> dstage --+--> clkbuf --> clk_out (100 fF)
                  |          sel,selb ^   |  d1                             |  fb
                  |                   +-- etspc_counter (fb, mux, d1) <------+
                  +----> pfd <-- gate ----+                                  |
                          | up/dn, early, win                                |
                          v                                                  |
           cpump (20 uA, trim[4:0]) --> lpf (0.50 pF, preset) --> vctrl --> dlbias --> vbn/vbp
           bias (beta multiplier) --> ipump, idl, vpre
```

## Results

Figures from the schematic netlists of the ten leaf cells (no layout is drawn yet), as printed by `signoff run signoff/phemul.toml` in a run of `.ci/run` on a fresh clone (21 minutes on 8 cores, verdict SIGNOFF OPEN: every row below met, the rest pending). Each row gives the worst corner; the bench named runs at tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C), and the delay_line and counter benches at -40 and 125 C at each of them.

| Row | Limit | Worst figure | Bench, corner |
|---|---|---|---|
| band_low: lowest frequency of all bands in the window | at most 500 MHz | 455.8 MHz | delay_line, ff 125 C |
| band_high: highest frequency of all bands in the window | at least 800 MHz | 897.5 MHz | delay_line, ss 125 C |
| band_overlap: least overlap of adjacent bands | at least 10% | 22.9% | delay_line, ss 125 C |
| band_hold (own): overlap left after supply drift | at least 0% | 18.0% (drift 1.6%); largest drift 4.6% at ff -40 C | delay_line, ss 125 C |
| duty: output duty error | at most 5% | 2.3% | buffer, ff |
| duty_mismatch: 20 mismatch samples | at most 5% | 2.5% | buffer, tt |
| counter_1ghz: counter fmax | at least 1.0 GHz | 1.2 GHz | counter, ss -40 C |
| injection_window: least sel window margin | at least 20 ps | 35.7 ps | inject, ff |
| align_start (own): lead of the first selected edge after start | at least 20 ps | 537.5 ps | inject, ff |
| align_count (own): starts followed by a wrong count | 0 | 0 | inject, every corner |
| lock_window: lock window over worst untrimmed offset | at least 2 | 3.17 | offset, tt |
| trim_reach: trim reach over worst untrimmed offset | at least 1.2 | 2.20 | offset, tt |
| lock_tt: phase error, last ten cycles, whole transistor loop | at most 20 ps | 4.96 ps (N = 8) | loop, tt |
| lock_corners: the same at every corner | at most 20 ps | 14.9 ps (N = 5) | loop, ss |
| lock_start: phase error of the first compare | at least 100 ps | 389 ps | loop, ff |
| dj_injected: output period spread, last ten cycles | at most 30 ps | 23.5 ps | loop, ss |
| power: analog IP locked at 800 MHz | at most 8 mW | 3.67 mW | loop, tt |

The loop runs 40 reference cycles at N = 8 and N = 5 with every analog block as transistors; band, trim and vctrl are preset from that corner's own measurements, as the logic would leave them (the logic itself is not built yet). The rows bandwidth, lock_time, relock, random_jitter, model_agreement and the logic and flow rows have no bench yet; they stand in `signoff/pending`.

Rows not met, and parts of the specification not built yet, are listed in `signoff/pending` with their best figure and reason. CI prints that list after every run.

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Tcl 8.6 and `signoff`, the project's sign-off tool. `.ci/run` installs the Debian packages it uses and checks for the others.

```
make            # schematic netlists, then the transistor loop at the typical corner
make test       # unit tests of the measurements, then signoff run on every configuration
```

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the ten leaf cells, one xschem schematic each |
| `spice/` | the levels above the leaf cells: `delay_line.spice` and `mdll_core.spice` |
| `bench/` | the benches: ngspice decks with their Tcl post scripts, and the command benches `offset.tcl` and `mdll.tcl` |
| `model/` | the behavioural loop: one behavioural subcircuit per leaf cell, the loop deck and the swap flow |
| `tcl/` | measurement procedures shared by the benches |
| `tests/` | unit tests of every measurement the project writes, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design failures and notes |
