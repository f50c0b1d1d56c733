Design review
=============

Faults found in the plan before design work, each with the failing case, its severity,
the fix taken into the plan or the circuit, and the test or run that covers it. The
first round is the plan's review ("Design review of the architecture (first round)");
the second round (SR) came from a later reading of the plan and the specification.
Neither round simulated anything; the figures in the cases are hand estimates, and the
covering runs below give the measured ones. A part not built yet is named as such, and
its case is on the pending list (signoff/pending). The third round (RV) read the landed
first cut; its table follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR-1
     - tt and fast, 2 uA: the sense NMOS must pull the charge of X down with a current
       that starts at zero, so the ramp overshoots V_T by 20-28 mV, growing like
       sqrt(I); INL near 2% before extraction, and the plan budgeted INL at 10 MHz
       while allowing 17 MHz at fast.
     - serious (R1)
     - I_L 5-10 uA from the reference, small C_X, regeneration on X (a switched load
       unit), small sense NMOS; INL budgeted at the fast corner's full scale.
     - inl bench at every corner on the extracted core (0.10 / 0.14 /
       0.22 %, tt / slow / fast, whole CI run of 36f71d0); stage bench prints t_d
       and overshoot at 2 uA (extracted core, 2026-12-25: 5.0 / 6.5 / 4.2 ns and 12.5 /
       11.5 / 14.0 mV, inside the 15 mV budget; doc/notes/inl_stretch_attempts.md).
   * - DR-2
     - tt, 2 uA: a compensation resistor in series with the discharge NMOS slows the
       reset too, so it buys only ~0.3 R C of the delay.
     - serious (R1)
     - R_comp (rppd) between the cmim's bottom plate and VSS, discharge NMOS directly
       on RAMP; C discharges through R_comp within the hold at fast full scale.
     - inl at every corner; stage bench prints the ramp's start level and the cap's
       residual voltage at release. R_comp is 36 kohm under 147 fF (5.3 ns by the kit's
       typical values, 3.7 ns effective in the stage bench at tt), within the hold at
       the fast corner's full scale; at the ff transistor, wcs passive crossing it is
       not, and that crossing's INL is the worst seen, 1.76 % (doc/crossings.rst).
   * - DR-3
     - tt, 200 nA, EN high while VDD ramps (or the input returns from 0 A): all three
       ramps are released together and run in phase at three times the frequency.
     - serious (R4, main function)
     - PARK latch in ifc_core: set when X1, X2 and X3 are low together, cleared only in
       the parked state (see SR-1).
     - bias_start bench: VDD ramps of 10 us, 1 ms and 1 us with EN high, 0 A to 200 nA
       with EN high, and 2 uA started in phase; every case started at every corner,
       period within 0.18 % of the EN-started one (whole CI run of 36f71d0).
   * - DR-4
     - tt, 20 nA, EN low for 1 us while RAMP1 is above V_T: the ring does not park
       within T/3 and the first period ends at 1.57 T after enable.
     - serious (R4)
     - PARK also presets RAMP2 high through a PMOS, so the ring parks in nanoseconds;
       the three stages stay identical (RST and PRE on each, unused ones tied off).
     - startup bench: a long PARK and EN-low pulses of 2 ns to 5 us at four ring
       phases, first_period_ratio printed for each (highest 1.361 / 1.356 / 1.349, tt / slow / fast,
       see RV-1).
   * - DR-5
     - EN high, 2 uA; the input reverses or EN falls mid-window: the converter clock
       stops with the synchronised window high, and a hand-back of the count goes
       stale or never comes.
     - serious (R7, main function)
     - Gray-coded gated counter read by the bench-clock domain at a fixed time after
       the window closes, then cleared asynchronously before the next window; nothing
       is handed back.
     - counter_bench (tb/goolic_counter_tb.sv, the model clocking the counter at its
       product window): dead clock, clock stopping mid-window and restarting two windows
       later, EN low at four places, over-range clock, 0 A; counter_reset (no X or Z
       after reset, clock running and dead); the Icarus smoke test in `make test`.
   * - DR-6
     - tt, 2 uA: each falling X kicks the shared PL; PL recovers slower than a trip, so
       V_T depends on the current (+0.3-0.7% FS of INL). A bench that feeds PL from an
       ideal source hides it.
     - serious (R1)
     - PL decoupled to VDD by a cap_cmim of at least 2 pF inside ifc_bias; every bench
       runs ifc_bias as transistors.
     - inl bench (ifc_bias as transistors at every corner); the core alone
       (signoff/ifc_core.toml, core bench) runs with ifc_bias as a schematic too.
   * - DR-7
     - every corner: a full-scale code read from a 3 MHz bench window passes any limit
       whatever the real full scale.
     - minor (main function)
     - fs_counts = f_CLK(2 uA) x 96 / 32768 Hz, the window constant read from the RTL,
       as product code with a known-answer test.
     - full_scale_counts row; tests of fs_counts and of the RTL's window line.
   * - DR-8
     - 2 uA: a counter that counts one edge too many passes one window whenever the
       true count rounds down.
     - minor (main function)
     - the convert bench runs at least three windows, whose phases drift against the
       ring, and prints code_err for each.
     - conversion row at every corner; counter_bench; [[fault]] counter_saturation_lost
       (the saturation dropped, so an over-range window wraps), caught by
       counter_bench.
   * - DR-9
     - tt: a beta multiplier carries its current in two branches plus start-up,
       about 2.2 uA, not the 1.5 uA budgeted.
     - minor (R5)
     - reference budget 2.5 uA.
     - supply_current row (power bench: 25.6 uA at tt, extracted core; the reference
       draws about 2 uA).
   * - DR-10
     - slow, 200 nA, 40 samples, each with its nominal: 80 transients could take a
       large part of the CI time.
     - minor (CI)
     - the mismatch bench averages 5 whole periods; the convert bench clock is at least
       3 MHz; CI prints the wall time of each configuration.
     - .ci/run prints the wall time of each configuration; the 40 samples share one
       nominal run and took 24.5 run-minutes in all in run B of
       doc/notes/ci_time_budget.md (see RV-9).
   * - DR-11
     - tt: C sized as I / (3 f V_T) ignores t_d and gives a full scale near 8.9 MHz.
     - minor (main function)
     - C = (1/(3 f_FS) - t_d) I_FS / V_T, with the parasitics on RAMP counted.
     - full_scale row (convert bench at tt).
   * - SR-1
     - VDD rises with EN high and 2 uA in: the ramps start in phase and set the latch,
       but a clear on Y3 high (the inverse of X3) becomes true one inverter delay
       later, so the latch can drop PARK before RAMP2 is preset and the ring stays in
       phase.
     - serious (main function)
     - the latch is cleared only in the parked state, X1 high, X2 high and X3 low,
       which can never hold together with its set (X1, X2, X3 all low).
     - bias_start bench, case at 2 uA with the three ramps started in phase from a
       1 us supply ramp (tt: started, period within 0.01 % of the EN-started one). The
       park memory starts set at power-up there, so the set decode is not what parks
       the ring; see RV-3.
   * - SR-2
     - 20 nA: RAMP passes V_T at 0.14 mV/ns; thermal noise on X (~7 mV rms) can
       reverse X while the inverter sits at its threshold and add clock edges, which
       no transient shows since ngspice's devices are silent in transient.
     - serious (main function)
     - regeneration in every stage: Y high switches off part of I_L, for at least
       5 mV of hysteresis at the sense gate, checked against a .noise estimate.
     - noise bench (no row, tt, 2026-12-26, commit 01c23d2): hysteresis 82.6 mV at the
       sense gate against 0.355 mV rms of noise referred to it at the trip point (a run
       on 2026-12-25 gave 55.8 mV against 0.42 mV). The first cut's stage gave 50-66 mV
       against 0.50-0.54 mV at the three corners (scratch runs of the same deck); the
       present stage was not run at slow and fast. An estimate from .noise at one bias
       point; no noise-driven transient is run (doc/notes/noise_estimate.md).
   * - SR-3
     - R1 asks for the extracted core, but the rows are judged on schematics; a drawn
       core with more capacitance on X could miss 2% while every row passes.
     - serious (R1)
     - the inl bench runs on the extracted core at all three corners against the 2%
       limit.
     - signoff/goolic.toml simulates ifc_core as extracted (parasitics "c") in every
       bench, R1 included; signoff/ifc_core.toml checks DRC, LVS, PEX and the core alone
       at three corners (SIGNOFF PASS).
   * - SR-4
     - EN rises halfway through a window: the count is half the right one and is
       marked valid; an EN-low pulse inside a window also loses counts.
     - serious (main function)
     - EN goes to the counter; EN low at any time sets a flag asynchronously, cleared
       only at a window's start with EN high, and that flag keeps VALID low for the
       window's result.
     - counter smoke test in Icarus: EN low for 50 ns mid-window and over a window's
       start (valid low), EN low in the gap only (valid high); counter_bench, with the
       model parked and restarted by EN at five places in and around a window.

Review of the landed first cut (RV)
-----------------------------------

The circuit, the benches and their waveforms were read as they landed; RV-1 was
confirmed in a simulation at tt, the others found by reading. Unless a row names another
run, its figures come from the whole `.ci/run` of commit 626ceb3 on 2026-12-26, on the
extracted core (the same figures as the run of 36f71d0); scratch copies carried the
planted faults, and the notes named below hold the details.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - RV-1
     - tt, 20 nA: EN low for 5 ns at T/6 after a CLK edge ends the first period at
       1.61 T (10 ns: 1.54 T), because PARK lasted only while EN was low and the ring
       restarted half parked.
     - serious (R4)
     - EN low also sets the park memory, which clears only in the parked pattern with
       EN high, so a park once begun completes and empties RAMP1, through the R_comp
       bypass (RV-12), even when the pattern is already there
       (doc/notes/startup_short_park_ramp1.md).
     - startup bench, 29 cases: a long park and EN-low pulses of 2, 5, 10, 20 ns and
       0.1, 1, 5 us at T/6, T/2, 5T/6 and just after RAMP2's release, each timed from
       the ring's own edges. Highest first_period_ratio 1.361 / 1.356 / 1.349 (tt / slow / fast), the
       long park's. The lowest, 0.345 / 0.346 / 0.335, is a 2 ns pulse at T/6, whose restart is
       whole but whose CLK shows a runt edge as EN returns
       (doc/notes/startup_runt_clk_edge.md).
   * - RV-2
     - a failed `meas` kept the previous case's edge, so a ring that never restarted
       printed -1.5 to -2.3 and passed; a transient that stopped short did the same, and
       the pulses were scheduled from an earlier run's timing.
     - serious (R4)
     - the EN sequence runs in d_cosim (benches/startup_enable.sv) and places every
       pulse from CLK's own edges; the post script (benches/lib/post_startup.py) fails
       the run unless every pulse has its width and phase, every restart gives two CLK
       rises and the sequence reaches DONE; it prints the 29 ratios and cases = 29.
     - a scratch copy with PARK held high after the first pulse fails the run at tt
       (doc/notes/startup_held_park.md); tests/test_post_startup.py (known ratios, a
       ring that stays parked, a transient cut short, wrong width or phase, garbled and
       missing files).
   * - RV-3
     - no bench reached the in-phase state with the park memory clear, so a broken set
       decode passed every bench.
     - serious (DR-3, main function)
     - bias_start case inphase_2u: .ic with the ramps at 0, X1..X3 and QN high, EN high,
       2 uA; it prints the least QN before its window (qn_min) and whether the decode
       set the memory. On the extracted core that start breaks up before the decode
       fires, so case tripped_2u starts in the pattern that the decode reads (ramps at
       0.6 V, X1..X3 low, QN high, EN high, 2 uA) and asks that the decode set the
       memory.
     - both cases start at every corner in the whole run. With the deliberate test bug
       tests/faults/set_decode_broken.patch (XQS's gate on ENB, in the schematic and in
       the drawing script) on a copy, `signoff sim signoff/goolic.toml bias_start
       --corner C` on the extracted core gives qn_min 1.178 / 1.058 / 1.292 V for
       tripped_2u, which fails, and the row bias_startup is missed at tt, slow and fast
       (2026-12-26, doc/notes/bias_start_inphase_decode.md).
   * - RV-4
     - the 1 ms supply ramp was left out of bias_start; its transient stalled near
       VDD = 0.48 V.
     - serious (start-up row)
     - the sensing path's sink saturates as a subthreshold NMOS does (no current at
       0 V), so no junction is needed on IIN. The stall came from that junction: the
       kit's dantenna reverse current steps from 0.23 pA to 37 pA at 78 mV, which IIN
       crosses on the ramp (doc/notes/bias_start_ramp_1m_stall.md). The 1 ms ramp runs
       at 20 nA, where the step bound allows 14 ns.
     - bias_start, every case started at tt, slow and fast, ramp_1m included; row
       bias_startup met, its pending row removed.
   * - RV-5
     - the reference's stability was not shown.
     - serious (bias_stability)
     - bias_loop command bench: breaks ifc_bias in the simulated netlist at the gate of
       its PMOS copy on PL (1 GH to DC, 1 F to the AC source), keeps a replica of that
       device as PL's load, and sweeps .ac 1 Hz-10 GHz around the whole converter
       parked. The reference went to K = 32 units for the -10 dB target
       (doc/notes/bias_loop_gain_k16.md).
     - bias_stability row: peak_gain_db -10.70 / -10.88 / -10.54 dB (tt / slow / fast), at DC;
       tests/test_loopgain.py.
   * - RV-6
     - slow, 2 uA: a ramp keeps charging through its hold, so its mirror copy leaves
       saturation and kicks IIN; the comments checked V_T only.
     - minor (R1, R2)
     - the comments of spice/ifc_mirror.spice name the hold and the kick; the inl and
       supply rows include the effect.
     - stage bench (extracted core, 2026-12-25): IIN's excursion at the next crossing
       0.21 / 0.32 / 0.16 mV (tt / slow / fast), beside the least V_SD of a copy while
       its ramp times.
   * - RV-7
     - at 0 A the README was silent, the counter's smoke test ran only clocks faster than
       the bench clock, and `make convert IIN=0` printed fs_mhz = 0 for a ring too slow
       to measure in its run.
     - minor (main function)
     - the README and the datasheet give what 0 A reads in the product's window (the
       500 Mohm feeds about 1.9 nA, the ring runs at 9.66 kHz at tt, f x window is 28.3
       counts); the smoke test and the counter bench add a converter clock slower than
       the bench clock; `make convert IIN=0` says that no whole period fell in its run
       and prints no frequency.
     - offset bench at 0 A at three supplies and corners (`make offset`,
       doc/notes/offset_zero_input.md); counter_bench's 0 A case (the model at 0 A, code
       error listed); Icarus smoke test in `make test`; tests/test_convert_at.py.
   * - RV-8
     - parked, the IP still draws most of its running current.
     - minor (battery use)
     - measured and reported; a low-power park is later work.
     - power bench prints idd_parked_ua from the transient (0.5-0.9 us parked, 2 uA in):
       19.9 uA at tt, against 25.6 uA running.
   * - RV-9
     - CI took 37 min on schematics, the convert bench 22-24 min a corner after inl and
       mismatch, and the configurations ran one after another.
     - minor (CI)
     - convert runs three windows of 6 bench-clock cycles (WINDOW_CYCLES overridden,
       the product's 96 unchanged); the configurations run at once, the lesser ones at
       the lowest priority; the time-step bound is C x 3 mV / I after a recorded study;
       the inl and supply benches stop sooner, the mismatch bench simulates each
       corner's nominal once, bias_start runs its cases in four groups and supply its
       three supplies at once.
     - .ci/run prints each configuration's wall time: 1,608 s for the whole run
       (doc/notes/ci_time_budget.md, doc/notes/timestep_study.md).
   * - RV-10
     - `make convert` took about 30 CPU minutes at low currents.
     - minor (main job)
     - the bench clock scales with the current and the windows are short.
     - `make convert` at 20 nA, 200 nA and 2 uA: 4.6, 4.2 and 3.8 CPU minutes on the
       extracted core with windows of 6 cycles (README).
   * - RV-11
     - once the core is drawn, a planted slip in spice/ifc_stage.spice or
       ifc_mirror.spice never reaches the extracted netlist, so its fault would pass.
     - minor (faults)
     - the circuit fault sits in a block that stays a schematic, and the layout fault
       patches the drawing script, whose build reruns it.
     - [[fault]] startup_never_released (signoff/goolic.toml): XMS2's gate on VSS in
       ifc_bias; supply_shift fails at every corner (21.5 % at slow in a scratch run).
       [[fault]] no_substrate_ties (signoff/ifc_core.toml): the rows drawn without
       their tie rows; `make rules` prints "own rules: FAIL (LU.b". [[fault]]
       stage_load_on_input (signoff/goolic.toml): the core's PL pin wired to IIN in
       spice/goolic.spice, so each stage's load copies the input and V_T grows as
       log I, which the model's V_T + k sqrt(I) cannot follow; model_agreement reads
       8.4 to 13.1 % at the three corners in the whole run of 91618b9
       (doc/notes/model_free_fit_follows_fault.md). [[fault]] counter_saturation_lost:
       counter_bench reads 2 failures. Each caught in the whole run of 91618b9.
   * - RV-12
     - 2 uA, long park: first period 1.78 T; a slow clear held RAMP1 30 ns.
     - serious
     - R_comp bypass while reset, fast clear, preset boost.
     - startup_high_current, 200 nA and 2 uA, every corner: at most 1.377 T (CI run of ffa786f).
   * - RV-14
     - slow, 2 uA: IIN at 0.38 V, below the datasheet's 0.5-0.9 V.
     - serious (interface)
     - datasheet: pin voltage per corner; noise and mismatch estimates state their omissions.
     - startup's parked operating point, CI run of ffa786f.
