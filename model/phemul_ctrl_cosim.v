// phemul_ctrl on one input and one output vector for d_cosim with Verilator.
//
// BIT ORDER
// The highest bit of each vector is the first node of its list in the
// d_cosim instance, so the nodes are listed in the order below.
//
//   in       signal           out       signal
//   20       ref              29:28     nsel[1:0]
//   19       enable           27:25     band[2:0]
//   18       standby          24:20     trim[4:0]
//   17       wr_en            19        bias_en
//   16:14    wr_addr[2:0]     18        pump_en
//   13:6     wr_data[7:0]     17        start
//   5:3      rd_addr[2:0]     16        preset
//   2        tc               15        clk_en
//   1        early            14        lock
//   0        win              13        lol
//                             12        cal_fail
//                             11:9      state[2:0]
//                             8:1       rd_data[7:0]
//                             0         ring_stop
module phemul_ctrl_cosim #(
    parameter PASS_COUNT  = 68,
    parameter BAND0_COUNT = 64
) (
    input  wire [20:0] in,
    output wire [29:0] out
);

    phemul_ctrl #(
        .PASS_COUNT  (PASS_COUNT),
        .BAND0_COUNT (BAND0_COUNT)
    ) u_ctrl (
        .ref_clk   (in[20]),
        .enable    (in[19]),
        .standby   (in[18]),
        .wr_en     (in[17]),
        .wr_addr   (in[16:14]),
        .wr_data   (in[13:6]),
        .rd_addr   (in[5:3]),
        .tc        (in[2]),
        .early     (in[1]),
        .win       (in[0]),
        .nsel      (out[29:28]),
        .band      (out[27:25]),
        .trim      (out[24:20]),
        .bias_en   (out[19]),
        .pump_en   (out[18]),
        .start     (out[17]),
        .preset    (out[16]),
        .clk_en    (out[15]),
        .ring_stop (out[0]),
        .lock      (out[14]),
        .lol       (out[13]),
        .cal_fail  (out[12]),
        .state     (out[11:9]),
        .rd_data   (out[8:1])
    );

endmodule
