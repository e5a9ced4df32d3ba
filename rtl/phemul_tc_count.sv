// Gray count of the terminal pulses, read in binary in the reference domain.
module phemul_tc_count (
    input  logic       ref_clk,
    input  logic       rst_n,       // reference domain
    input  logic       tc,
    output logic [8:0] count
);

    // TC DOMAIN
    // The reset is asserted with the reference domain's and released on tc,
    // so the counter is known after reset even while tc is stopped.
    logic       tc_rst_n;
    logic [8:0] binary;
    logic [8:0] gray;
    logic [8:0] binary_next;

    phemul_reset_sync u_tc_reset (
        .clk    (tc),
        .enable (rst_n),
        .rst_n  (tc_rst_n)
    );

    assign binary_next = binary + 9'd1;

    always_ff @(posedge tc or negedge tc_rst_n)
        if (!tc_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // CROSSING
    logic [8:0] gray_sync;

    phemul_sync #(.WIDTH(9)) u_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    // GRAY TO BINARY
    always_comb
        for (int i = 0; i < 9; i++)
            count[i] = ^(gray_sync >> i);

endmodule
