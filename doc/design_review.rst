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
     - inl bench at every corner (schematic: 0.80 % tt, 0.60 % slow, 1.05 % fast);
       stage bench prints t_d and overshoot at 2 uA (tt: 5.4 ns, 31 mV, over the 15 mV
       budget). Extracted core: not built yet (pending).
   * - DR-2
     - tt, 2 uA: a compensation resistor in series with the discharge NMOS slows the
       reset too, so it buys only ~0.3 R C of the delay.
     - serious (R1)
     - R_comp (rppd) between the cmim's bottom plate and VSS, discharge NMOS directly
       on RAMP; C discharges through R_comp within the hold at fast full scale.
     - inl at every corner; stage bench prints the ramp's start level and the cap's
       residual voltage at release (tt: 40 mV and 1.4 mV; R_comp C = 2.8 ns, capped by
       the hold at fast full scale).
   * - DR-3
     - tt, 200 nA, EN high while VDD ramps (or the input returns from 0 A): all three
       ramps are released together and run in phase at three times the frequency.
     - serious (R4, main function)
     - PARK latch in ifc_core: set when X1, X2 and X3 are low together, cleared only in
       the parked state (see SR-1).
     - bias_start bench: a VDD ramp of 10 us with EN high, 0 A to 200 nA with EN high,
       and 2 uA started in phase; period within 5% of the EN-started one (tt: all three
       within 0.01 %). The 1 ms ramp is left out of the run (the transient stalls) and
       stands in the pending list.
   * - DR-4
     - tt, 20 nA, EN low for 1 us while RAMP1 is above V_T: the ring does not park
       within T/3 and the first period ends at 1.57 T after enable.
     - serious (R4)
     - PARK also presets RAMP2 high through a PMOS, so the ring parks in nanoseconds;
       the three stages stay identical (RST and PRE on each, unused ones tied off).
     - startup bench: a long PARK and EN-low pulses of 0.1, 1 and 5 us at three ring
       phases, first_period_ratio printed for each (tt: 1.334-1.340).
   * - DR-5
     - EN high, 2 uA; the input reverses or EN falls mid-window: the converter clock
       stops with the synchronised window high, and a hand-back of the count goes
       stale or never comes.
     - serious (R7, main function)
     - Gray-coded gated counter read by the bench-clock domain at a fixed time after
       the window closes, then cleared asynchronously before the next window; nothing
       is handed back.
     - counter smoke test in Icarus (dead clock, clock stopping mid-window, EN low
       mid-window, over-range clock); the self-checking counter bench and reset test
       are not built yet (pending).
   * - DR-6
     - tt, 2 uA: each falling X kicks the shared PL; PL recovers slower than a trip, so
       V_T depends on the current (+0.3-0.7% FS of INL). A bench that feeds PL from an
       ideal source hides it.
     - serious (R1)
     - PL decoupled to VDD by a cap_cmim of at least 2 pF inside ifc_bias; every bench
       runs ifc_bias as transistors.
     - inl bench (ifc_bias as transistors at every corner); the core-alone row of the
       drawn core is not built yet (pending).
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
     - conversion row at every corner; the planted logic fault is not built yet
       (pending).
   * - DR-9
     - tt: a beta multiplier carries its current in two branches plus start-up,
       about 2.2 uA, not the 1.5 uA budgeted.
     - minor (R5)
     - reference budget 2.5 uA.
     - supply_current row (power bench: 24.0 uA at tt; the reference draws 2.0 uA).
   * - DR-10
     - slow, 200 nA, 40 samples, each with its nominal: 80 transients could take a
       large part of the CI time.
     - minor (CI)
     - the mismatch bench averages 5 whole periods; the convert bench clock is at least
       3 MHz; CI prints the wall time of each configuration.
     - .ci/run prints the wall time of each configuration (2,196 s for the whole
       signoff run on 8 cores, of which the three convert corners take about 24 min).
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
     - noise bench (no row): hysteresis 57 mV at the sense gate against 0.50 mV rms of
       noise referred to it at the trip point (tt; 50-66 mV against 0.50-0.54 mV at the
       three corners, scratch runs of the same deck). An estimate from .noise at one bias
       point; no noise-driven transient is run.
   * - SR-3
     - R1 asks for the extracted core, but the rows are judged on schematics; a drawn
       core with more capacitance on X could miss 2% while every row passes.
     - serious (R1)
     - the drawn core's configuration will carry the inl bench on the extracted core
       at all three corners against the 2% limit; R1 stays pending until it passes.
     - not built yet: the drawn core and its configuration (pending).
   * - SR-4
     - EN rises halfway through a window: the count is half the right one and is
       marked valid; an EN-low pulse inside a window also loses counts.
     - serious (main function)
     - EN goes to the counter; EN low at any time sets a flag asynchronously, cleared
       only at a window's start with EN high, and that flag keeps VALID low for the
       window's result.
     - counter smoke test in Icarus: EN low for 50 ns mid-window and over a window's
       start (valid low), EN low in the gap only (valid high).

Review of the landed first cut (RV)
-----------------------------------

The circuit, the benches and their waveforms were read as they landed; RV-1 was
confirmed in a simulation at tt, the others found by reading. The covering runs are
`signoff sim` of each bench alone at tt, slow and fast on 2026-12-25, and scratch copies
where a fault had to be planted; the notes named below hold the details.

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
       EN high (spice/ifc_core.spice), so a park once begun completes.
     - startup bench, 29 cases: a long park and EN-low pulses of 2, 5, 10, 20 ns and
       0.1, 1, 5 us at T/6, T/2, 5T/6 and just after RAMP2's release, each timed from
       the ring's own edges: first_period_ratio 1.252-1.340 tt, 1.249-1.339 slow,
       1.260-1.335 fast. Pulses of 2-10 ns at 5T/6 give the low ends: the ring already
       stands in the parked pattern there, the park lasts ~2.5 ns, and C1 keeps part of
       its charge through R_comp (doc/notes/startup_short_park_ramp1.md; a short first
       period, no circuit change made).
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
       2 uA.
     - the case starts at tt, slow and fast (period within 0.007 % of the EN-started
       one), but a scratch copy with XQS's gate tied to VSS passes it too: the in-phase
       state breaks up within one cycle without the decode (tt, slow, fast at 2 uA; tt
       at 200 nA and 20 nA). Open: the decode has no covering test
       (doc/notes/bias_start_inphase_decode.md).
   * - RV-4
     - the 1 ms supply ramp was left out of bias_start; its transient stalled near
       VDD = 0.48 V.
     - serious (start-up row)
     - the sensing path's sink saturates as a subthreshold NMOS does (no current at
       0 V), so no junction is needed on IIN. The stall came from that junction: the
       kit's dantenna reverse current steps from 0.23 pA to 37 pA at 78 mV, which IIN
       crosses on the ramp (doc/notes/bias_start_ramp_1m_stall.md). The 1 ms ramp runs
       at 20 nA, where the step bound allows 14 ns.
     - bias_start, every case started at tt, slow and fast (ramp_1m period within
       0.04 % of the EN-started one); row bias_startup met, pending row
       bias_start_ramp_1m removed.
   * - RV-5
     - the reference's stability was not shown.
     - serious (bias_stability)
     - bias_loop command bench: breaks ifc_bias in the simulated netlist at the gate of
       its PMOS copy on PL (1 GH to DC, 1 F to the AC source), keeps a replica of that
       device as PL's load, and sweeps .ac 1 Hz-10 GHz around the whole converter
       parked.
     - bias_stability row: peak_gain_db -9.45 tt, -9.60 slow, -9.31 fast, at DC
       (limit -6 met; the -10 dB design target missed by 0.4-0.7 dB); a DC check at tt
       (1 mV on the broken gate moved PL by 0.338 mV against 0.337 from .ac);
       tests/test_loopgain.py.
   * - RV-6
     - slow, 2 uA: a ramp keeps charging through its hold, so its mirror copy leaves
       saturation and kicks IIN; the comments checked V_T only.
     - minor (R1, R2)
     - the comments of spice/ifc_mirror.spice name the hold and the kick; the inl and
       supply rows include the effect.
     - stage bench: least V_SD of a copy while its ramp times 778 / 613 / 942 mV
       (tt / slow / fast), ramp peak in the hold 784 / 849 / 696 mV, IIN at the next
       crossing 0.25 / 0.88 / 0.20 mV from its parked value.
   * - RV-8
     - parked, the IP still draws about 16 uA.
     - minor (battery use)
     - measured and reported; a low-power park is later work.
     - power bench prints idd_parked_ua from the transient (0.5-0.9 us parked, 2 uA
       in): 21.15 uA at tt, against 24.04 uA running.

