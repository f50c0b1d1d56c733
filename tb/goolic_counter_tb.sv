`timescale 1ns / 1fs
// Self-checking testbench of goolic_counter, clocked by the converter's model.
module goolic_counter_tb;

  localparam int unsigned W = 96;                     // the product's window
  localparam realtime TREF = 1.0e9 / 32768.0;         // ns
  localparam realtime EN_PULSE = 2000.0;              // ns, several converter periods
  localparam real OVER_RANGE_DUE = 75000.0;           // counts
  localparam int unsigned MAX_WINDOWS = 60;

  logic        clk_ref = 1'b0, rst_n = 1'b1, en = 1'b0;
  real         iin = 0.0;                             // A
  logic        clk_cco;
  logic [15:0] count;
  logic        valid;

  goolic_model model (.iin(iin), .en(en), .clk(clk_cco));
  goolic_counter #(.WINDOW_CYCLES(W)) dut (.*);

  int failures = 0;
  int misses = 0;

  always #(TREF / 2) clk_ref = ~clk_ref;

  // EDGES INSIDE EACH WINDOW
  int      edges = 0;
  realtime first_edge, last_edge;

  always @(posedge dut.win_q) edges = 0;

  always @(posedge clk_cco)
    if (dut.win_q) begin
      if (edges == 0) first_edge = $realtime;
      last_edge = $realtime;
      edges++;
    end

  // f x window of the last window, with f from its own edges
  function automatic real due_count();
    if (edges < 2) return 0.0;
    return (edges - 1) / (last_edge - first_edge) * W * TREF;
  endfunction

  function automatic real frequency_khz();
    if (edges < 2) return 0.0;
    return (edges - 1) / (last_edge - first_edge) * 1.0e6;
  endfunction

  // REPORTS
  task automatic pass(input string line);
    $display("ok   %s", line);
  endtask

  task automatic fail(input string line);
    failures++;
    $display("FAIL %s", line);
  endtask

  task automatic miss(input string line);
    misses++;
    $display("MISS %s (listed miss, not a failure)", line);
  endtask

  function automatic bit unknown_output();
    return (^{count, valid} === 1'bx);
  endfunction

  // read_nx is steady between clk_ref edges, so it is looked at mid-cycle.
  task automatic wait_read();
    do @(negedge clk_ref); while (!dut.read_nx);
    @(posedge clk_ref);
    #1;
  endtask

  // CHECKS
  real last_due;

  task automatic check_code(input string name);
    string line;
    wait_read();
    last_due = due_count();
    line = $sformatf("%s: code %0d, f x window %.2f (f %.3f kHz, %0d edges), valid %b",
                     name, count, last_due, frequency_khz(), edges, valid);
    if (unknown_output() || valid !== 1'b1 || edges < 2
        || count > last_due + 1.0 || count < last_due - 1.0)
      fail(line);
    else pass(line);
  endtask

  task automatic check_dead(input string name);
    string line;
    wait_read();
    line = $sformatf("%s: code %0d, expected 0, %0d edges in the window, valid %b",
                     name, count, edges, valid);
    if (unknown_output() || valid !== 1'b1 || count !== 16'd0 || edges != 0) fail(line);
    else pass(line);
  endtask

  // The window synchroniser takes the window's first two edges and gives them back at
  // its close, which a stopped clock never reaches.
  task automatic check_stopped(input string name);
    string line;
    wait_read();
    line = $sformatf("%s: code %0d, expected %0d (edges made in the window less 2), valid %b",
                     name, count, edges - 2, valid);
    if (unknown_output() || valid !== 1'b1 || edges < 10 || count !== 16'(edges - 2))
      fail(line);
    else pass(line);
  endtask

  task automatic check_invalid(input string name);
    string line;
    wait_read();
    line = $sformatf("%s: valid %b, expected 0 (code %0d, from the parked clock)",
                     name, valid, count);
    if (unknown_output() || valid !== 1'b0) fail(line);
    else pass(line);
  endtask

  task automatic check_saturated(input string name);
    string line;
    wait_read();
    last_due = due_count();
    line = $sformatf("%s: code %0d, expected 65535 for f x window %.0f (f %.3f kHz, iin %.4f uA), valid %b",
                     name, count, last_due, frequency_khz(), iin * 1.0e6, valid);
    if (unknown_output() || valid !== 1'b1 || last_due < 65537.0 || count !== 16'hFFFF)
      fail(line);
    else pass(line);
  endtask

  // A clock slower than clk_ref is outside the counter's one-count promise: an error
  // over one count is listed, not failed.
  task automatic check_slow(input string name);
    string line;
    real error;
    wait_read();
    last_due = due_count();
    error = (count > last_due) ? count - last_due : last_due - count;
    line = $sformatf("%s: code %0d, f x window %.2f (f %.3f kHz, %0d edges), code error %.2f, valid %b",
                     name, count, last_due, frequency_khz(), edges, error, valid);
    if (unknown_output() || valid !== 1'b1 || edges < 2) fail(line);
    else if (error > 1.0) miss(line);
    else pass(line);
  endtask

  // SEQUENCE
  // Every change of input is made just after a read, in the gap, so the next window
  // sees a settled clock.
  real currents[5] = '{20.0e-9, 63.2e-9, 200.0e-9, 632.0e-9, 2.0e-6};
  real full_scale_due;
  real over_range;

  initial begin
    // reset, EN low
    #10 rst_n = 1'b0;
    #(3 * TREF) rst_n = 1'b1;
    en = 1'b1;

    // five currents
    foreach (currents[i]) begin
      iin = currents[i];
      check_code($sformatf("%.1f nA", currents[i] * 1.0e9));
    end
    full_scale_due = last_due;

    // dead clock
    iin = -2.0e-6;
    check_dead("input reversed, -2 uA");

    // clock stopped mid-window, restarted two windows later
    iin = 632.0e-9;
    check_code("632 nA before the stop");
    @(posedge dut.win_q);
    #(W / 2 * TREF) iin = -632.0e-9;
    check_stopped("clock stopped mid-window");
    check_dead("still stopped, next window");
    iin = 632.0e-9;
    check_code("restarted");

    // EN low mid-window
    @(posedge dut.win_q);
    #(W / 2 * TREF) en = 1'b0;
    #(EN_PULSE) en = 1'b1;
    check_invalid("EN low mid-window");
    check_code("after EN low mid-window");

    // EN low in the window's first cycle
    @(posedge dut.win_q);
    #(TREF / 4) en = 1'b0;
    #(EN_PULSE) en = 1'b1;
    check_invalid("EN low in the first cycle");
    check_code("after EN low in the first cycle");

    // EN low over the window's start
    #(2 * TREF) en = 1'b0;
    @(posedge dut.win_q);
    #(W / 2 * TREF) en = 1'b1;
    check_invalid("EN low over the window's start");
    check_code("after EN low over the window's start");

    // EN low in the gap only, between the read and the next window
    #(TREF) en = 1'b0;
    #(TREF) en = 1'b1;
    check_code("EN low in the gap only, next window");

    // EN low in the gap, before the sample that is read (2 cycles after the close)
    @(negedge dut.win_q);
    #(TREF / 2) en = 1'b0;
    #(EN_PULSE) en = 1'b1;
    check_invalid("EN low in the gap before the sample");
    check_code("after EN low in the gap before the sample");

    // EN low in the gap, after the sample and before the read
    @(negedge dut.win_q);
    #(2.5 * TREF) en = 1'b0;
    #(EN_PULSE) en = 1'b1;
    check_code("EN low in the gap after the sample");
    check_code("after EN low in the gap after the sample");

    // over-range, the current scaled from the 2 uA window and refined once
    over_range = 2.0e-6 * OVER_RANGE_DUE / full_scale_due;
    iin = over_range;
    check_saturated("over-range, first window");
    over_range = over_range * OVER_RANGE_DUE / last_due;
    iin = over_range;
    check_saturated("over-range, second window");
    iin = 2.0e-6;
    check_code("2 uA after over-range");

    // 0 A, a converter clock slower than clk_ref
    iin = 0.0;
    check_slow("0 A, first window");
    check_slow("0 A, second window");
    check_slow("0 A, third window");
    iin = 200.0e-9;
    check_code("200 nA after 0 A");

    $display("failures = %0d", failures);
    $display("listed_misses = %0d", misses);
    $finish;
  end

  // Guard against a hang: a bound in windows of simulated time.
  initial begin
    #(MAX_WINDOWS * (W + 8) * TREF);
    $display("FAIL time-out after %0d windows", MAX_WINDOWS);
    $fatal(1);
  end

endmodule
