`timescale 1ns / 1ps
// Windowed 16-bit counter that turns the converter's clock into a code.
module goolic_counter #(
    parameter int unsigned WINDOW_CYCLES = 96  // the product's window; benches may shorten it
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_cco,
    input  logic        en,
    output logic [15:0] count,
    output logic        valid
);

  localparam int unsigned GAP_CYCLES = 8;      // at least 8
  localparam int unsigned READ_AT = 4;         // read, cycles after the window closes
  localparam int unsigned CLEAR_AT = 5;        // clear, one cycle long, after the read
  localparam int unsigned PERIOD = WINDOW_CYCLES + GAP_CYCLES;
  localparam int unsigned PW = $clog2(PERIOD);

  if (WINDOW_CYCLES < 1) begin : window_check
    $error("goolic_counter: WINDOW_CYCLES must be at least 1");
  end

  // ------------------------------------------------------------------------------
  // Bench-clock domain
  // ------------------------------------------------------------------------------

  // Reset synchroniser: asserted at once, released on the second clk_ref edge.
  logic rref_q1, rref_n;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      rref_q1 <= 1'b0;
      rref_n  <= 1'b0;
    end else begin
      rref_q1 <= 1'b1;
      rref_n  <= rref_q1;
    end

  // Sequencer. phase 0 .. WINDOW_CYCLES-1 is the window, the rest the gap. Every
  // control is a flop decoded from the next phase, so none can glitch into the
  // other domain.
  logic [PW-1:0] phase, phase_nx;
  logic          win_q;      // window, to the clk_cco domain
  logic          clr_q;      // clear of the clk_cco domain, one cycle in the gap
  logic          start_nx;   // this edge opens a window
  logic          read_nx;    // this edge reads the count

  always_comb begin
    phase_nx = (phase == PW'(PERIOD - 1)) ? '0 : phase + 1'b1;
    start_nx = (phase_nx == '0);
    read_nx  = (phase_nx == PW'(WINDOW_CYCLES + READ_AT));
  end

  always_ff @(posedge clk_ref or negedge rref_n)
    if (!rref_n) begin
      phase   <= PW'(WINDOW_CYCLES + CLEAR_AT);  // begin with the clear
      win_q   <= 1'b0;
      clr_q   <= 1'b1;
    end else begin
      phase   <= phase_nx;
      win_q   <= (phase_nx < PW'(WINDOW_CYCLES));
      clr_q   <= (phase_nx == PW'(WINDOW_CYCLES + CLEAR_AT));
    end

  // EN-low flag: set asynchronously by EN low (or reset), cleared only by the clk_ref
  // edge that opens a window, if EN is high then.
  logic flag_set_n, en_low_flag;
  assign flag_set_n = en & rref_n;

  always_ff @(posedge clk_ref or negedge flag_set_n)
    if (!flag_set_n) en_low_flag <= 1'b1;
    else if (start_nx) en_low_flag <= 1'b0;

  // Two-flop synchronisers for the Gray count and the flag (same delay for both).
  logic [15:0] gray_cco;          // clk_cco domain, below
  logic [15:0] gray_s1, gray_s2;
  logic        flag_s1, flag_s2;

  always_ff @(posedge clk_ref or negedge rref_n)
    if (!rref_n) begin
      gray_s1 <= '0;
      gray_s2 <= '0;
      flag_s1 <= 1'b1;
      flag_s2 <= 1'b1;
    end else begin
      gray_s1 <= gray_cco;
      gray_s2 <= gray_s1;
      flag_s1 <= en_low_flag;
      flag_s2 <= flag_s1;
    end

  // Gray to binary: bit i is the XOR of Gray bits 15 .. i.
  function automatic logic [15:0] gray_to_bin(input logic [15:0] g);
    logic [15:0] b;
    b[15] = g[15];
    for (int i = 14; i >= 0; i = i - 1) b[i] = b[i+1] ^ g[i];
    gray_to_bin = b;
  endfunction

  logic [15:0] bin_rd;
  assign bin_rd = gray_to_bin(gray_s2);

  // Read, at a fixed time in the gap.
  always_ff @(posedge clk_ref or negedge rref_n)
    if (!rref_n) begin
      count <= '0;
      valid <= 1'b0;
    end else if (read_nx) begin
      count <= bin_rd;
      valid <= ~flag_s2;
    end

  // ------------------------------------------------------------------------------
  // Converter-clock domain
  // ------------------------------------------------------------------------------

  // Clear: asserted at once by clr_q or rst_n, released on the second clk_cco edge.
  logic clr_n, rcco_q1, rcco_n;
  assign clr_n = rst_n & ~clr_q;

  always_ff @(posedge clk_cco or negedge clr_n)
    if (!clr_n) begin
      rcco_q1 <= 1'b0;
      rcco_n  <= 1'b0;
    end else begin
      rcco_q1 <= 1'b1;
      rcco_n  <= rcco_q1;
    end

  // Window synchroniser and the saturating counter. bin_cco is the count in binary;
  // gray_cco, the register that crosses, is its Gray code and moves one bit an edge.
  logic        win_c1, win_c2;
  logic [15:0] bin_cco, bin_inc;
  assign bin_inc = bin_cco + 16'd1;

  always_ff @(posedge clk_cco or negedge rcco_n)
    if (!rcco_n) begin
      win_c1   <= 1'b0;
      win_c2   <= 1'b0;
      bin_cco  <= '0;
      gray_cco <= '0;
    end else begin
      win_c1 <= win_q;
      win_c2 <= win_c1;
      if (win_c2 && (bin_cco != 16'hFFFF)) begin
        bin_cco  <= bin_inc;
        gray_cco <= bin_inc ^ (bin_inc >> 1);
      end
    end

endmodule
