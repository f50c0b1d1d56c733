`timescale 1ns / 1ps
// Smoke test of goolic_counter in Icarus (iverilog -g2012).
module goolic_counter_smoke_tb #(
    parameter int unsigned W = 96   // WINDOW_CYCLES of the counter under test
);

  logic clk_ref = 1'b0, rst_n = 1'b1, clk_cco = 1'b0, en = 1'b1;
  logic [15:0] count;
  logic valid;

  goolic_counter #(.WINDOW_CYCLES(W)) dut (.*);

  realtime tref = 1e9 / 32768.0;    // ns
  realtime tcco = 100.0;            // ns
  bit      cco_run = 1'b0;
  int      failures = 0;
  int      misses = 0;              // listed misses: reported, not failed
  int      ref_edges = 0;           // clk_cco edges inside the current window

  always #(tref / 2) clk_ref = ~clk_ref;

  always begin
    wait (cco_run);
    #(tcco / 2) clk_cco = 1'b1;
    #(tcco / 2) clk_cco = 1'b0;
  end

  always @(posedge dut.win_q) ref_edges = 0;
  always @(posedge clk_cco) if (dut.win_q) ref_edges++;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s (count=%0d valid=%b)", $realtime, what, count, valid);
  endtask

  task automatic miss(input string what);
    misses++;
    $display("MISS %0t: %s (listed miss, does not fail the test)", $realtime, what);
  endtask

  task automatic wait_read();
    // read_nx is steady between clk_ref edges: look at it mid-cycle.
    do @(negedge clk_ref); while (!dut.read_nx);
    @(posedge clk_ref);
    #1;
    if ((^{count, valid} === 1'bx)) fail("unknown output at the read");
  endtask

  // Check a code against f x window within one count.
  task automatic check_code(input string name, input real expect_n, input bit expect_valid);
    wait_read();
    if ((count > expect_n + 1.0) || (count < expect_n - 1.0))
      fail($sformatf("%s: code %0d, expected %.3f", name, count, expect_n));
    else if (valid !== expect_valid)
      fail($sformatf("%s: valid %b, expected %b", name, valid, expect_valid));
    else
      $display("ok   %s: code %0d (expected %.3f), valid %b", name, count, expect_n, valid);
  endtask

  // Same check for a case that the counter is not built for: a code error over one
  // count is a listed miss, printed with the edges that fell inside the window.
  task automatic check_listed(input string name, input real expect_n);
    real error;
    wait_read();
    error = (count > expect_n) ? count - expect_n : expect_n - count;
    if (valid !== 1'b1)
      fail($sformatf("%s: valid %b, expected 1", name, valid));
    else if (error > 1.0)
      miss($sformatf("%s: code %0d, expected %.3f, code error %.3f, edges in the window %0d",
                     name, count, expect_n, error, ref_edges));
    else
      $display("ok   %s: code %0d (expected %.3f, code error %.3f, edges in the window %0d)",
               name, count, expect_n, error, ref_edges);
  endtask

  initial begin
    // Reset, clk_cco never toggling.
    #5 rst_n = 1'b0;
    #(3 * tref);
    if ((^{count, valid} === 1'bx) || count !== 16'd0 || valid !== 1'b0)
      fail("outputs during reset are not 0");
    rst_n = 1'b1;
    #(3 * tref);
    if ((^{count, valid} === 1'bx) || count !== 16'd0 || valid !== 1'b0)
      fail("outputs after reset are not 0");

    // Dead clock for a whole window.
    check_code("dead clock", 0.0, 1'b1);

    // Known frequencies.
    tcco = 100.0; cco_run = 1'b1;
    check_code("10 MHz", W * tref / tcco, 1'b1);
    tcco = 10000.0;
    check_code("100 kHz", W * tref / tcco, 1'b1);
    tcco = 100.0;
    check_code("10 MHz again", W * tref / tcco, 1'b1);

    // Clock stops halfway through the window: the code is the edges it made.
    @(posedge dut.win_q);
    #((W / 2) * tref) cco_run = 1'b0;
    wait_read();
    // The window synchroniser takes the first two edges of a window and gives them
    // back at its close; a clock that has stopped gives nothing back: edges - 2 .. edges.
    if (ref_edges < 10 || (count > ref_edges) || (count + 2 < ref_edges))
      fail($sformatf("stopped clock: code %0d, edges made %0d", count, ref_edges));
    else $display("ok   stopped clock: code %0d, edges made %0d", count, ref_edges);

    // Still stopped: 0, not the old code.
    check_code("stopped, next window", 0.0, 1'b1);

    // Restarts.
    cco_run = 1'b1;
    check_code("restarted", W * tref / tcco, 1'b1);

    // EN low for 50 ns in the middle of a window (the clock keeps running here).
    @(posedge dut.win_q);
    #((W / 2) * tref) en = 1'b0;
    #50 en = 1'b1;
    check_code("EN pulse mid-window", W * tref / tcco, 1'b0);
    check_code("after the EN pulse", W * tref / tcco, 1'b1);

    // EN low for 50 ns inside the window's first bench-clock cycle.
    @(posedge dut.win_q);
    #(tref / 4) en = 1'b0;
    #50 en = 1'b1;
    check_code("EN pulse in the first cycle", W * tref / tcco, 1'b0);

    // EN low over the window start, high halfway through it.
    #(2 * tref) en = 1'b0;
    @(posedge dut.win_q);
    #((W / 2) * tref) en = 1'b1;
    check_code("EN low at the window start", W * tref / tcco, 1'b0);

    // EN low only in the gap (after the read, before the next window).
    #(tref) en = 1'b0;
    #(tref) en = 1'b1;
    check_code("EN low in the gap only", W * tref / tcco, 1'b1);

    // Over-range: 80000 counts would be due (25 MHz in the product's window); the code
    // saturates at 65535.
    tcco = W * tref / 80000.0;
    check_code("25 MHz, saturated", 65535.0, 1'b1);
    if (count !== 16'hFFFF) fail("over-range code is not 65535");
    tcco = 100.0;
    check_code("10 MHz after saturation", W * tref / tcco, 1'b1);

    // Converter clocks slower than the bench clock, as at 0 A, where the sensing path's
    // 500 Mohm still feeds the mirror: 7 kHz, and the 9.74 kHz that the extracted ring
    // ran at 0 A at tt.
    tcco = 1e9 / 7000.0;
    wait_read();
    check_listed("7 kHz at 32.768 kHz", W * tref / tcco);
    check_listed("7 kHz at 32.768 kHz, next window", W * tref / tcco);
    check_listed("7 kHz at 32.768 kHz, third window", W * tref / tcco);
    tcco = 1e9 / 9742.0;
    wait_read();
    check_listed("9.74 kHz at 32.768 kHz", W * tref / tcco);
    check_listed("9.74 kHz at 32.768 kHz, next window", W * tref / tcco);
    check_listed("9.74 kHz at 32.768 kHz, third window", W * tref / tcco);
    tcco = 100.0;
    wait_read();
    check_code("10 MHz after the slow clocks", W * tref / tcco, 1'b1);

    // The convert bench's timing: 3 MHz bench clock, 10 MHz converter clock.
    @(negedge clk_ref) tref = 1000.0 / 3.0;
    wait_read();  // the window around the change of clock is not checked
    check_code("3 MHz bench clock, 10 MHz", W * tref / tcco, 1'b1);
    tcco = 97.0;
    check_code("3 MHz bench clock, 10.31 MHz", W * tref / tcco, 1'b1);

    // Bench clocks of 5 and 6 MHz with the slow corner's 8.3 MHz at 2 uA.
    @(negedge clk_ref) tref = 200.0;
    tcco = 120.5;
    wait_read();
    check_code("5 MHz bench clock, 8.3 MHz", W * tref / tcco, 1'b1);
    @(negedge clk_ref) tref = 1000.0 / 6.0;
    wait_read();
    check_code("6 MHz bench clock, 8.3 MHz", W * tref / tcco, 1'b1);
    check_code("6 MHz bench clock, 8.3 MHz, next window", W * tref / tcco, 1'b1);

    // Reset in the middle of a window, then a dead clock.
    @(posedge dut.win_q);
    #((W / 2) * tref) rst_n = 1'b0;
    cco_run = 1'b0;
    #(2 * tref);
    if ((^{count, valid} === 1'bx) || count !== 16'd0 || valid !== 1'b0)
      fail("outputs during the second reset are not 0");
    rst_n = 1'b1;
    check_code("dead clock after reset", 0.0, 1'b1);

    if (failures == 0) begin
      $display("PASS goolic_counter smoke test, window %0d cycles, %0d listed misses", W, misses);
      $finish(0);
    end else begin
      $display("FAILED goolic_counter smoke test, window %0d cycles: %0d failures, %0d listed misses",
               W, failures, misses);
      $fatal(1);
    end
  end

  // Guard against a hang.
  initial begin
    #2e8;
    $display("FAIL: time-out");
    $fatal(1);
  end

endmodule
