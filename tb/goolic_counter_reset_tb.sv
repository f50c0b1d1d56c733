`timescale 1ns / 1fs
// Reset test of goolic_counter in Icarus, with the converter's clock running and dead.
module goolic_counter_reset_tb;

  localparam int unsigned W = 96;                     // the product's window
  localparam realtime TREF = 1.0e9 / 32768.0;         // ns
  localparam int unsigned WATCHED_WINDOWS = 3;
  localparam realtime SHORT_RESET = 1000.0;           // ns, under one clk_ref cycle

  logic clk_ref = 1'b0, rst_n = 1'b1, en = 1'b1;
  real  iin_running = 200.0e-9;                       // A
  real  iin_dead = -200.0e-9;                         // A, reversed: the model's clock never runs

  // Two counters from the same reset, one on a running converter clock, one on a dead one
  logic        clk_running, clk_dead;
  logic [15:0] count_running, count_dead;
  logic        valid_running, valid_dead;

  goolic_model model_running (.iin(iin_running), .en(en), .clk(clk_running));
  goolic_model model_dead (.iin(iin_dead), .en(en), .clk(clk_dead));

  goolic_counter #(.WINDOW_CYCLES(W)) dut_running (
      .clk_ref, .rst_n, .clk_cco(clk_running), .en, .count(count_running), .valid(valid_running));
  goolic_counter #(.WINDOW_CYCLES(W)) dut_dead (
      .clk_ref, .rst_n, .clk_cco(clk_dead), .en, .count(count_dead), .valid(valid_dead));

  always #(TREF / 2) clk_ref = ~clk_ref;

  // UNKNOWN OUTPUT BITS
  // Bits 0 .. 15 are count, bit 16 is valid; each bit is counted once.
  bit        watching = 1'b0;
  bit [16:0] seen_running = '0, seen_dead = '0;
  int        samples = 0;

  function automatic bit [16:0] unknown_bits(input logic [16:0] value);
    bit [16:0] unknown;
    for (int i = 0; i < 17; i++) unknown[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    return unknown;
  endfunction

  function automatic string bit_name(input int i);
    if (i == 16) return "valid";
    return $sformatf("count[%0d]", i);
  endfunction

  task automatic sample();
    logic [16:0] value_running, value_dead;
    bit [16:0] running, dead;
    if (!watching) return;
    samples++;
    value_running = {valid_running, count_running};
    value_dead = {valid_dead, count_dead};
    running = unknown_bits(value_running) & ~seen_running;
    dead = unknown_bits(value_dead) & ~seen_dead;
    for (int i = 0; i < 17; i++) begin
      if (running[i]) $display("FAIL %.3f us: %s is %b, running clock", $realtime / 1000.0,
                               bit_name(i), value_running[i]);
      if (dead[i]) $display("FAIL %.3f us: %s is %b, dead clock", $realtime / 1000.0,
                            bit_name(i), value_dead[i]);
    end
    seen_running |= running;
    seen_dead |= dead;
  endtask

  always @(clk_ref) sample();
  always @(count_running or valid_running or count_dead or valid_dead) sample();

  // CONVERTER EDGES
  int edges_running = 0, edges_dead = 0;
  always @(posedge clk_running) edges_running++;
  always @(posedge clk_dead) edges_dead++;

  // A case whose running clock made no edge, or whose dead clock made one, tests
  // nothing, so it stops the run.
  task automatic report(input string name, input int samples_before, input int edges_before,
                        input int dead_before);
    $display("ok   %s: %0d samples, %0d running edges, %0d dead edges, codes %0d and %0d, valid %b and %b",
             name, samples - samples_before, edges_running - edges_before, edges_dead - dead_before,
             count_running, count_dead, valid_running, valid_dead);
    if (edges_running == edges_before || edges_dead != dead_before) begin
      $display("FAIL %s: the running clock made no edge, or the dead one made some", name);
      $fatal(1);
    end
  endtask

  task automatic watch_windows(input string name);
    int samples_before, edges_before, dead_before;
    samples_before = samples;
    edges_before = edges_running;
    dead_before = edges_dead;
    repeat (WATCHED_WINDOWS * (W + 8)) @(posedge clk_ref);
    report(name, samples_before, edges_before, dead_before);
  endtask

  // SEQUENCE
  initial begin
    // reset from power-up, held three cycles
    #10 rst_n = 1'b0;
    #1 watching = 1'b1;
    sample();
    #(3 * TREF) rst_n = 1'b1;
    watch_windows("reset from power-up");

    // short reset in the middle of a window, converter clock running
    @(posedge dut_running.win_q);
    #(W / 2 * TREF) rst_n = 1'b0;
    #(SHORT_RESET) rst_n = 1'b1;
    watch_windows("short reset mid-window");

    // reset held over a window's start
    @(negedge dut_running.win_q);
    #(6 * TREF) rst_n = 1'b0;
    #(4 * TREF) rst_n = 1'b1;
    watch_windows("reset over a window's start");

    if (count_running == 16'd0) begin
      $display("FAIL the running counter read 0 after its resets");
      $fatal(1);
    end
    $display("unknown_outputs = %0d", $countones(seen_running) + $countones(seen_dead));
    $finish;
  end

endmodule
