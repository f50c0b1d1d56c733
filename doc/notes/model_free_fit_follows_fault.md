# Model: a free fit of the period followed a broken circuit

The first characterisation fitted all four of the model's terms (C V_T, the overshoot's
charge, the net loop delay and the offset current) to the transistors' frequencies at
the six fit currents alone. At tt it matched the five compared currents within 0.34 %.

The planted fault stage_load_on_input (the stages' loads wired to the input mirror's
gate, so V_T grows as n U_T ln I) was then tried on a copy (`signoff sim
signoff/goolic.toml model --corner tt`, 2026-12-26). The free fit followed it and gave
0.21 %, with terms no stage can have: an overshoot charge of 53 fC (the design's is about
2 fC), a net delay of -15.7 ns and an offset of 3.5 nA. Four free terms over two decades
can take a log-shaped threshold, so the fault was not seen.

Fix: each term is now measured where it arises, and only the capacitance and the net
delay are fitted to the periods.

- The sense threshold and its overshoot come from RAMP1's level when X2 trips, fitted as
  V_T + k sqrt(I) over the fit currents (residuals under 0.2 mV on the design).
- The offset comes from RAMP1's slope against the input current, (I + I_off) / C.
- C and t_d - R_comp C come from the periods, with the measured threshold.

On the design this gives 0.47 / 0.45 / 0.93 % at tt / slow / fast. On the fault at tt it
gives 7.3 %, because the measured threshold moves by 150 mV over the range and
V_T + k sqrt(I) cannot follow it. Fitting the offset to the periods as well, with the
measured threshold, gave about the same on the design and only 2.2 % on the fault, so
the offset stays with the slope.
