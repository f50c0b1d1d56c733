# bias_start: the 1 ms supply ramp stalled on the sensing path's junction

**What failed.** In the ramp_1m case (VDD 0 -> 1.2 V in 1 ms, EN high, 200 nA, tt) the
time step collapsed near VDD = 0.48 V (402.1 us) and the case was left out of the bench.
The sensing path then ended in an N+ junction on IIN (kit dantenna, 2u x 2u), which had
been added because the ideal sink pulled IIN below ground while the mirror could not yet
carry the current; with the junction the 10 us ramp stalled too.

**Cause.** The kit's dantenna model, not the converter. Its reverse current steps from
0.23 pA to 37 pA between 78.2 and 78.6 mV of reverse bias (a DC sweep of the diode alone,
tt). The step sits at 3 n U_T (78.3 mV), where ngspice's diode equations change region,
and with this model's soft breakdown (nbv = 48.9) the two regions differ by two decades. As
VDD ramps, IIN rises through that level, and Newton cannot settle on a current that
jumps. A scratch copy of the old bench (the core before the park-memory change, ideal
sink and junction, 200 nA) stuck at 413.6 us with IIN = 78.3 mV, VDD = 0.50 V, and ran
no further in 7 CPU minutes. The same deck without the junction ran to 450 us in 3.5
minutes, and with the present core to 600 us with the ideal sink (8.9 minutes) and with
the sink below (8.3 minutes). Without the junction, the ideal sink held IIN at -0.42 V
at the start (the mirror's diode conducts to the 0 V supply), not at -100 V.

**Fix.** The sink now has a compliance of its own, I (1 - exp(-V / 25 mV)), as a
subthreshold NMOS sink has: the set current above ~0.1 V, none at 0 V, and below ground
the resistor of its slope at 0 V. No junction is needed on IIN. The 1 ms ramp runs at
20 nA, where the step bound C x 2 mV / I allows 14 ns: at 200 nA the ring runs from about
310 us on at some 600 time points a microsecond, about 15 CPU minutes for the case, and
at 20 nA the case takes 4.5. It starts at tt, slow and fast (bench bias_start).
