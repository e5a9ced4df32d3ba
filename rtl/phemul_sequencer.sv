// Start-up sequence, band search, acquisition, lock and standby of the MDLL.
module phemul_sequencer #(
    parameter int PASS_COUNT  = 68,
    parameter int BAND0_COUNT = 64
) (
    input  logic       clk,
    input  logic       rst_n,

    // SAMPLED INPUTS
    input  logic       early_sample,   // compare of the previous cycle
    input  logic       win_sample,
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
    logic       lol_n;
    logic       pump_q;
    logic       fail_n;
    logic       preset_n;
    logic       start_n;
    logic       pump_n;
    logic       lock_n;
    logic       stop_n;

    // WINDOW COUNT
    logic [8:0] window_count;
    logic       window_pass;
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
    // early and win are sampled on the falling edge, half a cycle before
    // these registers take the next state. Every rule is therefore worked out
    // from the registers alone for each of the four sample values, and the
    // samples only select one of the four results.
    typedef struct packed {
        state_t     state;
        logic [7:0] timer;
        logic [1:0] window;
        logic [2:0] found;
        logic [2:0] band;
        logic [1:0] nsel;
        logic [8:0] window_start;
        logic [7:0] count;
        logic [1:0] steps;
        logic [5:0] since_preset;
        logic       all_late;
        logic       all_early;
        logic [3:0] win_run;
        logic [2:0] miss_run;
        logic       resumed;
        logic [5:0] band_cycles;
        logic [8:0] tc_mark;
        logic [8:0] tc_entry;
        logic       lol;
        logic       trim_restart;
        logic       trim_active;
        logic       fail;
        logic       preset;
        logic       start;
        logic       pump;
        logic       lock;
        logic       stop;
    } next_t;

    next_t [3:0] next_case;
    next_t       next_selected;

    for (genvar sample_case = 0; sample_case < 4; sample_case++) begin : g_sample_case
        logic       early;
        logic       win;
        state_t     next_state;
        logic [7:0] next_timer;
        logic [1:0] next_window;
        logic [2:0] next_found;
        logic [2:0] next_band;
        logic [1:0] next_nsel;
        logic [8:0] next_window_start;
        logic [7:0] next_count;
        logic [1:0] next_steps;
        logic [5:0] next_since_preset;
        logic       next_all_late;
        logic       next_all_early;
        logic [3:0] next_win_run;
        logic [2:0] next_miss_run;
        logic       next_resumed;
        logic [5:0] next_band_cycles;
        logic [8:0] next_tc_mark;
        logic [8:0] next_tc_entry;
        logic       next_lol;
        logic       next_trim_restart;
        logic       next_trim_active;
        logic       next_fail;
        logic       next_loop;
        logic       next_preset;
        logic       next_start;
        logic       next_pump;
        logic       next_lock;
        logic       next_stop;
        logic       late;
        logic       early_no_win;
        logic       to_faster;
        logic       to_slower;
        logic       tc_slow;
        logic       lock_slow;
        logic       lol_set;
        logic [2:0] trial_next;

        next_t      next;

        assign early = sample_case >= 2;
        assign win   = sample_case % 2 == 1;

        // A ring slow at vctrl = vpre gives no early compare, whether or not
        // its compares fall inside the window. The first compare after a preset
        // is the one on which the pump turns on, so it is not counted. A ring so
        // slow that its last count comes after the reference edge can give early
        // compares and lock at a fraction of the reference rate, so the terminal
        // count must advance once a reference cycle as well.
        assign late         = !early;
        assign early_no_win = early && !win;

        always_comb begin
            next_state        = state_q;
            next_timer        = timer_q + 8'd1;
            next_window       = window_q;
            next_found        = found_q;
            next_band         = band;
            next_nsel         = nsel;
            next_window_start = window_start_q;
            next_count        = count;
            next_steps        = steps_q;
            next_since_preset = since_preset_q;
            next_all_late     = all_late_q;
            next_all_early    = all_early_q;
            next_win_run      = win_run_q;
            next_miss_run     = miss_run_q;
            next_resumed      = resumed_q;
            next_band_cycles  = band_cycles_q;
            next_tc_mark      = tc_mark_q;
            next_tc_entry     = tc_entry_q;
            tc_slow           = 1'b0;
            lock_slow         = 1'b0;
            lol_set           = 1'b0;
            next_trim_restart = 1'b0;
            next_trim_active  = 1'b0;
            trial_next        = 3'd0;
            to_faster         = 1'b0;
            to_slower         = 1'b0;

            case (state_q)
                BIAS:
                    // The first cycle out of reset only turns the bias on.
                    if (!bias_en)
                        next_timer = '0;
                    else if (timer_q == BIAS_LAST) begin
                        next_timer = '0;
                        if (band_override) begin
                            next_state = ALIGN;
                            next_timer = ALIGN_LOW;
                            next_band  = band_code;
                        end else begin
                            next_state  = SEARCH;
                            next_window = 2'd0;
                            next_found  = 3'd0;
                            next_band   = 3'b100;
                        end
                    end

                // tc_count lags two cycles behind the counter, so the interval
                // counted from the second cycle starts at the band change.
                SEARCH: begin
                    if (timer_q == COUNT_FIRST)
                        next_window_start = tc_count;
                    if (timer_q == WINDOW_LAST) begin
                        next_timer = '0;
                        if (window_q != 2'd3) begin
                            if (window_pass)
                                next_found = band;
                            next_window = window_q + 2'd1;
                            trial_next  = next_found | (3'b100 >> next_window);
                            next_band   = next_window == 2'd3 ? next_found : trial_next;
                        end else begin
                            next_count = window_saturated;
                            if (window_pass) begin
                                next_state = ALIGN;
                                next_timer = ALIGN_LOW;
                            end else
                                next_state = FAIL;
                        end
                    end
                end

                ALIGN:
                    if (timer_q == ALIGN_START) begin
                        next_state       = ACQUIRE;
                        next_win_run     = '0;
                        next_band_cycles = '0;
                        next_tc_mark     = tc_count;
                        next_tc_entry    = tc_count;
                    end

                ACQUIRE: begin
                    next_since_preset = since_preset_q == 6'd63 ? since_preset_q : since_preset_q + 6'd1;
                    next_all_late     = all_late_q && (late || next_since_preset == 6'd1);
                    next_all_early    = all_early_q && early_no_win;
                    next_win_run      = win ? win_run_q + 4'd1 : 4'd0;
                    next_miss_run     = win ? 3'd0 : miss_run_q + 3'd1;
                    next_band_cycles  = band_cycles_q + 6'd1;
                    tc_slow           = tc_count - tc_entry_q < TC_LEAST;
                    lock_slow         = next_win_run == LOCK_COMPARES && tc_count - tc_mark_q < TC_LEAST;
                    to_faster         = (next_since_preset == FASTER_AFTER && next_all_late)
                                        || (next_since_preset == TC_AFTER && tc_slow) || lock_slow;
                    to_slower         = next_since_preset == SLOWER_AFTER && next_all_early;
                    if (next_win_run == 4'd0)
                        next_tc_mark = tc_count;

                    // A band step goes before lock. Standby pending at lock goes
                    // straight back to standby, so that lock and clk_en do not
                    // pulse for a cycle. A standby exit has no preset, so the
                    // band-step rules can't act on a ring that drifted in
                    // standby; misses after the exit count as a loss of lock,
                    // which presets.
                    if (to_faster || to_slower) begin
                        if (band_override || steps_q == MAX_STEPS
                                || (to_faster && band == 3'd0) || (to_slower && band == 3'd7))
                            next_state = FAIL;
                        else begin
                            next_state = ALIGN;
                            next_timer = '0;
                            next_steps = steps_q + 2'd1;
                            next_band  = to_faster ? band - 3'd1 : band + 3'd1;
                        end
                    end else if (resumed_q && next_miss_run == LOL_COMPARES) begin
                        lol_set    = 1'b1;
                        next_state = ALIGN;
                        next_timer = '0;
                        next_steps = '0;
                    end else if (next_win_run == LOCK_COMPARES) begin
                        next_miss_run = '0;
                        if (standby) begin
                            next_state = STANDBY;
                            next_timer = '0;
                        end else if (trim_override || trim_done)
                            next_state = LOCKED;
                        else
                            next_state = TRIM;
                    end else if (next_band_cycles == BAND_CYCLES)
                        next_state = FAIL;
                end

                TRIM, LOCKED: begin
                    next_miss_run = win ? 3'd0 : miss_run_q + 3'd1;
                    if (next_miss_run == LOL_COMPARES) begin
                        lol_set    = 1'b1;
                        next_state = ALIGN;
                        next_timer = '0;
                        next_steps = '0;
                    end else if (state_q == TRIM && trim_end)
                        next_state = FAIL;
                    else if (standby) begin
                        next_state = STANDBY;
                        next_timer = '0;
                    end else if (state_q == TRIM && (trim_done || trim_override))
                        next_state = LOCKED;
                    // The trim itself stops at its end, when done and under
                    // override, so the flag leaves those out. ABC would
                    // otherwise share it with the band-step rules of acquire.
                    next_trim_active = state_q == TRIM && next_miss_run != LOL_COMPARES && !standby;
                end

                STANDBY:
                    if (!standby) begin
                        next_state    = ALIGN;
                        next_timer    = ALIGN_LOW;
                        next_steps    = '0;
                        next_miss_run = '0;
                        next_resumed  = 1'b1;
                    end

                default:
                    next_timer = timer_q;
            endcase

            // A new N restarts from the bias step, even from a failure.
            if (ctrl_nsel != nsel) begin
                next_state        = BIAS;
                next_timer        = '0;
                next_nsel         = ctrl_nsel;
                next_steps        = '0;
                next_trim_restart = 1'b1;
                next_trim_active  = 1'b0;
            end

            next_lol = lol_set || (lol && !status_write);
        end

        // Outputs of the next state
        assign next_loop      = next_state == ACQUIRE || next_state == TRIM || next_state == LOCKED;
        assign next_preset    = next_state == BIAS || next_state == SEARCH
                                || (next_state == ALIGN && next_timer < ALIGN_LOW);
        assign next_start     = next_loop || (next_state == ALIGN && next_timer == ALIGN_START)
                                || (next_state == STANDBY && next_timer >= REFRESH_START);
        assign next_pump      = next_loop || (next_state == STANDBY && next_timer >= REFRESH_PUMP);
        assign next_lock      = next_state == TRIM || next_state == LOCKED;
        assign next_fail      = next_state == FAIL;

        // The ring stops one cycle after a refresh, so that the last pumped
        // compare ends on a running ring.
        assign next_stop      = next_state == STANDBY && next_timer != 8'd0 && next_timer < RING_WAKE;

        // Compares are counted from the last preset.
        assign next = {next_state, next_timer, next_window, next_found, next_band, next_nsel,
                       next_window_start, next_count, next_steps,
                       next_preset ? 6'd0 : next_since_preset,
                       next_preset || next_all_late, next_preset || next_all_early,
                       next_win_run, next_miss_run,
                       next_resumed && !next_preset && (next_state == ALIGN || next_state == ACQUIRE),
                       next_band_cycles, next_tc_mark, next_tc_entry, next_lol, next_trim_restart,
                       next_trim_active, next_fail, next_preset, next_start, next_pump, next_lock,
                       next_stop};
        assign next_case[sample_case] = next;
    end

    // SAMPLE SELECT
    phemul_sample_select #(
        .WIDTH ($bits(next_t)),
        .CASES (4)
    ) u_select (
        .cases    (next_case),
        .select   ({early_sample && win_sample, early_sample && !win_sample,
                     !early_sample && win_sample, !early_sample && !win_sample}),
        .selected (next_selected)
    );

    assign {state_n, timer_n, window_n, found_n, band_n, nsel_n, window_start_n, count_n,
            steps_n, since_preset_n, all_late_n, all_early_n, win_run_n, miss_run_n, resumed_n,
            band_cycles_n, tc_mark_n, tc_entry_n, lol_n, trim_restart,
            trim_active, fail_n, preset_n, start_n, pump_n, lock_n, stop_n} = next_selected;

    assign trim_hold = fail_n;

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
            // dlbias has a share of its own that runs the ring with bias_en
            // low, so the ring is held stopped in reset and let go with bias_en.
            ring_stop      <= 1'b1;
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
            resumed_q      <= resumed_n;
            band_cycles_q  <= band_cycles_n;
            tc_mark_q      <= tc_mark_n;
            tc_entry_q     <= tc_entry_n;
            lol            <= lol_n;
            since_preset_q <= since_preset_n;
            all_late_q     <= all_late_n;
            all_early_q    <= all_early_n;

            bias_en  <= 1'b1;
            preset   <= preset_n;
            start    <= start_n;
            pump_q   <= pump_n;
            lock     <= lock_n;
            cal_fail <= fail_n;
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
