// Parameters in the form of the logic's top module.
module top #(
    parameter int PASS_COUNT  = 71,    // a comment
    parameter int BAND0_COUNT = 64,
    parameter WIDTH = 9,
    parameter int BROKEN = 6x
) ();
endmodule
