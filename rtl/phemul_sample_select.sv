// Selection among results worked out for each value of the compare samples.
// Synthesis keeps this module whole, so that ABC cannot merge the cases and
// put the late samples back at the head of the logic that made them.
(* keep_hierarchy *)
module phemul_sample_select #(
    parameter int WIDTH = 1,
    parameter int CASES = 2
) (
    input  logic [CASES-1:0][WIDTH-1:0] cases,
    input  logic [$clog2(CASES)-1:0]    select,
    output logic [WIDTH-1:0]            selected
);

    assign selected = cases[select];

endmodule
