`timescale 1ns / 1ps

module unit_test;

    // STATES
    localparam logic [2:0] BIAS    = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] ALIGN   = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRIM    = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;
    localparam logic [2:0] STANDBY = 3'd6;
    localparam logic [2:0] FAIL    = 3'd7;

    // DUT AND ENVIRONMENT
    logic       ref_clk = 1'b0;
    logic       enable  = 1'b0;
    logic       standby = 1'b0;
    logic       wr_en   = 1'b0;
    logic [2:0] wr_addr = 3'd0;
    logic [7:0] wr_data = 8'd0;
    logic [2:0] rd_addr = 3'd0;
    logic       tc, early, win;

    logic [1:0] nsel;
    logic [2:0] band;
    logic [4:0] trim;
    logic       bias_en, pump_en, start, preset, clk_en, ring_stop;
    logic       lock, lol, cal_fail;
    logic [2:0] state;
    logic [7:0] rd_data;

    phemul_ctrl dut (.*);

    mdll_env env (
        .ref_clk (ref_clk),
        .nsel    (nsel),
        .band    (band),
        .trim    (trim),
        .bias_en (bias_en),
        .pump_en (pump_en),
        .start   (start),
        .preset  (preset),
        .tc      (tc),
        .early   (early),
        .win     (win)
    );

    always #5 ref_clk = ~ref_clk;

    // BOOKKEEPING
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL  %s", what);
        end
    endtask

    // Cycle count, read 1 ns after each rising edge
    int cycle = 0;

    always @(posedge ref_clk) #1 cycle++;

    // MONITORS
    int         overlaps         = 0;
    int         sequence_errors  = 0;
    int         lock_errors      = 0;
    int         band_steps       = 0;
    int         clk_en_drops     = 0;
    int         clk_en_errors    = 0;
    int         trim_wraps       = 0;
    int         trim_steps       = 0;
    int         trim_jumps       = 0;
    int         trim_reversals   = 0;
    int         frozen_steps     = -1;
    int         frozen_reversals = -1;
    int         bias_cycles      = 0;
    int         search_cycles    = 0;
    int         align_cycles     = 0;
    int         stop_errors      = 0;

    int         start_age  = 0;
    int         win_streak = 0;
    int         run_cycles = 0;
    logic       trim_up    = 1'b0;
    logic       last_start_seen = 1'b0;
    logic       last_pump   = 1'b0;
    logic       last_preset = 1'b0;
    logic       last_lock   = 1'b0;
    logic       last_clk_en = 1'b0;
    logic [4:0] last_trim;
    logic [2:0] last_band;
    logic [1:0] last_nsel;
    logic [2:0] last_state;

    // pump_en moves on the falling edge, so it is read there. The pump runs
    // only with start and without preset, from the falling edge one cycle
    // after start.
    int pump_edges_high = 0;

    // the reset clears pump_en at any phase
    always @(pump_en)
        if (ref_clk === 1'b1 && dut.rst_n === 1'b1)
            pump_edges_high++;

    always @(negedge ref_clk) begin
        #1;
        if (preset && pump_en)
            overlaps++;
        if (pump_en && !start)
            sequence_errors++;
        if (pump_en && !last_pump && start_age != 1)
            sequence_errors++;
        last_pump = pump_en;
    end

    always @(posedge ref_clk) begin
        #1;
        // start rises only after a cycle with preset low
        // The ring is stopped while the bias is off and in standby, and never
        // while it is compared
        if (bias_en !== 1'b1 ? ring_stop !== 1'b1
                             : ring_stop && (state != STANDBY || start || pump_en))
            stop_errors++;

        if (start && !last_start_seen) begin
            start_age = 0;
            if (last_preset || preset)
                sequence_errors++;
        end else if (start)
            start_age++;
        last_start_seen = start;
        last_preset     = preset;

        // Length of the last bias, search and align steps; a new N restarts the bias
        if (state !== last_state) begin
            if (last_state == BIAS)   bias_cycles   = run_cycles;
            if (last_state == SEARCH) search_cycles = run_cycles;
            if (last_state == ALIGN)  align_cycles  = run_cycles;
            run_cycles = 0;
        end else if (nsel !== last_nsel)
            run_cycles = 0;
        if (bias_en)
            run_cycles++;

        // Lock follows exactly 8 win samples in a row
        if (last_state == ACQUIRE)
            win_streak = dut.win_sample ? win_streak + 1 : 0;
        else
            win_streak = 0;
        if (lock && !last_lock && win_streak != 8)
            lock_errors++;
        last_lock = lock;

        if (last_state == TRIM && trim !== last_trim) begin
            if (trim_steps > 0 && (trim > last_trim) != trim_up)
                trim_reversals++;
            trim_up = trim > last_trim;
            trim_steps++;
            if (trim !== last_trim + 5'd1 && trim !== last_trim - 5'd1)
                trim_jumps++;
        end
        if (last_state == TRIM && state == LOCKED) begin
            frozen_steps     = trim_steps;
            frozen_reversals = trim_reversals;
        end
        if (last_state == ACQUIRE && band !== last_band)
            band_steps++;
        if (last_clk_en && !clk_en)
            clk_en_drops++;
        if (clk_en !== lock)
            clk_en_errors++;
        if ((last_trim == 5'd31 && trim == 5'd0) || (last_trim == 5'd0 && trim == 5'd31))
            trim_wraps++;
        last_trim   = trim;
        last_band   = band;
        last_nsel   = nsel;
        last_state  = state;
        last_clk_en = clk_en;
    end

    // PORT TASKS
    task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        wr_en   = 1'b1;
        wr_addr = address;
        wr_data = data;
        @(negedge ref_clk);
        wr_en   = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        rd_addr = address;
        @(negedge ref_clk);
        data = rd_data;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #2;
    endtask

    // Waits for a state, returning the cycles waited or -1
    task automatic wait_state(input logic [2:0] wanted, input int limit, output int waited);
        waited = -1;
        for (int i = 0; i <= limit; i++) begin
            if (state === wanted) begin
                waited = i;
                break;
            end
            cycles(1);
        end
    endtask

    task automatic wait_lock(input int limit, output int waited);
        waited = -1;
        for (int i = 0; i <= limit; i++) begin
            if (lock === 1'b1) begin
                waited = i;
                break;
            end
            cycles(1);
        end
    endtask

    // Enable cycle, with N written when it is not the reset value of 8
    int enable_cycle;

    task automatic start_up(input int n);
        env.scale    = 1.0;
        env.mismatch = 0.0;
        env.noise    = 0.0;
        env.leak     = 0.0;
        standby      = 1'b0;
        enable       = 1'b0;
        cycles(4);
        @(negedge ref_clk);
        enable = 1'b1;
        enable_cycle = cycle;
        if (n != 8) begin
            cycles(2);
            write_reg(3'd0, 8'(n - 5));
        end
    endtask

    // EXPECTED SEARCH RESULT
    // The slowest band whose count reaches 68, band 0 from 64, else -1
    function automatic real expected_count(input int b, input int n);
        return 64.0 * env.top_frequency(b) / (n * 0.1);
    endfunction

    function automatic int expected_band(input int n);
        for (int b = 7; b >= 0; b--)
            if (expected_count(b, n) >= 68.0)
                return b;
        if (expected_count(0, n) >= 64.0)
            return 0;
        return -1;
    endfunction

    // Every code and every core control held for a number of cycles
    task automatic check_frozen(input int count, input string what);
        logic [1:0] held_nsel;
        logic [2:0] held_band;
        logic [4:0] held_trim;
        int         moved = 0;
        held_nsel = nsel;
        held_band = band;
        held_trim = trim;
        repeat (count) begin
            cycles(1);
            if (nsel !== held_nsel || band !== held_band || trim !== held_trim
                    || start !== 1'b0 || pump_en !== 1'b0 || preset !== 1'b0
                    || bias_en !== 1'b1 || lock !== 1'b0 || clk_en !== 1'b0
                    || cal_fail !== 1'b1 || state !== FAIL)
                moved++;
        end
        check(moved == 0, $sformatf("%s: codes and controls held for %0d cycles (%0d moved)",
                                    what, count, moved));
    endtask

    // CASES
    int         waited;
    int         lock_cycles [5:8];
    logic [7:0] data;

    task automatic cold_start(input int n);
        int expected;
        start_up(n);
        expected = expected_band(n);
        wait_lock(600, waited);
        lock_cycles[n] = waited < 0 ? -1 : cycle - enable_cycle;
        check(waited >= 0, $sformatf("cold start N = %0d: lock", n));
        check(band == expected, $sformatf("cold start N = %0d: band %0d, expected %0d", n, band, expected));
        check(lock_cycles[n] > 250 && lock_cycles[n] <= 334,
              $sformatf("cold start N = %0d: %0d cycles to lock", n, lock_cycles[n]));
        check(nsel == n - 5 && clk_en && !cal_fail, $sformatf("cold start N = %0d: nsel, clk_en, cal_fail", n));
        check(bias_cycles == 16 && search_cycles == 264 && align_cycles == 2,
              $sformatf("cold start N = %0d: bias %0d, search %0d, align %0d cycles (expected 16, 264, 2)",
                        n, bias_cycles, search_cycles, align_cycles));
        read_reg(3'd5, data);
        check(data >= $floor(expected_count(expected, n)) - 1 && data <= $ceil(expected_count(expected, n)),
              $sformatf("cold start N = %0d: COUNT %0d, expected %.1f", n, data, expected_count(expected, n)));
        $display("cold start  N = %0d  band %0d  COUNT %0d  lock after %0d cycles", n, band, data, lock_cycles[n]);
    endtask

    task automatic change_of_n;
        int saw_search;
        start_up(8);
        wait_lock(600, waited);
        wait_state(LOCKED, 300, waited);
        check(waited >= 0 && band == 3'd1, "N change: locked at N = 8 in band 1");
        write_reg(3'd0, 8'd0);
        wait_state(SEARCH, 30, saw_search);
        check(saw_search >= 0, "N change: search reruns");
        check(nsel == 2'd0 && !lock, "N change: nsel 0 and lock low during the search");
        wait_lock(400, waited);
        check(waited >= 0 && band == 3'(expected_band(5)),
              $sformatf("N change: relock at N = 5 in band %0d (expected %0d)", band, expected_band(5)));
    endtask

    task automatic band0_from_64;
        start_up(8);
        env.scale = 0.82;
        wait_lock(600, waited);
        read_reg(3'd5, data);
        check(waited >= 0 && band == 3'd0 && (data == 8'd65 || data == 8'd66),
              $sformatf("band 0 at %0d counts: accepted (lock %0b, band %0d)", data, lock, band));
    endtask

    task automatic no_band;
        start_up(8);
        env.scale = 0.68;
        wait_state(FAIL, 600, waited);
        check(waited >= 0 && cal_fail, "no band passes: cal_fail");
        read_reg(3'd5, data);
        check(data == 8'd54 || data == 8'd55, $sformatf("no band passes: COUNT %0d of band 0", data));
        check(band == 3'd0, "no band passes: band 0 counted last");
        check_frozen(500, "no band passes");
        write_reg(3'd0, 8'd0);
        wait_state(BIAS, 4, waited);
        check(waited >= 0, "no band passes: a change of N leaves the failure");
        wait_lock(400, waited);
        check(waited >= 0 && band == 3'd1, $sformatf("no band passes: lock at N = 5 in band %0d", band));
    endtask

    task automatic slow_ring;
        start_up(8);
        wait_state(ALIGN, 400, waited);
        env.scale = 0.9;
        band_steps = 0;
        wait_lock(200, waited);
        check(waited >= 0, "ring slow at vpre: lock");
        check(band == 3'd0 && band_steps == 1,
              $sformatf("ring slow at vpre: one step faster to band %0d (%0d steps)", band, band_steps));
        cycles(500);
        check(lock && band == 3'd0 && band_steps == 1 && !cal_fail, "ring slow at vpre: held for 500 cycles");
    endtask

    task automatic fast_ring;
        start_up(8);
        wait_state(ALIGN, 400, waited);
        env.scale = 1.4;
        band_steps = 0;
        wait_lock(200, waited);
        check(waited >= 0, "ring too fast: lock");
        check(band == 3'd2 && band_steps == 1,
              $sformatf("ring too fast: one step slower to band %0d (%0d steps)", band, band_steps));
        cycles(500);
        check(lock && band == 3'd2 && band_steps == 1 && !cal_fail, "ring too fast: no runaway in 500 cycles");
    endtask

    task automatic three_bands_slow;
        // N = 6 finds band 3; bands 3 to 1 then run slow, so a third step is needed
        start_up(6);
        wait_state(ALIGN, 400, waited);
        env.scale = 0.66;
        band_steps = 0;
        wait_state(FAIL, 300, waited);
        check(waited >= 0 && band == 3'd1 && band_steps == 2,
              $sformatf("ring slow by three bands: cal_fail after %0d steps in band %0d", band_steps, band));
        check_frozen(100, "ring slow by three bands");
    endtask

    task automatic no_lock_in_band;
        int acquire_cycles = 0;
        start_up(8);
        env.noise = 0.3;
        wait_state(ACQUIRE, 400, waited);
        while (state == ACQUIRE && acquire_cycles < 100) begin
            cycles(1);
            acquire_cycles++;
        end
        check(state == FAIL && acquire_cycles == 48,
              $sformatf("no lock in the band: cal_fail after %0d cycles of acquire (state %0d)", acquire_cycles, state));
    endtask

    task automatic random_early;
        int locked_at;
        start_up(8);
        env.noise = 0.03;
        wait_lock(600, waited);
        locked_at      = cycle;
        trim_steps     = 0;
        trim_jumps     = 0;
        trim_reversals = 0;
        wait_state(LOCKED, 200, waited);
        check(frozen_reversals == 4 || frozen_steps == 20,
              $sformatf("random early: frozen after %0d reversals and %0d steps", frozen_reversals, frozen_steps));
        check(waited >= 0 && cycle - locked_at <= 20 * 8 + 2,
              $sformatf("random early: trim frozen %0d cycles after lock", cycle - locked_at));
        check(trim_steps >= 1 && trim_steps <= 20 && trim_jumps == 0,
              $sformatf("random early: %0d steps of one code (%0d jumps)", trim_steps, trim_jumps));
        check(trim >= 5'd10 && trim <= 5'd22, $sformatf("random early: frozen at %0d near the centre", trim));
        trim_steps = 0;
        cycles(300);
        check(trim_steps == 0 && lock && state == LOCKED, "random early: trim held and lock kept");
        $display("random early  trim frozen at %0d", trim);
    endtask

    task automatic trim_converges;
        start_up(8);
        env.mismatch = 0.10;
        wait_lock(600, waited);
        trim_steps     = 0;
        trim_jumps     = 0;
        trim_reversals = 0;
        wait_state(LOCKED, 200, waited);
        check(frozen_reversals == 4 || frozen_steps == 20,
              $sformatf("trim with DN 10%% strong: frozen after %0d reversals and %0d steps",
                        frozen_reversals, frozen_steps));
        $display("trim with DN 10%% strong  frozen at %0d after %0d steps", trim, frozen_steps);
        // Code 9.86 balances a DN current 10% strong
        check(waited >= 0 && trim >= 5'd9 && trim <= 5'd11 && trim_jumps == 0,
              $sformatf("trim with DN 10%% strong: frozen at %0d, expected 9 to 11", trim));
    endtask

    task automatic trim_end;
        start_up(8);
        env.mismatch = 0.40;
        wait_lock(600, waited);
        check(waited >= 0, "trim beyond its range: lock before the trim");
        wait_state(FAIL, 300, waited);
        check(waited >= 0 && trim == 5'd0 && cal_fail,
              $sformatf("trim beyond its range: cal_fail at code %0d", trim));
        check_frozen(200, "trim beyond its range");
    endtask

    task automatic loss_of_lock;
        int drops;
        start_up(8);
        wait_state(LOCKED, 600, waited);
        drops = clk_en_drops;
        env.scale = 0.95;
        wait_state(ALIGN, 20, waited);
        check(waited >= 0 && lol && !lock, "loss of lock: lol set and lock dropped");
        check(!clk_en && clk_en_drops == drops + 1, "loss of lock: clk_en falls with lol");
        wait_lock(100, waited);
        check(waited >= 0 && band == 3'd1 && clk_en && clk_en_drops == drops + 1,
              $sformatf("loss of lock: relock in band %0d, clk_en back with lock", band));
        read_reg(3'd3, data);
        check(data[1:0] == 2'b11, $sformatf("loss of lock: STATUS %02h shows lock and lol", data));
        write_reg(3'd3, 8'd0);
        cycles(1);
        check(!lol && lock, "loss of lock: a write to STATUS clears lol");
    endtask

    task automatic standby_refresh;
        logic [2:0] held_band;
        logic [4:0] held_trim;
        int         refreshes = 0;
        int         pumped = 0;
        int         started = 0;
        int         awake = 0;
        int         exit_cycle = -1;
        int         stopped = 0;
        int         running = 0;
        int         short_leads = 0;
        logic       last_start = 1'b0;
        start_up(8);
        env.leak = 2e-5;
        wait_state(LOCKED, 600, waited);
        held_band = band;
        held_trim = trim;
        @(posedge ref_clk);
        #3 standby = 1'b1;
        for (int i = 0; i < 1064 && (i < 1024 || state == STANDBY || !lock); i++) begin
            if (i == 1024)
                standby = 1'b0;
            cycles(1);
            if (state == STANDBY) begin
                if (start && !last_start) begin
                    refreshes++;
                    if (running != 4) short_leads++;
                end
                running = ring_stop ? 0 : running + 1;
                if (ring_stop) stopped++;
                if (pump_en) pumped++;
                if (start) started++;
                if (lock || clk_en) awake++;
            end
            if (i >= 1024 && exit_cycle < 0 && !dut.standby_sync) exit_cycle = cycle;
            last_start = start;
        end
        check(refreshes == 4 && started == 20 && pumped == 16,
              $sformatf("standby: %0d refreshes, %0d start and %0d pump cycles (expected 4, 20, 16)",
                        refreshes, started, pumped));
        check(awake == 0, "standby: lock and clk_en low");
        check(stopped >= 4 * 246 && short_leads == 0,
              $sformatf("standby: ring stopped %0d cycles, %0d refreshes without 4 running cycles before start",
                        stopped, short_leads));
        check(lock && exit_cycle >= 0 && cycle - exit_cycle <= 12,
              $sformatf("standby: lock %0d cycles after the synchronised exit", cycle - exit_cycle));
        check(band == held_band && trim == held_trim, "standby: band and trim kept");
        $display("standby  lock %0d cycles after the synchronised exit", cycle - exit_cycle);
    endtask

    task automatic standby_drift;
        int exit_cycle = -1;
        int lol_cycle  = -1;
        int gated      = 0;
        start_up(8);
        wait_state(LOCKED, 600, waited);
        check(waited >= 0 && band == 3'd1, "standby drift: locked at N = 8 in band 1");
        @(posedge ref_clk);
        #3 standby = 1'b1;
        cycles(300);
        env.scale  = 0.9;
        band_steps = 0;
        cycles(300);
        standby = 1'b0;
        for (int i = 0; i < 200 && !lock; i++) begin
            cycles(1);
            if (exit_cycle < 0 && !dut.standby_sync) exit_cycle = cycle;
            if (lol_cycle < 0 && lol) lol_cycle = cycle;
            if (clk_en && !lock) gated++;
        end
        check(lock && band == 3'd0 && band_steps == 1 && !cal_fail,
              $sformatf("standby drift: relock one band faster in band %0d (%0d steps, cal_fail %0b)",
                        band, band_steps, cal_fail));
        check(lol_cycle > exit_cycle && lol_cycle - exit_cycle <= 8,
              $sformatf("standby drift: lol %0d cycles after the synchronised exit", lol_cycle - exit_cycle));
        check(gated == 0, "standby drift: clk_en low until lock");
        $display("standby drift  lol after %0d cycles, lock %0d cycles after the synchronised exit",
                 lol_cycle - exit_cycle, cycle - exit_cycle);
    endtask

    task automatic override_released;
        logic [4:0] calibrated;
        start_up(8);
        env.mismatch = 0.10;
        wait_state(LOCKED, 800, waited);
        calibrated = trim;
        check(waited >= 0 && calibrated != 5'd16, $sformatf("override released: calibrated to %0d", calibrated));
        write_reg(3'd2, 8'd31);
        write_reg(3'd0, 8'h0b);
        cycles(1);
        check(trim == 5'd31 && lock, $sformatf("override released: code %0d under override", trim));
        write_reg(3'd0, 8'h03);
        cycles(1);
        check(trim == calibrated && lock && state == LOCKED,
              $sformatf("override released: code %0d after release, calibrated %0d", trim, calibrated));
    endtask

    task automatic override_at_end;
        start_up(8);
        cycles(2);
        write_reg(3'd2, 8'd31);
        write_reg(3'd0, 8'h0b);
        wait_state(LOCKED, 600, waited);
        check(waited >= 0 && trim == 5'd31, $sformatf("override at 31: locked with code %0d", trim));
        write_reg(3'd0, 8'h03);
        cycles(1);
        check(trim == 5'd16, $sformatf("override at 31: code %0d after release", trim));
        env.scale  = 0.95;
        trim_steps = 0;
        trim_jumps = 0;
        wait_state(ALIGN, 20, waited);
        check(waited >= 0 && lol, "override at 31: loss of lock");
        wait_state(LOCKED, 400, waited);
        check(waited >= 0 && trim_steps > 0 && trim_jumps == 0 && trim >= 5'd10 && trim <= 5'd22 && !cal_fail,
              $sformatf("override at 31: relock and trim from 16 to %0d in %0d steps", trim, trim_steps));
    endtask

    task automatic overrides;
        int saw_search;
        start_up(8);
        cycles(2);
        write_reg(3'd1, 8'd2);
        write_reg(3'd2, 8'd20);
        write_reg(3'd0, 8'h0e);
        saw_search = 0;
        for (int i = 0; i < 400 && state != LOCKED; i++) begin
            cycles(1);
            if (state == SEARCH) saw_search++;
        end
        check(saw_search == 0 && state == LOCKED && lock,
              $sformatf("override: no search, locked without trim (state %0d)", state));
        check(band == 3'd2 && trim == 5'd20 && nsel == 2'd2, "override: band 2, trim 20, N = 7");
        read_reg(3'd0, data);
        check(data == 8'h0e, $sformatf("read CTRL %02h", data));
        read_reg(3'd1, data);
        check(data == 8'h02, $sformatf("read BAND %02h", data));
        read_reg(3'd2, data);
        check(data == 8'h14, $sformatf("read TRIM %02h", data));
        read_reg(3'd3, data);
        check(data == 8'h29, $sformatf("read STATUS %02h", data));
        read_reg(3'd4, data);
        check(data == 8'ha2, $sformatf("read CODES %02h", data));
        read_reg(3'd5, data);
        check(data == 8'h00, $sformatf("read COUNT %02h without a search", data));
        read_reg(3'd6, data);
        check(data == 8'h00, "read address 6");
        read_reg(3'd7, data);
        check(data == 8'h00, "read address 7");
        write_reg(3'd2, 8'd21);
        cycles(1);
        read_reg(3'd4, data);
        check(trim == 5'd21 && data == 8'haa, $sformatf("override: TRIM write used at once (CODES %02h)", data));
    endtask

    // RUN
    initial begin
        for (int n = 5; n <= 8; n++)
            cold_start(n);
        change_of_n;
        band0_from_64;
        no_band;
        slow_ring;
        fast_ring;
        three_bands_slow;
        no_lock_in_band;
        random_early;
        trim_converges;
        trim_end;
        loss_of_lock;
        standby_refresh;
        standby_drift;
        override_released;
        override_at_end;
        overrides;

        check(overlaps == 0, $sformatf("preset and pump_en never high together (%0d cycles)", overlaps));
        check(lock_errors == 0, $sformatf("lock after exactly 8 win samples (%0d errors)", lock_errors));
        check(sequence_errors == 0, $sformatf("preset, start and pump_en in order (%0d errors)", sequence_errors));
        check(clk_en_errors == 0, $sformatf("clk_en follows lock (%0d cycles apart)", clk_en_errors));
        check(trim_wraps == 0, $sformatf("trim never wraps between 0 and 31 (%0d wraps)", trim_wraps));
        check(stop_errors == 0, $sformatf("ring_stop with the bias off, and otherwise only in standby apart from start and pump_en (%0d errors)", stop_errors));
        check(pump_edges_high == 0, $sformatf("pump_en moves only on the falling reference edge (%0d edges)", pump_edges_high));
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        if (failures != 0)
            $fatal(1, "unit test failed");
        $finish;
    end

    initial begin
        #2ms;
        $fatal(1, "unit test timed out");
    end

endmodule
