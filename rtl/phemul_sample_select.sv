// Selection among results worked out for each value of the compare samples.
// Synthesis keeps this module whole, so that ABC cannot merge the cases and
// put the late samples back at the head of the logic that made them. The
// select comes in one-hot, which ABC here cannot know, so it builds an AND-OR
// tree in place of the slower mux4 cell.
(* keep_hierarchy *)
module phemul_sample_select #(
    parameter int WIDTH = 1,
    parameter int CASES = 2
) (
    input  logic [CASES-1:0][WIDTH-1:0] cases,
    input  logic [CASES-1:0]            select,     // one-hot
    output logic [WIDTH-1:0]            selected
);

    always_comb begin
        selected = '0;
        for (int i = 0; i < CASES; i++)
            selected |= cases[i] & {WIDTH{select[i]}};
    end

endmodule
