// INL and gain spread of the converter model over many fixed-seed mismatch draws.
`timescale 1ns / 1fs
module model_mismatch #(
    parameter real C_VT = 66.52,
    parameter real Q_OVERSHOOT = 2.281,
    parameter real T_DELAY = -1.075,
    parameter real I_OFFSET = 1.988,
    parameter real SIGMA_VT = 0.0,
    parameter real SIGMA_COPY = 0.0,
    parameter int  DRAWS = 200,
    parameter int  FIRST_SEED = 1
);

  localparam int POINTS = 7;         // log-spaced, 20 nA to 2 uA, as the inl bench; 200 nA in the middle
  localparam int PERIODS = 4;

  real iin = 0.0;
  logic en = 1'b0;
  int point = 0;
  int measured = 0;
  event measure;
  real freq[DRAWS * POINTS];

  // DRAWS
  for (genvar s = 0; s < DRAWS; s++) begin : draw
    logic clk;
    realtime start_ns;

    goolic_model #(
        .C_VT(C_VT), .Q_OVERSHOOT(Q_OVERSHOOT), .T_DELAY(T_DELAY), .I_OFFSET(I_OFFSET),
        .SIGMA_VT(SIGMA_VT), .SIGMA_COPY(SIGMA_COPY), .SEED(FIRST_SEED + s)
    ) dut (.iin(iin), .en(en), .clk(clk));

    always @(measure) begin
      repeat (2) @(posedge clk);
      start_ns = $realtime;
      repeat (PERIODS) @(posedge clk);
      freq[s * POINTS + point] = PERIODS * 1.0e9 / ($realtime - start_ns);
      measured++;
    end
  end

  // SWEEP AND FIGURES
  function automatic real current(input int k);
    return 20e-9 * 10.0 ** (2.0 * k / (POINTS - 1));
  endfunction

  // Relative sigma from a sum and a sum of squares, never below 0 by rounding
  function automatic real spread(input real sum, input real squares);
    real mean, variance;
    mean = sum / DRAWS;
    variance = squares / DRAWS - mean * mean;
    return (variance > 0.0) ? $sqrt(variance) / mean : 0.0;
  endfunction

  initial begin
    real inl, inl_sum, inl_worst, slope, line, f_fs, fs_sum, fs_sq, f_mid, mid_sum, mid_sq;

    for (point = 0; point < POINTS; point++) begin
      iin = current(point);
      en = 1'b0;
      #100 en = 1'b1;
      measured = 0;
      ->measure;
      wait (measured == DRAWS);
    end

    inl_sum = 0.0;
    inl_worst = 0.0;
    fs_sum = 0.0;
    fs_sq = 0.0;
    mid_sum = 0.0;
    mid_sq = 0.0;
    for (int s = 0; s < DRAWS; s++) begin
      f_fs = freq[s * POINTS + POINTS - 1];
      slope = (f_fs - freq[s * POINTS]) / (current(POINTS - 1) - current(0));
      inl = 0.0;
      for (int k = 0; k < POINTS; k++) begin
        line = freq[s * POINTS] + slope * (current(k) - current(0));
        if ((freq[s * POINTS + k] - line) / f_fs > inl) inl = (freq[s * POINTS + k] - line) / f_fs;
        if ((line - freq[s * POINTS + k]) / f_fs > inl) inl = (line - freq[s * POINTS + k]) / f_fs;
      end
      inl_sum += inl;
      if (inl > inl_worst) inl_worst = inl;
      fs_sum += f_fs;
      fs_sq += f_fs * f_fs;
      f_mid = freq[s * POINTS + POINTS / 2];
      mid_sum += f_mid;
      mid_sq += f_mid * f_mid;
    end

    $display("draws = %0d", DRAWS);
    $display("inl_mean_pct = %.4f", 100.0 * inl_sum / DRAWS);
    $display("inl_worst_pct = %.4f", 100.0 * inl_worst);
    $display("fs_mhz_mean = %.5f", fs_sum / DRAWS / 1e6);
    $display("fs_sigma_pct = %.4f", 100.0 * spread(fs_sum, fs_sq));
    $display("f200n_sigma_pct = %.4f", 100.0 * spread(mid_sum, mid_sq));
    $finish(0);
  end

endmodule
