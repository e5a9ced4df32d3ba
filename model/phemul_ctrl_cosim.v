// phemul_ctrl on one input and one output vector for d_cosim with Verilator.
//
// BIT ORDER
// The highest bit of each vector is the first node of its list in the
// d_cosim instance, so the nodes are listed in the order below.
//
//   in       signal           out       signal
//   20       ref              28:27     nsel[1:0]
//   19       enable           26:24     band[2:0]
//   18       standby          23:19     trim[4:0]
//   17       wr_en            18        bias_en
//   16:14    wr_addr[2:0]     17        pump_en
//   13:6     wr_data[7:0]     16        start
//   5:3      rd_addr[2:0]     15        preset
//   2        tc               14        clk_en
//   1        early            13        lock
//   0        win              12        lol
//                             11        cal_fail
//                             10:8      state[2:0]
//                             7:0       rd_data[7:0]
module phemul_ctrl_cosim #(
    parameter PASS_COUNT  = 68,
    parameter BAND0_COUNT = 64
) (
    input  wire [20:0] in,
    output wire [28:0] out
);

    phemul_ctrl #(
        .PASS_COUNT  (PASS_COUNT),
        .BAND0_COUNT (BAND0_COUNT)
    ) u_ctrl (
        .ref_clk  (in[20]),
        .enable   (in[19]),
        .standby  (in[18]),
        .wr_en    (in[17]),
        .wr_addr  (in[16:14]),
        .wr_data  (in[13:6]),
        .rd_addr  (in[5:3]),
        .tc       (in[2]),
        .early    (in[1]),
        .win      (in[0]),
        .nsel     (out[28:27]),
        .band     (out[26:24]),
        .trim     (out[23:19]),
        .bias_en  (out[18]),
        .pump_en  (out[17]),
        .start    (out[16]),
        .preset   (out[15]),
        .clk_en   (out[14]),
        .lock     (out[13]),
        .lol      (out[12]),
        .cal_fail (out[11]),
        .state    (out[10:8]),
        .rd_data  (out[7:0])
    );

endmodule
