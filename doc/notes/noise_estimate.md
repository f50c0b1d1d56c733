# Noise: period jitter and code spread, estimated from .noise

Every figure here is an estimate from ngspice's small-signal .noise analysis at one DC
bias point. ngspice has no periodic noise analysis and its devices are silent in
transient, so no transient of the ring carries noise, and none was run. We take the
noise at the sense node of one stage, turn it into a timing error of one ramp crossing,
and add those errors up over a period and over the product's window.

## The noise bench at tt

The noise bench (benches/noise.sp) holds one ifc_stage at its trip point on the upper
branch, with the stage and the mirror as schematics (no wiring) and the reference as
its schematic. It ran on 2026-12-26 at commit 1752d98 in 4.4 s, and gave the same figures
as an earlier run at 01c23d2 (the stage, mirror and reference are the same at both):

    signoff sim signoff/goolic.toml noise --corner tt --out build/noise/tt

The same run with `--at iin=2u` printed the same figures to the last digit, because in
DC the stage's own ramp rests near VDD with its mirror copy in triode whatever the input.

| figure | value |
|---|---|
| trip_mv / release_mv | 352.61 / 269.99 mV |
| hysteresis_mv | 82.6 mV |
| gain_x_in, x_pole_mhz | 64.1, 117.9 MHz |
| x_noise_mv_rms (X, 1 kHz to 100 GHz) | 22.77 mV |
| in_noise_mv_rms (referred to IN through the low-frequency gain) | 0.355 mV |
| in_noise_1g_mv_rms (ngspice's inoise_total, 1 kHz to 1 GHz) | 0.888 mV |
| margin_ratio, margin_ratio_1g | 233, 93 |
| upper_branch, rppd_noise_ratio | 1, 1.00 |

X's own pole limits its noise, so in_noise_mv_rms is the noise on IN within the stage's
bandwidth. That is the figure that moves a trip. The 1 GHz figure is the harsher
referral and gives the figures in parentheses below.

## From noise voltage to time

One crossing moves by sigma_t = v_n / S, with S the ramp's slope I / C. We take C from
the measured frequency at 20 nA (inl bench, tt, whole run of 01c23d2: 111.155 kHz), where
the loop delay is negligible: C V_T = I / (3 f) = 60.0 fC, so C = 170 fF with the trip
point above. C then stands for the drawn MIM (147 fF) and whatever else the ramp charges
(the next sense gate, the mirror drain, the wiring). The MIM alone would give a 16 %
steeper slope and 14 % less jitter.

- A period holds three crossings, one a stage. White noise far above the ring frequency
  makes them independent, so sigma_T = sqrt(3) sigma_t.
- The counter counts the CLK edges of a window of T_w = 96 / 32768 Hz = 2.93 ms, which
  holds M = f T_w periods. The edge times wander as a random walk, so the count spreads
  by sigma_N = sqrt(M) sigma_T / T.

| figure | 20 nA | 2 uA |
|---|---|---|
| ramp slope S | 0.118 mV/ns | 11.8 mV/ns |
| sigma_t, one crossing | 3.0 ns (7.5 ns) | 30 ps (75 ps) |
| sigma_T, one period | 5.2 ns (13.1 ns) | 52 ps (131 ps) |
| sigma_T / T | 5.8e-4 (1.5e-3) | 5.2e-4 (1.3e-3) |
| periods in the window, M | 326 | 29,300 |
| sigma_N, code spread | 0.011 counts (0.026) | 0.090 counts (0.22) |

The figures in parentheses use in_noise_1g_mv_rms. In both columns the sense node's
share of the spread is below the counter's own quantisation of one count, and the
hysteresis is 93 to 233 times the noise, so noise makes no extra edge. The input
mirror's flicker noise is not in the estimate, and near full scale it spreads the code
by more than one count, so the code's total spread is not given.

## Not in the estimate

- Flicker below 1 kHz, which the bench leaves out. The window (2.93 ms, about 340 Hz)
  does not average it away, and it moves V_T and with it the frequency, so it adds
  directly to the code's spread.
- Correlation between crossings. Noise that is slow against the ring moves neighbouring
  crossings together, and its share of the spread grows with M, not with sqrt(M). The
  bench does not split its total by frequency.
- The ramp's own current noise, which the bench does not model because its IN comes from
  a voltage source. If a mirror copy has the shot noise 2qI, a ramp of charge Q = C V_T
  ends late or early by sqrt(q / Q) = 1.6e-3 of its duration (4.9 ns at 20 nA, 49 ps at
  2 uA),
  which gives sigma_N of 0.017 and 0.15 counts. This is of the same order as the sense
  node's share, and would add to it.
- The slow and fast corners, which were not run.

The design review (SR-2) quotes a run of the noise bench from 2026-12-25, 55.8 mV of
hysteresis against 0.42 mV of noise. The present stage gives 82.6 mV against 0.355 mV.
