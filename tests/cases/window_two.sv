// Test input: two window parameters, which must be refused.
module window_two #(
    parameter int unsigned WINDOW_CYCLES = 96,
    parameter int unsigned WINDOW_CYCLES = 48
) ();
endmodule
