// Pump imbalance trim, one code a step from the majority of eight early samples.
module phemul_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       active,         // a compare to use this cycle
    input  logic       hold,
    input  logic       override,
    input  logic [4:0] override_code,
    input  logic       early_sample,
    output logic [4:0] code,
    output logic       done,
    output logic       at_end
);

    localparam logic [4:0] CENTRE        = 5'd16;
    localparam logic [2:0] LAST_SAMPLE   = 3'd7;
    localparam logic [3:0] MAJORITY      = 4'd5;
    localparam logic [4:0] MAX_STEPS     = 5'd20;
    localparam logic [2:0] MAX_REVERSALS = 3'd4;

    logic [4:0] calibrated;            // kept apart from the override code
    logic [2:0] sample;
    logic [3:0] early_count;
    logic [4:0] steps;
    logic [2:0] reversals;
    logic       stepped;
    logic       last_up;

    // STEP
    // early is sampled on the falling edge, half a cycle before these
    // registers, so every step is worked out for both of its values and the
    // sample only selects one of the two.
    typedef struct packed {
        logic [3:0] early_total;
        logic       up;
        logic [4:0] code_next;
        logic [2:0] reversals_next;
        logic       at_end_next;
        logic       done_next;
    } step_t;

    step_t [1:0] step_case;
    step_t       step_selected;
    logic [4:0]  steps_next;

    assign steps_next = steps + 5'd1;

    for (genvar sample_case = 0; sample_case < 2; sample_case++) begin : g_sample_case
        logic       early;
        logic [3:0] total;
        logic       step_up;
        logic       reversal;
        logic [4:0] step_code;
        logic [2:0] step_reversals;

        step_t      step;

        assign early          = sample_case == 1;
        assign total          = early_count + {3'd0, early};
        assign step_up        = total >= MAJORITY;
        assign reversal       = stepped && step_up != last_up;
        assign step_code      = step_up ? calibrated + 5'd1 : calibrated - 5'd1;
        assign step_reversals = reversals + {2'd0, reversal};
        assign step           = {total, step_up, step_code, step_reversals,
                                 step_code == 5'd0 || step_code == 5'd31,
                                 steps_next == MAX_STEPS || step_reversals == MAX_REVERSALS};
        assign step_case[sample_case] = step;
    end

    // SAMPLE SELECT
    phemul_sample_select #(
        .WIDTH ($bits(step_t)),
        .CASES (2)
    ) u_select (
        .cases    (step_case),
        .select   ({early_sample, !early_sample}),
        .selected (step_selected)
    );

    logic [3:0] early_total;
    logic       up;
    logic [4:0] code_next;
    logic [2:0] reversals_next;
    logic       at_end_next;
    logic       done_next;
    logic [4:0] calibrated_next;
    logic       running;

    assign {early_total, up, code_next, reversals_next, at_end_next, done_next} = step_selected;
    assign running         = active && !done && !at_end && !override;
    assign calibrated_next = running && sample == LAST_SAMPLE ? code_next : calibrated;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code        <= CENTRE;
            calibrated  <= CENTRE;
            sample      <= '0;
            early_count <= '0;
            steps       <= '0;
            reversals   <= '0;
            stepped     <= 1'b0;
            last_up     <= 1'b0;
            done        <= 1'b0;
            at_end      <= 1'b0;
        end else if (restart) begin
            code        <= override ? override_code : CENTRE;
            calibrated  <= CENTRE;
            sample      <= '0;
            early_count <= '0;
            steps       <= '0;
            reversals   <= '0;
            stepped     <= 1'b0;
            last_up     <= 1'b0;
            done        <= 1'b0;
            at_end      <= 1'b0;
        end else begin
            // The pump takes the override code only while the override is
            // set, so clearing it brings the calibrated code back.
            calibrated <= calibrated_next;
            if (!hold)
                code <= override ? override_code : calibrated_next;

            // A period cut short by a loss of lock or standby is dropped.
            if (!running) begin
                sample      <= '0;
                early_count <= '0;
            end else if (sample == LAST_SAMPLE) begin
                sample      <= '0;
                early_count <= '0;
                steps       <= steps_next;
                reversals   <= reversals_next;
                stepped     <= 1'b1;
                last_up     <= up;
                at_end      <= at_end_next;
                done        <= done_next;
            end else begin
                sample      <= sample + 3'd1;
                early_count <= early_total;
            end
        end

endmodule
