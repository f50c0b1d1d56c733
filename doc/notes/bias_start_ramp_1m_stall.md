# bias_start: the 1 ms supply ramp stalls the solver near VDD = 0.48 V (open)

**What failed.** In the ramp_1m case (VDD 0 -> 1.2 V in 1 ms, EN high, 200 nA, tt) the
whole circuit runs normally up to ~400 us: ifc_bias is started from VDD ~0.4 V, the ring
oscillates from ~315 us at a 1-1.5 us period, ~200 time points per us. At 402.1 us
(VDD = 0.482 V, RAMP1 at the top of its swing, X1 falling) the step shrinks below 1 ns
and keeps shrinking; the run did not pass 416 us in 5 minutes of CPU, nor reach the end
of the ramp in 20 minutes with method=trap (which did pass 402 us). reltol = 1e-3 stopped
with "timestep too small" at 393.6 us instead. With the benches' tighter charge
tolerance (chgtol = 1e-16) the case ran more than 15 minutes of CPU without finishing.
ifc_bias alone on the same ramp (10 ns step) runs in 15 s with no such event, so the
stall is in the core at low supply.

**Before that,** a 1 ms ramp pulled IIN to about -100 V through the 500 Mohm of the
sensing path (the ideal sink keeps pulling while the mirror cannot carry the current).
An N+ junction on IIN (kit dantenna) held it near -0.5 V, but with that junction the
10 us ramp stalled as well (two scratch runs, with and without the tighter charge
tolerance, did not finish ramp_10u in 4 minutes); without it, the same deck ran
ramp_10u in under two minutes and started (period within 0.01 % of the EN-started one).
The bench now runs without the junction.

**Fix.** Not found yet. The case stays in the deck but is left out of the run, and it
stands open in signoff/pending (bias_start_ramp_1m). Next to try: a sensing-path model
whose sink leaves saturation near ground (a kit NMOS sink) in place of the ideal sink
and the junction, then the stage's trip at low supply, with the ring's nodes saved
around 402 us.
