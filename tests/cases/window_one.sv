// Test input: a counter header with one window constant (as rtl/goolic_counter.sv writes it).
module window_one;
  localparam int unsigned WINDOW_CYCLES = 96;
endmodule
