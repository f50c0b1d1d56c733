`timescale 1ns / 1fs
// Timed real-number model of the GOOLIC converter, a ring of three integrating stages.
module goolic_model #(
    // The defaults are the typical corner's terms from the model bench and the mismatch of
    // the slow corner's 40 fixed-seed samples (model/mismatch_sigma.py on the mismatch bench).
    parameter real C_VT = 66.52,        // fC, charge of one stage's ramp up to V_T
    parameter real Q_OVERSHOOT = 2.281, // fC at 1 uA, trip overshoot charge, grows as sqrt(I)
    parameter real T_DELAY = -1.075,    // ns, loop delay of a stage less R_comp C
    parameter real I_OFFSET = 1.988,    // nA, added by the sensing path's 500 Mohm and leakage
    parameter real SIGMA_VT = 0.01435,  // relative sigma of each stage's C V_T
    parameter real SIGMA_COPY = 0.004259,  // relative sigma of each mirror unit's current
    parameter int  SEED = 0             // mismatch draw, 0 for none
) (
    input  real  iin,                   // A, the sensed input current
    input  logic en,
    output logic clk
);

  // MISMATCH DRAW
  // The diode and the three copies are equal units, each with its own error, so a
  // stage's share of the input is 1 + (copy - diode).
  real diode_error = 0.0;
  real copy_error[3];
  real vt_error[3];
  bit  drawn = 1'b0;

  initial begin : draw
    int seed;
    seed = SEED;
    if (SEED != 0) diode_error = SIGMA_COPY * $dist_normal(seed, 0, 1000000) / 1.0e6;
    for (int k = 0; k < 3; k++) begin
      copy_error[k] = 0.0;
      vt_error[k] = 0.0;
      if (SEED != 0) begin
        copy_error[k] = SIGMA_COPY * $dist_normal(seed, 0, 1000000) / 1.0e6;
        vt_error[k] = SIGMA_VT * $dist_normal(seed, 0, 1000000) / 1.0e6;
      end
    end
    drawn = 1'b1;
  end

  // STAGE EQUATIONS
  // Stage k's ramp integrates its copy of the input on C and trips the next stage at
  // C V_T plus the overshoot. The loop delay then passes, less the R_comp C that the
  // ramp's start at I R_comp buys back. That net delay can be negative, so it is taken
  // as charge the ramp must gather, I x (t_d - R_comp C), which is exact while I holds.
  function automatic real stage_current(input int k);  // nA
    return (iin * 1.0e9 + I_OFFSET) * (1.0 + copy_error[k] - diode_error);
  endfunction

  // Far above full scale a negative net delay would leave no charge to gather, so the
  // charge is held to a hundredth of C V_T.
  function automatic real trip_charge(input int k, input real i_na);  // fC
    real i_pos, charge;
    i_pos = (i_na > 0.0) ? i_na : 0.0;
    charge = C_VT * (1.0 + vt_error[k]) + Q_OVERSHOOT * $sqrt(i_pos / 1000.0)
             + i_pos * T_DELAY * 1.0e-3;
    return (charge > 0.01 * C_VT) ? charge : 0.01 * C_VT;
  endfunction

  // PARK
  // EN low for any time parks the ring; it restarts from stage 1's reset ramp.
  logic parked = 1'b1;
  event park;

  always @(negedge en) begin
    parked = 1'b1;
    ->park;
  end

  // RING
  // The ramps cross in the order 1, 3, 2. CLK is stage 2's output, high while RAMP1 is
  // above V_T: it rises when RAMP1 crosses and falls when RAMP3 crosses and resets RAMP1.
  logic ring_clk = 1'b0;
  assign clk = ring_clk & en;

  always begin : ring
    int third, k;
    real charge, i_na, q_trip;
    realtime t_start;
    bit tripped;

    ring_clk = 1'b0;
    wait (drawn && en === 1'b1);
    parked = 1'b0;
    third = 0;

    while (!parked) begin
      k = (third == 0) ? 0 : (third == 1) ? 2 : 1;
      charge = 0.0;
      tripped = 1'b0;
      while (!tripped && !parked) begin
        i_na = stage_current(k);
        q_trip = trip_charge(k, i_na);
        t_start = $realtime;
        if (charge >= q_trip) tripped = 1'b1;
        else if (i_na > 0.0) begin
          fork
            begin #((q_trip - charge) / (i_na * 1.0e-3)); tripped = 1'b1; end
            @(iin);
            @(park);
          join_any
          disable fork;
          charge = tripped ? q_trip : charge + i_na * 1.0e-3 * ($realtime - t_start);
        end else begin
          fork
            @(iin);
            @(park);
          join_any
          disable fork;
        end
      end

      if (!parked) begin
        if (third == 0) ring_clk = 1'b1;
        if (third == 1) ring_clk = 1'b0;
        third = (third + 1) % 3;
      end
    end
  end

endmodule
