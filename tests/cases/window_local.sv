// Test input: the window as a localparam, which is no parameter a bench can override.
module window_local;
  localparam int unsigned WINDOW_CYCLES = 96;
endmodule
