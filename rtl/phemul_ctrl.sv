// Control logic of the MDLL, clocked by the received reference.
module phemul_ctrl #(
    parameter int PASS_COUNT  = 68,    // ceil(64 (1 + D)) for the ring's drift D
    parameter int BAND0_COUNT = 64
) (
    // The reference is ref_clk because ref is a SystemVerilog keyword.
    input  logic       ref_clk,
    input  logic       enable,
    input  logic       standby,

    // REGISTER PORT
    input  logic       wr_en,
    input  logic [2:0] wr_addr,
    input  logic [7:0] wr_data,
    input  logic [2:0] rd_addr,
    output logic [7:0] rd_data,      // registered, one cycle after rd_addr

    // FROM THE CORE
    input  logic       tc,
    input  logic       early,
    input  logic       win,

    // TO THE CORE
    output logic [1:0] nsel,
    output logic [2:0] band,
    output logic [4:0] trim,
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
    output logic [2:0] state
);

    // RESET AND SYNCHRONISERS
    logic rst_n;
    logic standby_sync;

    phemul_reset_sync u_reset (
        .clk    (ref_clk),
        .enable (enable),
        .rst_n  (rst_n)
    );

    phemul_sync #(.WIDTH(1)) u_standby (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (standby),
        .q     (standby_sync)
    );

    // COMPARE SAMPLES
    // early and win are held from one compare to the next, so the falling
    // edge samples them half a cycle after the compare that set them.
    logic early_sample;
    logic win_sample;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            early_sample <= 1'b0;
            win_sample   <= 1'b0;
        end else begin
            early_sample <= early;
            win_sample   <= win;
        end

    // TERMINAL COUNT
    logic [8:0] tc_count;

    phemul_tc_count u_tc_count (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .tc      (tc),
        .count   (tc_count)
    );

    // REGISTERS
    logic [1:0] ctrl_nsel;
    logic       band_override;
    logic       trim_override;
    logic [2:0] band_code;
    logic [4:0] trim_code;
    logic       status_write;
    logic [7:0] count;

    phemul_regs u_regs (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .wr_en         (wr_en),
        .wr_addr       (wr_addr),
        .wr_data       (wr_data),
        .rd_addr       (rd_addr),
        .rd_data       (rd_data),
        .ctrl_nsel     (ctrl_nsel),
        .band_override (band_override),
        .trim_override (trim_override),
        .band_code     (band_code),
        .trim_code     (trim_code),
        .status_write  (status_write),
        .lock          (lock),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .state         (state),
        .band          (band),
        .trim          (trim),
        .count         (count)
    );

    // SEQUENCER
    logic trim_done;
    logic trim_end;
    logic trim_restart;
    logic trim_active;
    logic trim_hold;

    phemul_sequencer #(
        .PASS_COUNT  (PASS_COUNT),
        .BAND0_COUNT (BAND0_COUNT)
    ) u_sequencer (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .early_sample  (early_sample),
        .win_sample    (win_sample),
        .standby       (standby_sync),
        .tc_count      (tc_count),
        .ctrl_nsel     (ctrl_nsel),
        .band_override (band_override),
        .trim_override (trim_override),
        .band_code     (band_code),
        .status_write  (status_write),
        .trim_done     (trim_done),
        .trim_end      (trim_end),
        .trim_restart  (trim_restart),
        .trim_active   (trim_active),
        .trim_hold     (trim_hold),
        .nsel          (nsel),
        .band          (band),
        .bias_en       (bias_en),
        .pump_en       (pump_en),
        .start         (start),
        .preset        (preset),
        .clk_en        (clk_en),
        .ring_stop     (ring_stop),
        .lock          (lock),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .state         (state),
        .count         (count)
    );

    // TRIM
    phemul_trim u_trim (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .restart       (trim_restart),
        .active        (trim_active),
        .hold          (trim_hold),
        .override      (trim_override),
        .override_code (trim_code),
        .early_sample  (early_sample),
        .code          (trim),
        .done          (trim_done),
        .at_end        (trim_end)
    );

endmodule
