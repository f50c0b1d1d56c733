# GOOLIC

GOOLIC is a current-to-frequency converter IP on IHP SG13G2 for the load-current and
fuel-gauge monitor of a battery power-management chip. It turns a sensed current of
20 nA to 2 uA into a rail-to-rail clock of about 10 MHz at full scale, and a 16-bit
windowed counter turns the clock into a code. Supply 1.08 to 1.32 V, 0 to 70 C, all
devices sg13_lv. The requirements are the specification's; the rows that judge them are
in `signoff/goolic.limits.toml`.

The converter is a ring of three inverter-assisted integrating stages, after "A CMOS
Current Controlled Ring Oscillator with Wide and Linear Tuning Range" (section "Linearity
improvement using the modified CCO"): each stage integrates its mirrored share of the
input current on a MIM capacitor; when the previous stage's ramp passes the threshold
V_T of a small sense NMOS, which works against a fixed load current I_L, an inverter
turns on the discharge NMOS that resets the ramp. Each ramp times a third of the period,
f = 1 / (3 (C V_T / I + t_d - R_comp C)), with t_d the loop delay of one stage and
R_comp under the capacitor buying back part of it, so f tracks I / (3 C V_T) by
integration, not by RC delay.

```
 sensing path (bench)          GOOLIC analog (VDD, VSS)                         logic (VDD)
 I_in || 500M || 2p           +------------------------------------------+
   IIN <----------------------| ifc_mirror: PMOS diode + 3 copies        |
                              | ifc_stage x3 (ring): RAMPk on cap_cmim,  |
 EN --[1 ns edge, 1k]--+----->|   bottom plate to VSS through R_comp,    |
                       |      |   sense NMOS -> X -> inverter -> Y ->    |
                       |      |   discharge NMOS; regeneration on X      |
                       |      | PARK: EN low, or the in-phase latch      |
                       |      | ifc_bias: self-biased I_L reference, PL  |
                       |      +----------------- Y2 ---------------------+
                       +----> ifc_outbuf (gated by EN) --> CLK --+--> counter clock pin + 50 fF
 CLK_REF (32.768 kHz) ----------------------------------------> goolic_counter --> COUNT[15:0], VALID
```

| file | block |
|---|---|
| `spice/ifc_mirror.spice` | input mirror: PMOS diode on IIN and three equal copies (6u/12u units) |
| `spice/ifc_stage.spice` | one integrating stage: sense NMOS, switched load (hysteresis), inverter, discharge, C and R_comp, RST and PRE |
| `spice/ifc_bias.spice` | self-biased reference (beta multiplier on rppd) with start-up, PL decoupled by 2.2 pF |
| `spice/ifc_core.spice` | mirror, three stages and PARK (EN, in-phase latch) |
| `spice/ifc_outbuf.spice` | EN-gated output buffer for 50 fF and the counter's clock pin |
| `spice/goolic.spice` | analog top: core, reference and buffer |
| `rtl/goolic_counter.sv` | window of WINDOW_CYCLES (default 96) bench-clock cycles, two-flop synchronisers, 16-bit Gray-coded saturating counter, EN-qualified VALID |
| `benches/` | ngspice decks and command benches, one for each row, and the startup bench's EN sequence (`startup_enable.sv`); `benches/lib/` the measurement code (frequency, INL, code error, full-scale code, first-period ratio, loop gain). `doc/benches.rst` describes each bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review (`design_review.rst`) and design notes (`notes/`) |

## Results

Every figure below is from the schematic (all analog blocks as transistors, estimated
wire loads; no block is drawn yet), made by one whole `signoff run signoff/goolic.toml`
through `.ci/run` on a clean clone on 2026-12-25 (verdict SIGNOFF OPEN, 10 of 15 rows
met, the other five not built yet; wall time 2,196 s on 8 cores), except the rows marked
*: their benches were changed after that run, and their figures come from `signoff sim
signoff/goolic.toml BENCH --corner C` of each bench alone on 2026-12-25 (no whole run
since). Unmet rows and parts not built yet are in `signoff/pending`.

| row | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 70 C) | bench |
|---|---|---|---|---|---|
| R1 INL, end-point fit, 20 nA-2 uA | <= 2 %FS (extracted) | 0.80 % | 0.60 % | 1.05 % | inl |
| S1 INL stretch | <= 0.5 %FS | 0.80 % (missed) | 0.60 % (missed) | 1.05 % (missed) | inl |
| S2 INL at 1.0 V | <= 2 %FS | 0.69 % | 0.61 % | 0.87 % | inl at vdd = 1.0 |
| R2 frequency at 200 nA over 1.08-1.32 V | <= 3 % | 0.60 % | 0.21 % | 0.98 % | supply |
| R3 mismatch, 40 fixed seeds, 200 nA | all within +-10 %, all oscillate | | worst 2.76 %, all 40 oscillate | | mismatch |
| R4 first period after enable, 20 nA * | <= 1.5 periods | 1.252-1.340 | 1.249-1.339 | 1.260-1.335 | startup (29 cases) |
| R5 supply current at 2 uA * | <= 30 uA | 24.04 uA (parked: 21.15 uA) | | | power |
| full scale at 2 uA ** | 9-11 MHz | 10.11 MHz | 8.27 MHz | 12.51 MHz | convert |
| conversion, code error of each of three windows ** | <= 1 count | 0.14 | 0.21-0.79 | 0.16-0.84 | convert |
| full-scale code in the product's window ** | <= 59,999 | 29,629 | 24,238 | 36,639 | convert |
| start-up of the reference and the ring * | started | 1 (5 cases) | 1 (5 cases) | 1 (5 cases) | bias_start |
| stability of the reference, largest loop gain * | <= -6 dB | -9.45 dB | -9.60 dB | -9.31 dB | bias_loop |
| R6 model against transistors | <= 2 % | not built yet | | | model |
| R7 counter bench, reset test, slack at 50 MHz | pass | not built yet (an Icarus smoke test passes in `make test`) | | | counter_* |

The rows marked ** come from the short-window convert bench on the extracted core, one
`signoff sim signoff/goolic.toml convert --corner C` a corner (5.0, 4.5 and 5.8 CPU
minutes at tt, slow and fast, against 22-24 for the bench of 96-cycle windows). Its
windows are 10 cycles of a 6 MHz bench clock (1.67 us), so the code error is judged on
14 to 21 counts a window, and the full-scale code is the measured frequency times the
product's 96 cycles of 32.768 kHz.

The startup bench times a long park and 28 EN-low pulses (2 ns to 5 us, four ring
phases each) from the ring's own CLK edges. The lowest ratios come from pulses of
2-10 ns at 5T/6, which leave RAMP1 partly charged (doc/notes/startup_short_park_ramp1.md).
The bias_start bench runs supply ramps of 10 us (200 nA), 1 ms (20 nA) and 1 us (2 uA)
with EN high, a 0 A to 200 nA step and a 2 uA start from the in-phase state with the park
memory clear; every period lies within 0.2 % of its EN-started one. That in-phase start
breaks up even with the set decode disabled, so no bench covers the decode
(doc/notes/bias_start_inphase_decode.md). The bias_loop bench breaks the reference's loop
at one gate of the simulated netlist; the largest loop gain is the DC one at every
corner, 0.4-0.7 dB short of the -10 dB design target. Design figures of the stage at tt
(`make sim BENCH=stage`, `make sim BENCH=noise`; benches with no row, which the whole
run does not simulate): loop delay t_d 5.4 ns, of which R_comp C (2.8 ns) is bought
back; trip overshoot 31 mV at 2 uA; threshold V_T 391 mV; hysteresis at the sense gate
57 mV, against 0.50 mV rms of noise referred to the sense gate (an estimate from .noise
at the trip point). A mirror copy keeps at least 778 mV of V_SD while its ramp times
(613 mV at slow), and 0.25 mV (0.88 mV at slow) of the kick that it gives IIN in its hold
is left at the next crossing.

## Commands

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog and Python 3:

    make convert IIN=200n     # the main job: the whole converter at the typical corner
    make check                # own tests, then `signoff run` whole on every configuration

`make convert` runs the convert bench (transistors, the counter RTL in ngspice's
d_cosim) at the typical corner at the current given, and prints the clock frequency,
each window's code and its code error, the code that the product's window of 96 cycles
of 32.768 kHz gives (`fs_counts`), and the CPU time of the run. The bench compiles the
counter with its window shortened to 10 bench-clock cycles (the parameter
WINDOW_CYCLES, whose default is the product's 96), runs three windows and judges each
code against its own window. The counter needs its clock faster than the bench clock,
so `make convert` sets the bench clock to 0.75 of the expected converter clock (5 MHz/uA
times the input and the 1.5 nA that the sensing path adds). Three windows then last
about 80 converter periods at every current, and each window holds about 14 edges. The
rows that signoff prints beside it are judged at 2 uA; at another current `full_scale`
reads "missed" and only informs. A malformed IIN stops with an error before anything
runs, and an input above full scale (up to 4 uA) gives a larger code. The counter
saturates at 65535 rather than wrap (Icarus smoke test). The step is bounded by
C x 3 mV / I (doc/notes/timestep_study.md). Runs on the extracted core at tt:

| IIN | bench clock | f_CLK | codes | code error | fs_counts | CPU minutes |
|---|---|---|---|---|---|---|
| 20 nA | 80.6 kHz | 112.3 kHz | 14, 14, 14 | 0.07, 0.07, 0.07 | 329 | 4.9 |
| 200 nA | 755.6 kHz | 1.031 MHz | 14, 14, 14 | 0.35, 0.35, 0.35 | 3,022 | 4.6 |
| 2 uA | 7.506 MHz | 10.11 MHz | 13, 13, 14 | 0.47, 0.47, 0.53 | 29,629 | 4.0 |

At 0 A the input is not dead. The sensing path's 500 Mohm still feeds the mirror's
diode, whose gate sits at 0.967 V at tt, so about 1.9 nA flows and the ring runs at
9.74 kHz (benches/timestep.sp at 0 A on the extracted core, tt, five periods in 0.9 ms).
That is below the product's 32.768 kHz bench clock, which the counter assumes its clock
exceeds. In the product's window f x window is 28.5 counts, and the counter reads 25 or
26 (Icarus smoke test at 9.74 kHz, a listed miss). A clock this slow leaves the counter's clear
only after the next window has opened, and the count is read before the window's close
has passed the synchroniser. A code near 26, not 0, therefore means no input.
`make convert IIN=0` runs 8.0 us, in which the ring makes no whole period. It says so,
prints the three window codes (0), and prints no frequency and no code error.

`make check` runs the project's own tests (`tests/`: the measurement code against
signals with known answers, the post scripts, the counter's Icarus smoke test at the
product's window and at the convert bench's), then `signoff run`, whole, on every
configuration in `signoff/` at once. Each run writes its own log (`build/check/`), which
is printed with the run's wall time as the run ends, and the target fails if any run
fails. A whole run starts its benches in the order of the locked rows that use them,
whatever the order of the bench list. `make sim BENCH=inl CORNER=tt` runs one bench at one corner while designing.

The project needs `signoff`, the sign-off tool installed on this machine (read `signoff
help`). Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the list of rows not met
and of parts not built yet, each with its reason; CI prints that list.

CI (`.ci/run`) installs what the checks use, runs `make check` with an empty HOME, and
prints `signoff/pending` and the wall times.
