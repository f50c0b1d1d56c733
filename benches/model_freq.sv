// Frequency of the converter model at the current given by +iin=AMPERES.
`timescale 1ns / 1fs
module model_freq #(
    parameter real C_VT = 66.52,
    parameter real Q_OVERSHOOT = 2.281,
    parameter real T_DELAY = -1.075,
    parameter real I_OFFSET = 1.988
);

  localparam int PERIODS = 20;

  real iin = 0.0;
  logic en = 1'b0;
  logic clk;
  realtime start_ns;

  goolic_model #(
      .C_VT(C_VT), .Q_OVERSHOOT(Q_OVERSHOOT), .T_DELAY(T_DELAY), .I_OFFSET(I_OFFSET)
  ) dut (.iin(iin), .en(en), .clk(clk));

  initial begin
    if (!$value$plusargs("iin=%f", iin) || !(iin > 0.0)) begin
      $display("model_freq: give a positive +iin=AMPERES");
      $fatal(1);
    end

    // Skip the first two rises, as the transistor benches do
    #100 en = 1'b1;
    repeat (2) @(posedge clk);
    start_ns = $realtime;
    repeat (PERIODS) @(posedge clk);
    $display("model_freq %.6e %.9e", iin, PERIODS * 1.0e9 / ($realtime - start_ns));
    $finish(0);
  end

  // A clock that never comes
  initial begin
    #1e9;
    $display("model_freq: no clock within 1 s");
    $fatal(1);
  end

endmodule
