Design review
=============

The plan was read before any design work by reviewers who had no part in it and who had only the requirements and the plan. Each worked concrete cases through it by hand: headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run. Every finding below came with a failing case, and the plan was changed before the first schematic. A second reading of the plan and the specification added the cases S1 and S2.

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
     - C is chosen from K_T measured by the ``delay_line`` bench at tt. The ``loopgain`` bench with its known-answer tests (G = 0.3 gives 5.74 MHz, G = 0.6 gives 15.73 MHz) and row bandwidth are not built yet.
   * - R3
     - A band search passing at 32 counts in 32 cycles accepts a ring 3.1% slow. The loop then starts slow, outside its one-sided capture. A band overlap of 10% of span is only 1.4 to 3.5% of frequency, below the count resolution.
     - high
     - 64-cycle count passing at 66 or more, so the ring starts fast (resolution 4.7%). Band overlap is taken as a share of frequency.
     - ``delay_line`` bench, row band_overlap as a share of frequency at -40 and 125 C. The logic bench case of a ring 1% slow and the model's worst-case lock time are not built yet.
   * - R4
     - In standby vctrl floats on 0.4 pF. At 125 C, 50 pA moves it 125 mV/ms, so after 0.2 to 0.5 ms the first error exceeds what 20 cycles can settle. The stopped E-TSPC counter also loses its state.
     - high
     - Standby refresh: the aligned loop runs 4 injected cycles every 256 reference cycles. The counter restarts aligned on exit.
     - Model relock after 1,024 standby cycles with the pump's measured leakage, row relock. Not built yet.
   * - R5
     - Lock is counted on ``win`` before the trim, but the untrimmed offset can exceed a 30 to 70 ps window, so lock never asserts and the trim never starts.
     - high
     - Lock window at least twice the worst untrimmed offset. Trim after lock. An acquire timeout sets ``cal_fail``.
     - ``offset`` bench, rows lock_window and trim_reach. The model case with 25% pump mismatch is not built yet.
   * - R6
     - Injection turned on at an arbitrary counter phase. ``sel`` can open while the reference is high, or hold the ring for 4.5 ns. A missing reference edge keeps DN on for 10 ns, and loss of lock has no action.
     - high
     - Align step, ``gate`` closing one ring period after its ``fb`` edge, and loss of lock presetting vctrl and acquiring again.
     - Model cases (injection at 8 reference phases, a missing and a 1 ns late reference edge) are not built yet. The start itself is covered on transistors by the ``inject`` bench's align case (see S2).
   * - R7
     - The NAND-NAND mux glitches low when ``sel`` falls while ref and fb are high and ``selb`` has not yet risen, stretching the injected cycle by 20 to 40 ps that the PFD cannot see.
     - medium
     - ``sel`` and ``selb`` make before break.
     - ``inject`` bench: the make-before-break margin inside sel_margin_ps and the period error after an injection. Loop row dj_injected.
   * - R8
     - ``early`` and ``win`` launched and captured by the same reference edge leave 50 to 100 ps to resolve. An unresolved ``early`` can move a 5-bit trim by 15 codes.
     - medium
     - ``early`` and ``win`` are held until the next gate and sampled on the falling reference edge. One code per trim step.
     - The PFD holds both until the next gate. The logic bench case with random ``early`` and the flow's constraints are not built yet.
   * - R9
     - The 40-cycle transistor run cannot converge the trim, and its start error is left to chance.
     - medium
     - Band and trim preset from that corner's own measurements, vctrl preset about 300 ps fast, runs at N = 8 and N = 5.
     - ``loop`` bench, rows lock_start, dj_injected and trim_reach.
   * - R10
     - The lock-time arithmetic of the first plan summed to 306 cycles, not 230, and the trim needs up to 20 steps.
     - low
     - Sequence recomputed: lock within 264 cycles (2.6 us), trim done by 424.
     - Model row lock_time. Not built yet.
   * - S1
     - Cold start at N = 8 and 1.71 V. The search passes at 66 counts in 64 cycles, so the ring may have only 1.6 to 3% of speed in hand. A starved stage's delay goes roughly as C VDD / I, so when the supply rises to 1.89 V the ring can slow by up to 10%, vctrl leaves the window and lock is lost in service. Towards a slower band the margin is about 5% and acquire has no step back, so it can end in ``cal_fail``. Every row passed because each run holds supply and temperature fixed.
     - high
     - The ring's drift at a fixed band is measured over the supply range at both temperature ends, and held small by the stage and bias design (headers set the edges; dlbias takes current from the header diode as the supply rises). The band overlap must exceed twice that drift plus one count of the search. The search threshold follows from the drift D: the logic passes a band at 64 (1 + D) counts or more in 64 cycles, rounded up, and acquire may step one band slower.
     - ``delay_line`` bench: drift_pct at its point nearest 800 MHz (1.71 V, the corner's supply, 1.89 V), and the project's row band_hold at -40 and 125 C, every corner. The search threshold is a rule for the logic, which is not built yet, and the run that locks at one end of the supply and temperature range and moves to the other needs it; both stand in the pending list.
   * - S2
     - Leaving standby at N = 8 (ring period 1.25 ns), a counter that starts on a ring edge 1.1 ns after a reference edge selects, N periods later, an edge 1.1 ns after the next reference edge. ``sel`` opens while ref is already high, the mux output rises at once leaving a runt low pulse, and d1 can clear ``sel`` while fb is still low, adding a false edge. Starting one count ahead is used up by the delay of ``start`` from the logic (about 1 ns at ss).
     - high
     - ``start`` is retimed to fb inside the counter, and the count it loads is chosen so that, with every start delay included, the first selected edge comes before its reference edge; the ring then waits at the mux.
     - ``inject`` bench, align case: start launched at eight phases 0.2 to 1.0 ns after a reference edge, ring 0 and 5% fast, N = 5 and 8, every corner. The project's rows align_start (lead of the first selected edge) and align_count (the next selected edge is N fb rises later).
