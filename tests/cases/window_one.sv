// Test input: a counter header with one window parameter (as rtl/goolic_counter.sv writes it).
module window_one #(
    parameter int unsigned WINDOW_CYCLES = 96  // the product's window
) ();
  localparam int unsigned GAP_CYCLES = 8;
endmodule
