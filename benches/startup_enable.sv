// EN sequence of the startup bench, timed from the ring's own CLK edges.
`timescale 1ns / 1ps
module startup_enable (
  input  logic clk,
  output logic en,
  output logic done
);

  localparam int WIDTHS = 7;
  localparam int PHASES = 4;
  localparam realtime SETTLE_NS = 1000.0;    // EN low while the input settles
  localparam real LONGEST = 2.0;             // periods: a longer pulse parks as the long park does

  realtime width_ns [WIDTHS] = '{2.0, 5.0, 10.0, 20.0, 100.0, 1000.0, 5000.0};
  real     phase [PHASES - 1] = '{1.0 / 6.0, 0.5, 5.0 / 6.0};   // of a period after a CLK rise
  realtime start_ns, period_ns;

  initial begin
    en = 1'b0;
    done = 1'b0;

    // long park and settled period
    #SETTLE_NS en = 1'b1;
    repeat (2) @(posedge clk);
    start_ns = $realtime;
    repeat (4) @(posedge clk);
    period_ns = ($realtime - start_ns) / 4.0;

    // pulses, each on the second CLK rise after the previous restart
    for (int w = 0; w < WIDTHS; w++) begin
      if (width_ns[w] > LONGEST * period_ns) continue;
      for (int p = 0; p < PHASES; p++) begin
        if (p < PHASES - 1) begin
          #(phase[p] * period_ns);
        end else begin
          @(negedge clk);                    // CLK falls as RAMP2 is released
        end
        en = 1'b0;
        #(width_ns[w]) en = 1'b1;
        repeat (2) @(posedge clk);
      end
    end
    #(period_ns / 4.0) done = 1'b1;        // the transient stops here, between CLK edges
  end

endmodule
