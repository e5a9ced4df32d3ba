// Reset asserted with enable low and released on the second clock edge after enable rises.
module phemul_reset_sync (
    input  logic clk,
    input  logic enable,
    output logic rst_n
);

    logic stage;

    always_ff @(posedge clk or negedge enable)
        if (!enable) {rst_n, stage} <= 2'b00;
        else         {rst_n, stage} <= {stage, 1'b1};

endmodule
