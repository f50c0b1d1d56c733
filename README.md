# GOOLIC

GOOLIC is a current-to-frequency converter IP on IHP SG13G2 for the load-current and
fuel-gauge monitor of a battery power-management chip. It turns a sensed current of
20 nA to 2 uA into a rail-to-rail clock of about 10 MHz at full scale, and a 16-bit
windowed counter turns the clock into a code. Supply 1.08 to 1.32 V, 0 to 70 C, all
devices sg13_lv. The requirements are the specification's; the rows that judge them are
in `signoff/goolic.limits.toml`.

The converter is a ring of three inverter-assisted integrating stages, after "A CMOS
Current Controlled Ring Oscillator with Wide and Linear Tuning Range" (section "Linearity
improvement using the modified CCO"). Each stage integrates its mirrored share of the
input current on a MIM capacitor. When the previous stage's ramp passes the threshold
V_T of a sense NMOS, which works against a fixed load current I_L, an inverter turns on
the discharge NMOS that resets the ramp. Each ramp times a third of the period,

    f = I / (3 (C V_T + I (t_d - R_comp C)))

with t_d the loop delay of one stage and R_comp under the capacitor buying back part of
it, so f tracks I / (3 C V_T) by integration, not by RC delay. doc/circuit.rst describes
the blocks and their sizes, doc/benches.rst the benches.

```
 sensing path (bench)        GOOLIC analog (VDD, VSS)                           logic (VDD)
 I_in || 500M || 2p         +--------------------------------------------+
   IIN <--------------------| ifc_core (drawn): mirror, three stages,    |
                            |   PARK memory and decode                   |
 EN --[1 ns edge, 1k]--+--->|   RAMPk on cap_cmim, R_comp to VSS         |
                       |    | ifc_bias: self-biased I_L reference -> PL  |
                       |    +------------------ YD2 ---------------------+
                       +--> ifc_outbuf (gated by EN) --> CLK --+--> counter clock pin + 50 fF
 CLK_REF (32.768 kHz) --------------------------------------------> goolic_counter --> COUNT[15:0], VALID
```

| file | contents |
|---|---|
| `spice/ifc_mirror.spice` | input mirror, PMOS diode on IIN and three equal copies (6u/12u units) |
| `spice/ifc_stage.spice` | one integrating stage (sense NMOS, switched load, inverter, discharge, C and R_comp, reset with the R_comp bypass, preset with its boost, decode buffer) |
| `spice/ifc_core.spice` | mirror, three stages, park memory with its set and clear decode, preset boost gate |
| `spice/ifc_bias.spice` | self-biased reference (beta multiplier on rppd, K = 32) with start-up, PL decoupled by 2.2 pF |
| `spice/ifc_outbuf.spice` | EN-gated output buffer for 50 fF and the counter's clock pin |
| `spice/goolic.spice` | analog top level |
| `layout/ifc_core.py` | the drawn core, from the kit's KLayout PCells |
| `layout/own_rules.py` | the project's own LU.b and wide-metal spacing checks |
| `rtl/goolic_counter.sv` | window of WINDOW_CYCLES (default 96) bench-clock cycles, two-flop synchronisers, 16-bit Gray-coded saturating counter, EN-qualified VALID |
| `model/goolic_model.sv` | timed real-number model of the converter; `model/model_mismatch.sv` and `.tcl` its INL and gain spread over mismatch draws, `model/mismatch_sigma.py` its mismatch terms from the transistors' samples |
| `tb/` | the counter's self-checking testbench around the model, its reset test, and the Icarus smoke test |
| `flow/` | the counter through the kit's stock OpenROAD flow (config.mk, constraint.sdc, counter_flow.tcl) |
| `benches/` | ngspice decks and command benches (doc/benches.rst), `benches/lib/` the measurement code |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | own tests, `tests/cases/` their inputs, `tests/faults/` the planted faults |
| `doc/` | datasheet, circuit, benches, design review, crossings, design notes (`doc/notes/`), plots and their scripts (`doc/plots/`) |

## Results

Every figure in the first table is from one whole `.ci/run` on a clean clone of commit
ffa786f on 2026-12-27 (1,745 s on 8 cores, 221 CPU minutes). The core (mirror, stages, park logic) is
simulated as extracted from its layout with wiring capacitance; the reference and the
output buffer are schematics. signoff/goolic.toml and signoff/ifc_core.toml both ended
SIGNOFF PASS: every row is met. signoff/pending holds the second range, a part of later
work that no row judges, and the CI run's CPU time, which lands either side of the
project's 200 minutes (195 minutes in the run of 7d4e1e7, which printed the same figures).
doc/datasheet.rst gathers the figures with their sources.

| row | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 70 C) | bench |
|---|---|---|---|---|---|
| R1 INL, end-point fit, 20 nA to 2 uA | <= 2 %FS | 0.13 % | 0.17 % | 0.26 % | inl |
| S1 INL stretch | <= 0.5 %FS | 0.13 % | 0.17 % | 0.26 % | inl |
| S2 INL at 1.0 V | <= 2 %FS | 0.18 % | 0.19 % | 0.20 % | inl at vdd = 1.0 |
| R2 frequency at 200 nA over 1.08 to 1.32 V | <= 3 % | 0.35 % | 0.09 % | 0.84 % | supply |
| R3 mismatch, 40 fixed seeds, 200 nA | within 10 %, all oscillate | | worst 3.03 %, all 40 oscillate | | mismatch |
| R4 first period after enable, 20 nA | <= 1.5 periods | 0.341-1.358 | 0.339-1.352 | 0.332-1.344 | startup (29 cases) |
| first period after enable, 200 nA (project row) | <= 1.5 periods | 0.343-1.353 | 0.340-1.349 | 0.344-1.362 | startup at iin = 200n (25 cases) |
| first period after enable, 2 uA (project row) | <= 1.5 periods | 0.359-1.359 | 0.352-1.377 | 0.350-1.351 | startup at iin = 2u (21 cases) |
| R5 supply current at 2 uA | <= 30 uA | 25.7 uA (parked 19.9 uA) | | | power |
| full scale at 2 uA | 9 to 11 MHz, tt only | 9.84 MHz | 7.95 MHz (informs) | 12.40 MHz (informs) | convert |
| code error of each of three windows | <= 1 count | 0.16 | 0.05 | 0.40 | convert |
| full-scale code in the product's window | <= 59,999 | 28,829 | 23,288 | 36,327 | convert |
| start-up of the reference and the ring | started | all started | all started | all started | bias_start (6 cases) |
| largest loop gain of the reference | <= -6 dB | -10.70 dB | -10.88 dB | -10.54 dB | bias_loop |
| core alone, frequency at 2 uA (ifc_core.toml) | 7 to 14 MHz | 9.84 MHz | 7.95 MHz | 12.39 MHz | core |
| R6 model against transistors, five currents | <= 2 % | 0.55 % | 0.67 % | 1.05 % | model |
| R7 counter bench, failed checks | 0 | 0 (3 listed misses at 0 A) | | | counter_bench |
| R7 outputs X or Z after reset | 0 | 0 | | | counter_reset |
| R7 worst slack at 50 MHz, slow and fast, 5 % derate, routed | > 0 ns | 0.121 ns (hold at fast; setup 16.38 ns at slow) | | | counter_flow |
| R7 routing and DRC violations of the routed counter | 0 | 0 | | | counter_flow |

The specification's start-up sentence names no current, while row R4 judges 20 nA, so
the project row startup_high_current (signoff/goolic.toml) holds the same limit at
200 nA and 2 uA. The startup bench's lowest ratios (0.33 to 0.36) come from a 2 or 5 ns
EN-low pulse at T/6. CLK shows a runt edge when EN returns while Y2 is still high, and
the bench counts it (doc/notes/startup_runt_clk_edge.md). The counter marks that window
not valid. The highest ratio is the long park's at 20 nA and 200 nA, and a 2 ns pulse's
just after RAMP2's release at 2 uA (tt and slow), where the ring must first be parked.

### Design targets

The design carries tighter targets than the rows. Every figure here is extracted (x):
the whole run above, except the stage's, which come from `signoff sim
signoff/goolic.toml stage --corner tt,slow,fast` on 2026-12-27 at commit 67ed34b.

| target | tt | slow | fast | met |
|---|---|---|---|---|
| INL <= 1 %FS at every corner | 0.13 x | 0.17 x | 0.26 x | yes |
| stretch INL <= 0.5 %FS | 0.13 x | 0.17 x | 0.26 x | yes |
| stage trip overshoot <= 15 mV at 2 uA | 12.7 x | 11.6 x | 14.2 x | yes |
| residual loop delay <= 0.4 ns at 2 uA | 1.02 x | 1.70 x | 0.79 x | no, by choice (below) |
| supply shift <= 1.5 % | 0.35 x | 0.09 x | 0.84 x | yes |
| mismatch, worst of 40 <= 5 % | | 3.03 x | | yes |
| start-up at 20 nA <= 1.35 periods in every case | 1.358 x | 1.352 x | 1.344 x | no (long park, below) |
| start-up at 200 nA and 2 uA <= 1.40 periods in every case | 1.359 x | 1.377 x | 1.362 x | yes |
| supply current <= 24 uA at tt | 25.7 x | | | no (below) |
| largest loop gain of the reference <= -10 dB | -10.70 x | -10.88 x | -10.54 x | yes |
| model against transistors <= 1 % | 0.55 | 0.67 | 1.05 | no at fast (below) |
| counter slack >= 5 ns at 50 MHz | | setup 16.38, hold 0.36 ns | setup 18.38, hold 0.12 ns | setup yes, hold no (below) |

- Residual delay. R_comp is sized for the least INL, not for a zero residual: the trip
  overshoot's delay falls as 1/sqrt(I), so a resistor that cancels all of it at full
  scale overcompensates every lower current. Longer R_comp lowered the residual and
  raised the INL (doc/notes/residual_delay_target.md).
- Supply current. Three attempts (doc/notes/supply_current_target.md): the hold current
  halved to 2.5 uA was kept; half a PL unit a stage and load units at 2 uA were dropped
  because they cost V_T matching and overshoot. Best figure 25.6 uA, 25.7 uA since the
  start-up change.
- Start-up at 20 nA. The long park ends its first period at 1.358, 1.352 and 1.344 T (tt,
  slow, fast), 0.01 to 0.02 T over the ideal 4/3, and the 1.35 target is missed at tt
  and slow by less than 0.01 T. At 2 uA the long park ends at 1.345 T at tt, 1.2 ns over
  4/3, so the park's release is fast (doc/notes/startup_full_scale_late_release.md).
  The 0.02 T at 20 nA, about 200 ns, lies in the first ramps after the park; it was not
  analysed further and no attempt was made on it. The row's limit (1.5) holds at every
  corner and crossing.
- Model agreement. The model's error is largest at fast, 1.05 % at 20 nA, where the model
  runs fast. At fast the ramp's slope per unit of input current also moves by about 1 %
  between the fit currents (the model bench's fit runs), which the model's form does not
  carry. Before the start-up change the same bench read 0.91 % at fast. The preset
  boost's PMOS leaks about 0.18 nA into each ramp at ff and 70 C (an operating point of
  the device alone), 0.9 % of 20 nA, which the model takes in only through its offset;
  how much of the 0.14 % it explains was not separated out.
- Counter slack. Setup meets 5 ns by far at both corners. Hold is the worst slack, 0.12
  ns at fast against the flow's hold margin of 0.1 ns; a 5 ns hold margin would put about
  5 ns of delay cells on every register-to-register path and buys nothing at 50 MHz.
- Stretch INL. Three recorded attempts (doc/notes/inl_stretch_attempts.md) brought the
  first cut's 0.80 / 0.60 / 1.05 % to the figures above.

### Schematic against extracted

The same benches on the schematics (`signoff sim signoff/goolic.toml BENCH --corner C
--schematic`, 2026-12-26, commit 7c60ac5) and on the extracted core (x: the whole run of
91618b9; the stage bench on 2026-12-25). Both predate the start-up change (the R_comp
bypass, the fast clear and the preset boost) and were not run again. The schematics carry no wiring since the core was
drawn, so their loop delay is shorter and R_comp, sized on the extracted core,
overcompensates them; that is most of the schematic's INL.

| figure | tt schematic | tt x | slow schematic | slow x | fast schematic | fast x |
|---|---|---|---|---|---|---|
| INL, %FS | 1.51 | 0.11 | stopped (1) | 0.14 | 1.48 | 0.22 |
| supply shift, % | 0.54 | 0.23 | 0.18 | 0.17 | 0.98 | 0.67 |
| start-up, worst of 29 | 1.341 | 1.361 | stopped (1) | 1.356 | 1.336 | 1.349 |
| supply current at 2 uA, uA | 23.9 | 25.6 | 19.3 | | 31.9 | |
| trip overshoot at 2 uA, mV | 7.8 | 12.5 | 7.8 | 11.5 | 8.6 | 14.0 |
| residual loop delay at 2 uA, ns | -1.29 | 1.35 | -1.16 | 2.19 | -1.11 | 0.97 |

(1) The transient stopped with "timestep too small" on the schematic
(doc/notes/schematic_slow_timestep_stops.md). The supply current row is judged at tt
only; the slow and fast schematic figures come from the same bench at those corners.

### The model

model/goolic_model.sv is a timed, real-number SystemVerilog model of the converter. The
input current is a real and EN and CLK are logic. Each stage integrates its copy of the
input on C up to V_T plus the trip overshoot, and the net loop delay t_d - R_comp C is
taken as charge that the ramp must gather, so one third of the period is

    T/3 = (C_VT + Q_OVERSHOOT sqrt(I_e / 1 uA)) / I_e + T_DELAY,   I_e = I + I_OFFSET

The ramps cross in the order 1, 3, 2, and CLK is high for the third after RAMP1's
crossing, so the first CLK edge after EN comes a third of a period later, as in the
transistors. EN low for any time parks the ring. Each stage draws its own threshold
error (SIGMA_VT, the C V_T term) and each mirror unit, the diode and the three copies
alike, its own current error (SIGMA_COPY) from the instance's SEED; SEED = 0 draws none.
The parameters are plain `parameter real` values, and their defaults are the typical
corner's terms and the slow corner's mismatch.

The model bench (command, benches/model.py) characterises the transistors at the corner
at four currents other than the five it compares: RAMP1's level when X2 trips gives V_T
and the overshoot's coefficient, RAMP1's slope against the input gives the offset
current, and the periods give C and the net delay. It then runs the model in Icarus at
20, 63.2, 200 and 632 nA and 2 uA and compares it with the transistors there
(doc/benches.rst, "The model"). A free fit of all four terms to the periods followed a
planted circuit fault, which is why the terms are measured
(doc/notes/model_free_fit_follows_fault.md).

| corner | C_VT | Q_OVERSHOOT | T_DELAY | I_OFFSET | fit error | err_pct (R6) |
|---|---|---|---|---|---|---|
| tt | 66.52 fC | 2.28 fC | -1.07 ns | 1.99 nA | 0.62 % | 0.55 % |
| slow | 82.13 fC | 2.49 fC | -1.02 ns | 1.55 nA | 0.66 % | 0.67 % |
| fast | 52.17 fC | 2.26 fC | -0.86 ns | 1.40 nA | 0.79 % | 1.05 % |

The mismatch terms come from the slow corner's 40 transistor samples, in which the
mismatch bench also prints every stage's trip level and every ramp's slope.
`make mismatch-sigma` reruns them, and model/mismatch_sigma.py on the whole run's 40
samples gives SIGMA_VT = 1.44 % (the trip level's sigma with the kit's cmim matching,
0.10 % for a 98 um2 capacitor) and SIGMA_COPY = 0.43 % (each mirror unit, from the
differences between the three ramps' slopes, less the capacitors' share). `make model-mismatch` runs 200 draws of the model.
The datasheet gives the results (doc/datasheet.rst).

### The counter's benches and flow

The counter bench (tb/goolic_counter_tb.sv, benches/counter_bench.tcl) lets the model
clock rtl/goolic_counter.sv at its product window of 96 cycles of 32.768 kHz. It checks
codes at five currents against f x window within one count, a dead clock, a clock that
stops mid-window and restarts, EN low at five places in and around a window (VALID as
the RTL defines it), an over-range clock that saturates and never wraps, and 0 A, a
converter clock slower than the bench clock. At 0 A the counter is outside its
one-count promise, and its code error is a listed miss (codes 27, 26, 26 against 29.14 counts of f x window with the model's present defaults, `make counter-bench` at commit 67ed34b). The reset test
(tb/goolic_counter_reset_tb.sv) counts the output bits that are X or Z after three kinds
of reset, with the converter clock running and dead.

`make flow` runs flow/counter_flow.tcl, which takes the counter through the kit's stock
OpenROAD flow (ORFS, platform ihp-sg13g2) with CORNERS = slow fast and the kit's own
Liberty files, then times the routed design one corner at a time with a 5 % derate and
counts every violation that the flow and the platform's minimal DRC deck report
(doc/benches.rst, "Counter flow"). The flow's `make lvs` fails as installed and is not
used.

| figure | value |
|---|---|
| worst setup slack, slow / fast | 16.38 / 18.38 ns |
| worst hold slack, slow / fast | 0.358 / 0.121 ns |
| worst_slack_ns (row counter_slack) | 0.121 ns |
| violations (row counter_violations) | 0 |
| cells, cell area | 434, 8,646 um2 |

The design target of 5 ns of slack is met by setup, not by hold (Design targets, above).

### Planted faults

Each is a patch in tests/faults/ whose first lines say that it is a deliberate test
bug, applied by signoff to a copy of the project.

| fault | slip | caught by | in the whole run |
|---|---|---|---|
| counter_saturation_lost | the counter's saturation term dropped from its count enable (RTL) | counter_bench | spec:counter_bench: 2 (at most 0) at tt |
| stage_load_on_input | the core's PL pin wired to IIN at the top level (goolic.spice), so the stages' loads copy the input | model_agreement | spec:model_agreement: 12.36 % (at most 2) at fast; 3 values from 7.984 to 12.36, 3 outside |
| startup_never_released | the reference's start-up release XMS2 with its gate on VSS (ifc_bias, a schematic) | supply_shift | spec:supply_shift: 21.39 % (at most 3) at slow; 3 values from 19.17 to 21.39, 3 outside |
| no_substrate_ties | the row blocks of the core drawn without their substrate-tie rows (layout script) | own LU.b check (make rules) | the command exited with 2 and printed 'own rules: FAIL (LU.b' |

### Scripts

The specification prefers Tcl. The command benches of the logic (benches/counter_*.tcl),
the flow script (flow/) and the model's mismatch runner are Tcl, run by tclsh and
OpenROAD. The analog benches' measurement code (benches/lib/, the command benches
benches/*.py) is Python, as it was from the first bench: it reads ngspice's waveform
files, fits lines and least squares with the standard library, and its tests run in
pytest. The layout script and the own rule checks are Python because KLayout's scripting
is Python or Ruby (below). The datasheet's plots (doc/plots/) are Python because they use
matplotlib, which `make plots` installs into a venv under build/.

### The drawn core

![ifc_core](doc/ifc_core_layout.png)

`make layout` runs `layout/ifc_core.py` in KLayout, which draws ifc_core from the kit's
KLayout PCells (library SG13_dev: nmos, pmos, cmim, rppd, ptap1, ntap1). We took this
route because the kit's PCells pass its DRC deck as drawn; the same devices from Magic's
Tcl generators failed it (Metal2 area at the contacts, contact bars of rppd, rppd
without its EXTBlock layer). The script is Python because KLayout's scripting is Python
or Ruby, not Tcl. It places devices from tables and draws straight wires to named
tracks; it has no router and writes no schematic. The core is 141.1 x 96.4 um, 13,602 um2.

- The mirror is one row of eight 3u/12u fingers and two dummies, common-centroid with
  the diode's fingers at the centre.
- One stage is drawn once and placed three times in one orientation, so the three sense
  NMOSs and their load chains sit side by side. The ramps reach the mirror over a bus of
  equal routes (132.9 um each outside the cells).
- Every row carries its substrate or well ties; the own check measures the farthest N+
  area from a tie. Ports are labelled on metal.

`make rules` runs `layout/own_rules.py` on the GDS: the latch-up rule LU.b (every N+
area within 20 um of a substrate tie) and the wide-metal spacing rules (Metal1 wider than
0.3 um at 0.22 um; Metal2 to Metal5 wider than 0.39 um at 0.24 um over a run above 1 um
and at 0.6 um where width and run pass 10 um; TopMetal2 wider than 5 um over 50 um at
5 um). It prints what it measured and fails on a layout that it cannot read. It is
Python because it reads the GDS with KLayout's module, the same one that draws it;
its tests (`tests/test_own_rules.py`) use small layouts with known answers
(`tests/cases/own_rules.txt`).

### Crossings

`make crossings` runs the benches that carry rows (inl, supply, startup, bias_start,
bias_loop, and the drawn core's own core bench) at the crossings of the specification's
ranges, outside CI: ff at 1.08 V and 70 C, ss with bcs passives, ff with wcs passives.
doc/crossings.rst holds the commands and the results, including the startup bench at
200 nA and 2 uA (highest 1.379 T, ss_bcs). Every row is met there. The worst INL of any
corner is the ff and wcs crossing's, 1.58 % against the 2 % row and over the 1 % target,
because R_comp C, 21 % long with wcs passives, overcompensates the fast transistors at
full scale and no longer empties within the hold.

## Commands

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog, KLayout and
Python 3:

    make convert IIN=200n     # the main job: the whole converter at the typical corner
    make check                # own tests, rule checks and `signoff run` on every configuration
    make layout               # build/gds/ifc_core.gds; make layout-png redraws the picture
    make rules                # own LU.b and wide-metal checks on the drawn core
    make sim BENCH=inl CORNER=tt   # one bench at one corner while designing
    make crossings            # the crossings configuration, outside CI
    make counter-bench        # the counter around the model in Icarus; counter-reset, its reset test
    make flow                 # the counter through the stock OpenROAD flow, timed at slow and fast
    make mismatch-sigma       # the model's mismatch terms from 40 transistor samples at slow
    make model-mismatch       # the model's INL and gain spread over 200 mismatch draws
    make drift                # gain at 0 and 70 C at each corner; make offset, the offset at 0 A
    make plots                # the datasheet's PNGs from a whole signoff run (PLOT_RUN=folder)

`make convert` runs the convert bench (transistors, the counter RTL in ngspice's
d_cosim) at the typical corner at the current given, and prints the clock frequency,
each window's code and its code error, the code that the product's window of 96 cycles
of 32.768 kHz gives (`fs_counts`), and the CPU time of the run. The bench compiles the
counter with its window shortened to 6 bench-clock cycles (the parameter
WINDOW_CYCLES, whose default is the product's 96), runs three windows and judges each
code against its own window. The counter needs its clock faster than the bench clock,
so `make convert` sets the bench clock to 0.75 of the expected converter clock. The
rows that signoff prints beside it are judged at 2 uA; at another current `full_scale`
reads "missed" and only informs. Runs on the extracted core at tt (2026-12-27, commit
67ed34b, with the three runs at once):

| IIN | bench clock | f_CLK | codes | code error | fs_counts | CPU minutes |
|---|---|---|---|---|---|---|
| 20 nA | 80.6 kHz | 109.5 kHz | 8, 8, 8 | 0.15, 0.15, 0.15 | 321 | 4.5 |
| 200 nA | 755.6 kHz | 1.006 MHz | 8, 8, 8 | 0.02, 0.02, 0.02 | 2,946 | 4.3 |
| 2 uA | 7.506 MHz | 9.840 MHz | 8, 8, 8 | 0.13, 0.13, 0.13 | 28,829 | 3.7 |

At 0 A the input is not dead. The sensing path's 500 Mohm sits across the mirror's
diode, so about 1.9 nA flows at tt and the ring runs at 9.51 kHz (offset bench, `make
offset`, extracted core, 2026-12-27; doc/notes/offset_zero_input.md). That is below the
product's 32.768 kHz bench clock, which the counter assumes its clock exceeds. In the
product's window f x window is 27.9 counts, and the counter reads a few counts fewer
(the counter bench's 0 A case, a listed miss, codes 27, 26, 26 against 29.14 counts of f x window). A code of a few tens, not 0,
therefore means no input. `make convert IIN=0` runs 6.4 us, in which the ring makes
no whole period; it says so, prints the three window codes (0), and prints no frequency
and no code error.

`make check` makes the layout, then starts `signoff run` on every configuration in
`signoff/` at once and runs the own tests (`tests/`, the counter's Icarus smoke test)
and `make rules` beside them. signoff/goolic.toml holds the long benches; the other
configurations run at the lowest priority and take the cores it leaves idle. Each run
writes its own log (`build/check/`), printed with its wall time as the run ends, and the
target fails if any run or test fails. doc/notes/ci_time_budget.md keeps the time of
each bench and corner.

The project needs `signoff`, the sign-off tool installed on this machine (read `signoff
help`). Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the list of rows not met
and of parts not built yet, each with its reason; CI prints that list.

CI (`.ci/run`) installs what the checks use, runs `make check` with an empty HOME, and
prints `signoff/pending` and the wall times.
