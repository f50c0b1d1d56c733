// Test input: two window constants, which must be refused.
module window_two;
  localparam int unsigned WINDOW_CYCLES = 96;
  localparam int unsigned WINDOW_CYCLES = 48;
endmodule
