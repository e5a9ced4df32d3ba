// Register file on the reference clock with a registered read port.
module phemul_regs (
    input  logic       clk,
    input  logic       rst_n,

    // PORT
    input  logic       wr_en,
    input  logic [2:0] wr_addr,
    // Bits 7:5 of a write are ignored because no register is wider than five bits.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wr_data,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [2:0] rd_addr,
    output logic [7:0] rd_data,      // one cycle after rd_addr

    // CONTROL
    output logic [1:0] ctrl_nsel,
    output logic       band_override,
    output logic       trim_override,
    output logic [2:0] band_code,
    output logic [4:0] trim_code,
    output logic       status_write,

    // STATUS
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic [2:0] state,
    input  logic [2:0] band,
    input  logic [4:0] trim,
    input  logic [7:0] count
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] BAND   = 3'd1;
    localparam logic [2:0] TRIM   = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] CODES  = 3'd4;
    localparam logic [2:0] COUNT  = 3'd5;

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ctrl_nsel     <= 2'd3;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            band_code     <= 3'd0;
            trim_code     <= 5'd16;
        end else if (wr_en) begin
            case (wr_addr)
                CTRL: begin
                    ctrl_nsel     <= wr_data[1:0];
                    band_override <= wr_data[2];
                    trim_override <= wr_data[3];
                end
                BAND:    band_code <= wr_data[2:0];
                TRIM:    trim_code <= wr_data[4:0];
                default: ;
            endcase
        end

    assign status_write = wr_en && wr_addr == STATUS;

    // READS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rd_data <= '0;
        else
            case (rd_addr)
                CTRL:    rd_data <= {4'd0, trim_override, band_override, ctrl_nsel};
                BAND:    rd_data <= {5'd0, band_code};
                TRIM:    rd_data <= {3'd0, trim_code};
                STATUS:  rd_data <= {2'd0, state, cal_fail, lol, lock};
                CODES:   rd_data <= {trim, band};
                COUNT:   rd_data <= count;
                default: rd_data <= '0;
            endcase

endmodule
