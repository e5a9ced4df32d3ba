`timescale 1ns / 1ps

module reset_test;

    logic       ref_clk = 1'b0;
    logic       enable  = 1'b0;
    logic       standby = 1'b0;
    logic       wr_en   = 1'b0;
    logic [2:0] wr_addr = 3'd0;
    logic [7:0] wr_data = 8'd0;
    logic [2:0] rd_addr = 3'd0;
    logic       tc      = 1'b0;
    logic       early   = 1'b0;
    logic       win     = 1'b0;

    logic [1:0] nsel;
    logic [2:0] band;
    logic [4:0] trim;
    logic       bias_en, pump_en, start, preset, clk_en, ring_stop;
    logic       lock, lol, cal_fail;
    logic [2:0] state;
    logic [7:0] rd_data;

    phemul_ctrl dut (.*);

    always #5 ref_clk = ~ref_clk;

    // Every output bit, 30 in all
    wire [29:0] outputs = {nsel, band, trim, bias_en, pump_en, start, preset, clk_en,
                           lock, lol, cal_fail, state, rd_data, ring_stop};

    function automatic int unknown_bits(input logic [29:0] value);
        int count = 0;
        for (int i = 0; i < 30; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // TC RUNNING AFTER RELEASE
    logic tc_running = 1'b0;

    always begin
        #3.7;
        if (tc_running)
            tc = ~tc;
    end

    int reset_unknown;
    int release_unknown = 0;

    initial begin
        // IN RESET
        repeat (6) @(posedge ref_clk);
        #1;
        reset_unknown = unknown_bits(outputs);
        $display("reset_unknown = %0d", reset_unknown);

        // AFTER RELEASE
        @(negedge ref_clk);
        enable     = 1'b1;
        tc_running = 1'b1;
        repeat (20) begin
            @(posedge ref_clk);
            #1 release_unknown += unknown_bits(outputs);
            @(negedge ref_clk);
            #1 release_unknown += unknown_bits(outputs);
        end
        $display("release_unknown = %0d", release_unknown);
        $finish;
    end

    initial begin
        #10000;
        $fatal(1, "reset test did not finish");
    end

endmodule
