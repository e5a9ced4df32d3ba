// Start-up sequence, band search, acquisition, lock and standby of the MDLL.
module phemul_sequencer #(
    parameter int PASS_COUNT  = 68,
    parameter int BAND0_COUNT = 64
) (
    input  logic       clk,
    input  logic       rst_n,

    // SAMPLED INPUTS
    input  logic       early,          // compare of the previous cycle
    input  logic       win,
    input  logic       standby,        // synchronised
    input  logic [8:0] tc_count,

    // REGISTERS
    input  logic [1:0] ctrl_nsel,
    input  logic       band_override,
    input  logic       trim_override,
    input  logic [2:0] band_code,
    input  logic       status_write,

    // TRIM
    input  logic       trim_done,
    input  logic       trim_end,
    output logic       trim_restart,
    output logic       trim_active,
    output logic       trim_hold,

    // CORE
    output logic [1:0] nsel,
    output logic [2:0] band,
    output logic       bias_en,
    output logic       pump_en,
    output logic       start,
    output logic       preset,
    output logic       clk_en,
    output logic       ring_stop,

    // STATUS
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic [2:0] state,
    output logic [7:0] count
);

    // STATES
    typedef enum logic [2:0] {
        BIAS    = 3'd0,
        SEARCH  = 3'd1,
        ALIGN   = 3'd2,
        ACQUIRE = 3'd3,
        TRIM    = 3'd4,
        LOCKED  = 3'd5,
        STANDBY = 3'd6,
        FAIL    = 3'd7
    } state_t;

    // CYCLE COUNTS
    localparam logic [7:0] BIAS_LAST     = 8'd15;    // 16 cycles
    localparam logic [7:0] COUNT_FIRST   = 8'd1;     // two settle cycles, then 64 counted
    localparam logic [7:0] WINDOW_LAST   = 8'd65;
    localparam logic [7:0] ALIGN_LOW     = 8'd4;     // after 4 cycles of preset
    localparam logic [7:0] ALIGN_START   = 8'd5;
    localparam logic [7:0] REFRESH_START = 8'd251;   // start 5 cycles, pump the last 4
    localparam logic [7:0] REFRESH_PUMP  = 8'd252;
    localparam logic [7:0] RING_WAKE     = 8'd247;   // bias and ring settle 4 cycles before start
    localparam logic [3:0] LOCK_COMPARES = 4'd8;
    localparam logic [2:0] LOL_COMPARES  = 3'd4;
    localparam logic [5:0] FASTER_AFTER  = 6'd3;   // before the loop has moved vctrl far from vpre
    localparam logic [5:0] TC_AFTER      = 6'd8;
    localparam logic [5:0] SLOWER_AFTER  = 6'd30;
    localparam logic [5:0] BAND_CYCLES   = 6'd48;
    localparam logic [1:0] MAX_STEPS     = 2'd2;
    localparam logic [8:0] PASS          = 9'(PASS_COUNT);
    localparam logic [8:0] BAND0_PASS    = 9'(BAND0_COUNT);
    localparam logic [8:0] CONFIRM_PASS  = 9'(PASS_COUNT - 1);  // one count of window phase
    localparam logic [8:0] TC_LEAST      = 9'(LOCK_COMPARES - 2);  // a half-rate ring advances 4

    // REGISTERS
    state_t     state_q, state_n;
    logic [7:0] timer_q, timer_n;
    logic [1:0] window_q, window_n;
    logic [2:0] found_q, found_n;
    logic [2:0] band_n;
    logic [1:0] nsel_n;
    logic [8:0] window_start_q, window_start_n;
    logic [7:0] count_n;
    logic [1:0] steps_q, steps_n;          // band steps in this acquire
    logic [5:0] since_preset_q, since_preset_n;
    logic       all_late_q, all_late_n;    // no compare since the preset early
    logic       all_early_q, all_early_n;  // every compare since the preset early, no win
    logic [3:0] win_run_q, win_run_n;
    logic [2:0] miss_run_q, miss_run_n;
    logic       resumed_q, resumed_n;      // acquire after a standby exit, before any preset
    logic [5:0] band_cycles_q, band_cycles_n;
    logic [8:0] tc_mark_q, tc_mark_n;      // tc count before the current run of wins
    logic [8:0] tc_entry_q, tc_entry_n;    // tc count when acquire began
    logic       lol_set;
    logic       lol_n;
    logic       pump_q;

    // WINDOW COUNT
    logic [8:0] window_count;
    logic       window_pass;
    logic [2:0] trial_next;
    logic [7:0] window_saturated;

    assign window_count     = tc_count - window_start_q;
    assign window_saturated = window_count[8] ? 8'd255 : window_count[7:0];
    // The fourth window confirms a band that passed its own trial window, so
    // it allows the one count that the window's phase can take away. Band 0
    // is accepted from BAND0_COUNT.
    assign window_pass      = window_q != 2'd3 ? window_count >= PASS
                            : band == 3'd0 ? window_count >= BAND0_PASS
                            : window_count >= CONFIRM_PASS;

    // NEXT STATE
    logic late;
    logic early_no_win;
    logic to_faster;
    logic to_slower;
    logic tc_slow;
    logic lock_slow;

    // A ring slow at vctrl = vpre gives no early compare, whether or not its
    // compares fall inside the window. The first compare after a preset is
    // the one on which the pump turns on, so it is not counted. A ring so slow that its last count
    // comes after the reference edge can give early compares and lock at a
    // fraction of the reference rate, so the terminal count must advance
    // once a reference cycle as well.
    assign late         = !early;
    assign early_no_win = early && !win;

    always_comb begin
        state_n        = state_q;
        timer_n        = timer_q + 8'd1;
        window_n       = window_q;
        found_n        = found_q;
        band_n         = band;
        nsel_n         = nsel;
        window_start_n = window_start_q;
        count_n        = count;
        steps_n        = steps_q;
        since_preset_n = since_preset_q;
        all_late_n     = all_late_q;
        all_early_n    = all_early_q;
        win_run_n      = win_run_q;
        miss_run_n     = miss_run_q;
        resumed_n      = resumed_q;
        band_cycles_n  = band_cycles_q;
        tc_mark_n      = tc_mark_q;
        tc_entry_n     = tc_entry_q;
        tc_slow        = 1'b0;
        lock_slow      = 1'b0;
        lol_set        = 1'b0;
        trim_restart   = 1'b0;
        trial_next     = 3'd0;
        to_faster      = 1'b0;
        to_slower      = 1'b0;

        case (state_q)
            BIAS:
                // The first cycle out of reset only turns the bias on.
                if (!bias_en)
                    timer_n = '0;
                else if (timer_q == BIAS_LAST) begin
                    timer_n = '0;
                    if (band_override) begin
                        state_n = ALIGN;
                        timer_n = ALIGN_LOW;
                        band_n  = band_code;
                    end else begin
                        state_n  = SEARCH;
                        window_n = 2'd0;
                        found_n  = 3'd0;
                        band_n   = 3'b100;
                    end
                end

            // tc_count lags two cycles behind the counter, so the interval
            // counted from the second cycle starts at the band change.
            SEARCH: begin
                if (timer_q == COUNT_FIRST)
                    window_start_n = tc_count;
                if (timer_q == WINDOW_LAST) begin
                    timer_n = '0;
                    if (window_q != 2'd3) begin
                        if (window_pass)
                            found_n = band;
                        window_n   = window_q + 2'd1;
                        trial_next = found_n | (3'b100 >> window_n);
                        band_n     = window_n == 2'd3 ? found_n : trial_next;
                    end else begin
                        count_n = window_saturated;
                        if (window_pass) begin
                            state_n = ALIGN;
                            timer_n = ALIGN_LOW;
                        end else
                            state_n = FAIL;
                    end
                end
            end

            ALIGN:
                if (timer_q == ALIGN_START) begin
                    state_n       = ACQUIRE;
                    win_run_n     = '0;
                    band_cycles_n = '0;
                    tc_mark_n     = tc_count;
                    tc_entry_n    = tc_count;
                end

            ACQUIRE: begin
                since_preset_n = since_preset_q == 6'd63 ? since_preset_q : since_preset_q + 6'd1;
                all_late_n     = all_late_q && (late || since_preset_n == 6'd1);
                all_early_n    = all_early_q && early_no_win;
                win_run_n      = win ? win_run_q + 4'd1 : 4'd0;
                miss_run_n     = win ? 3'd0 : miss_run_q + 3'd1;
                band_cycles_n  = band_cycles_q + 6'd1;
                tc_slow        = tc_count - tc_entry_q < TC_LEAST;
                lock_slow      = win_run_n == LOCK_COMPARES && tc_count - tc_mark_q < TC_LEAST;
                to_faster      = (since_preset_n == FASTER_AFTER && all_late_n)
                                 || (since_preset_n == TC_AFTER && tc_slow) || lock_slow;
                to_slower      = since_preset_n == SLOWER_AFTER && all_early_n;
                if (win_run_n == 4'd0)
                    tc_mark_n = tc_count;

                // A band step goes before lock. Standby pending at lock goes
                // straight back to standby, so that lock and clk_en do not
                // pulse for a cycle. A standby exit has no preset, so the
                // band-step rules can't act on a ring that drifted in
                // standby; misses after the exit count as a loss of lock,
                // which presets.
                if (to_faster || to_slower) begin
                    if (band_override || steps_q == MAX_STEPS
                            || (to_faster && band == 3'd0) || (to_slower && band == 3'd7))
                        state_n = FAIL;
                    else begin
                        state_n = ALIGN;
                        timer_n = '0;
                        steps_n = steps_q + 2'd1;
                        band_n  = to_faster ? band - 3'd1 : band + 3'd1;
                    end
                end else if (resumed_q && miss_run_n == LOL_COMPARES) begin
                    lol_set = 1'b1;
                    state_n = ALIGN;
                    timer_n = '0;
                    steps_n = '0;
                end else if (win_run_n == LOCK_COMPARES) begin
                    miss_run_n = '0;
                    if (standby) begin
                        state_n = STANDBY;
                        timer_n = '0;
                    end else if (trim_override || trim_done)
                        state_n = LOCKED;
                    else
                        state_n = TRIM;
                end else if (band_cycles_n == BAND_CYCLES)
                    state_n = FAIL;
            end

            TRIM, LOCKED: begin
                miss_run_n = win ? 3'd0 : miss_run_q + 3'd1;
                if (miss_run_n == LOL_COMPARES) begin
                    lol_set = 1'b1;
                    state_n = ALIGN;
                    timer_n = '0;
                    steps_n = '0;
                end else if (state_q == TRIM && trim_end)
                    state_n = FAIL;
                else if (standby) begin
                    state_n = STANDBY;
                    timer_n = '0;
                end else if (state_q == TRIM && (trim_done || trim_override))
                    state_n = LOCKED;
            end

            STANDBY:
                if (!standby) begin
                    state_n    = ALIGN;
                    timer_n    = ALIGN_LOW;
                    steps_n    = '0;
                    miss_run_n = '0;
                    resumed_n  = 1'b1;
                end

            default:
                timer_n = timer_q;
        endcase

        // A new N restarts from the bias step, even from a failure.
        if (ctrl_nsel != nsel) begin
            state_n      = BIAS;
            timer_n      = '0;
            nsel_n       = ctrl_nsel;
            steps_n      = '0;
            trim_restart = 1'b1;
        end

        lol_n = lol_set || (lol && !status_write);
    end

    // OUTPUTS OF THE NEXT STATE
    logic preset_n;
    logic start_n;
    logic pump_n;
    logic lock_n;
    logic loop_n;
    logic stop_n;

    assign loop_n   = state_n == ACQUIRE || state_n == TRIM || state_n == LOCKED;
    assign preset_n = state_n == BIAS || state_n == SEARCH || (state_n == ALIGN && timer_n < ALIGN_LOW);
    assign start_n  = loop_n || (state_n == ALIGN && timer_n == ALIGN_START)
                      || (state_n == STANDBY && timer_n >= REFRESH_START);
    assign pump_n   = loop_n || (state_n == STANDBY && timer_n >= REFRESH_PUMP);
    assign lock_n   = state_n == TRIM || state_n == LOCKED;

    // The ring stops one cycle after a refresh, so that the last pumped
    // compare ends on a running ring.
    assign stop_n   = state_n == STANDBY && timer_n != 8'd0 && timer_n < RING_WAKE;

    assign trim_active = state_q == TRIM && state_n == TRIM;
    assign trim_hold   = state_n == FAIL;

    // STATE REGISTERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state_q        <= BIAS;
            timer_q        <= '0;
            window_q       <= '0;
            found_q        <= '0;
            band           <= '0;
            nsel           <= 2'd3;
            window_start_q <= '0;
            count          <= '0;
            steps_q        <= '0;
            since_preset_q <= '0;
            all_late_q     <= 1'b1;
            all_early_q    <= 1'b1;
            win_run_q      <= '0;
            miss_run_q     <= '0;
            resumed_q      <= 1'b0;
            band_cycles_q  <= '0;
            tc_mark_q      <= '0;
            tc_entry_q     <= '0;
            lol            <= 1'b0;
            bias_en        <= 1'b0;
            preset         <= 1'b0;
            start          <= 1'b0;
            pump_q         <= 1'b0;
            lock           <= 1'b0;
            cal_fail       <= 1'b0;
            clk_en         <= 1'b0;
            ring_stop      <= 1'b0;
        end else begin
            state_q        <= state_n;
            timer_q        <= timer_n;
            window_q       <= window_n;
            found_q        <= found_n;
            band           <= band_n;
            nsel           <= nsel_n;
            window_start_q <= window_start_n;
            count          <= count_n;
            steps_q        <= steps_n;
            win_run_q      <= win_run_n;
            miss_run_q     <= miss_run_n;
            resumed_q      <= resumed_n && !preset_n && (state_n == ALIGN || state_n == ACQUIRE);
            band_cycles_q  <= band_cycles_n;
            tc_mark_q      <= tc_mark_n;
            tc_entry_q     <= tc_entry_n;
            lol            <= lol_n;

            // Compares are counted from the last preset.
            if (preset_n) begin
                since_preset_q <= '0;
                all_late_q     <= 1'b1;
                all_early_q    <= 1'b1;
            end else begin
                since_preset_q <= since_preset_n;
                all_late_q     <= all_late_n;
                all_early_q    <= all_early_n;
            end

            bias_en  <= 1'b1;
            preset   <= preset_n;
            start    <= start_n;
            pump_q   <= pump_n;
            lock     <= lock_n;
            cal_fail <= state_n == FAIL;
            // clk_en falls with a loss of lock, because acquire restarts
            // at the window's top where the ring can run 12% fast.
            clk_en   <= lock_n;
            ring_stop <= stop_n;
        end

    // PUMP ENABLE
    // The pump follows the state half a cycle late, so it turns on at the
    // falling edge after the align compare and neither of its edges meets a
    // compare.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            pump_en <= 1'b0;
        else
            pump_en <= pump_q;

    assign state = state_q;

endmodule
