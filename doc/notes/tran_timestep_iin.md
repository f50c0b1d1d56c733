# Transient stops with 'timestep too small' on node iin

Seen: the inl bench (whole converter, tt) stopped at 20 nA, 92.8 nA and 2 uA with
"Timestep too small ... trouble with node iin", each time at the instant a ramp crossed
V_T and the next stage discharged its capacitor (RAMP falling 0.8 V in 0.3 ns), after a
run of maximum steps (C x 2 mV / I, 3 ns at 92.8 nA).

Cause: at the discharge the step has to fall from the maximum to picoseconds, and the
truncation-error control, with ngspice's default charge tolerance (chgtol = 1e-14 C),
accepted too long a step into the edge; the steps after it were rejected down to the
floor. The mirror's gate node (2 pF of sensing path, a few uS of diode conductance,
kicked through the copies' gate-drain capacitance) is where it showed. A scratch deck of
the failing case (92.8 nA, 20 us) failed the same way with itl4 = 100, method = trap,
gear of order 2, trtol = 20, reltol = 1e-3, abstol = 1e-14 and gmin = 1e-10.

Fix: the benches' simulator options carry chgtol = 1e-16 (signoff/goolic.toml, [spice]),
a tighter charge tolerance, so the step is cut earlier as an edge begins. The scratch
case then ran through, and so did the whole inl bench at tt and at tt, 1.0 V. The
circuit and the step bound from the ramp slope are unchanged.
