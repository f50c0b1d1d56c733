Benches
=======

Every bench drives the converter from the same sensing path and loads CLK as the product
does. The analog blocks are transistors, and the core is the extracted one wherever
signoff simulates the drawn cell. signoff runs a bench once for each corner of its
configuration, from the project's root, with the corner's header in front of the deck. A deck bench is a plain
ngspice deck, and its post script turns the written waveforms into figures. A command
bench is a Python script that writes its own decks, runs ngspice and prints its figures.

.. list-table::
   :header-rows: 1
   :widths: 14 22 24 40

   * - bench
     - files
     - row
     - what it simulates
   * - convert
     - convert.sp, post_convert.py, convert_at.py
     - full scale, conversion, full-scale code
     - whole circuit with the counter RTL, three short windows
   * - inl
     - inl.sp, post_inl.py
     - R1, S1, S2
     - frequency at seven currents, 20 nA to 2 uA
   * - supply
     - supply.sp, supply.py
     - R2
     - frequency at 200 nA on three supplies
   * - power
     - power.sp, post_power.py
     - R5
     - supply current at 2 uA, running and parked
   * - startup
     - startup.sp, startup_enable.sv, post_startup.py
     - R4, startup_high_current
     - first period after a long park and up to 28 EN-low pulses, at 20 nA, 200 nA and 2 uA
   * - bias_start
     - bias_start.sp, bias_start.py
     - start-up
     - start-up of the reference and the ring with EN high
   * - mismatch
     - mismatch_body.sp, mismatch.py
     - R3
     - one fixed-seed sample against its corner's nominal
   * - model
     - model.sp, model.py, model_freq.sv, lib/modelfit.py
     - R6
     - characterisation, the fit, and the model against the transistors
   * - counter_bench, counter_reset
     - counter_bench.tcl, counter_reset.tcl, tb/
     - R7
     - the counter around the model in Icarus, and its reset test
   * - counter_flow
     - flow/counter_flow.tcl, flow/counter_sta.tcl
     - R7
     - the counter through the stock OpenROAD flow, timed at slow and fast
   * - bias_loop
     - bias_loop.py, lib/loopgain.py
     - stability
     - loop gain of the reference
   * - stage
     - stage.sp
     - none
     - design figures of one stage at 2 uA
   * - noise
     - noise.sp
     - none
     - noise at the sense node against the hysteresis
   * - core
     - core.sp
     - core_full_scale
     - frequency at 2 uA with the core as drawn
   * - drift, offset, startup_wave
     - drift.sp, offset.sp, startup_wave.sp, lib/post_drift.py, lib/post_offset.py
     - none
     - the datasheet's gain drift, offset at 0 A and start-up waveform
   * - timestep
     - timestep.sp
     - none
     - frequency against the time-step bound

Common parts
------------

The benches share these parts unless their own section says otherwise.

- The sensing path is an ideal current sink in parallel with the source's 500 Mohm and
  2 pF on IIN.
- EN comes from a voltage source with a 1 ns edge through 1 kohm. The operating point is
  solved with EN low and the input current flowing, so the input settles parked before
  EN rises.
- CLK is loaded with the counter's clock pin (the kit's sg13g2_buf_2) and 50 fF of
  wiring. The buffer has its own supply, so its current stays apart from the IP's.
- The decks include spice/goolic.spice, the level above the cells, and the kit's
  standard-cell netlist for the buffer.

Time step
~~~~~~~~~

The transient's largest step is tied to the ramp slope, max step = k x C x 1 mV / I with
C = 140 fF, so a ramp moves at most k mV between time points. We use k = 3 in the
convert, inl, supply, power, mismatch and bias_start benches (0.21 ns at 2 uA). It is the
largest bound that moved f by less than 0.05 % and never stopped the solver from 20 nA to
4 uA at the three corners (note "Time-step study: frequency against the transient's step
bound", doc/notes/timestep_study.md). The startup and core benches use k = 2. 0 A is
bounded as 20 nA. Because the bound scales with 1/I, every current costs
about the same number of time points a period.

The inl, supply, mismatch, model, power and core benches stop a set number of the ring's own
periods after its second CLK rise. The deck halts the transient at the first rise, the
next fall and the second rise (``stop when v(clk) > 0.6``, ``resume``), takes the period
from the first two rises, and halts again with ``stop when time > T_END``, a few tenths
of a period after the last rise it needs. CLK swings rail to rail, so 0.3 and 0.6 V
mark its edges at every supply. The transient's own stop time only ends a ring that
stalls, and is sized generously from 2.6e-13 s A a period (130 ns at 2 uA), which covers
the slow corner's 2.4e-13 s A at 2 uA. Stop times predicted from 2.6e-13 s A ran the fast
corner for up to 1.6 times the periods it needed.

The benches run with reltol=1e-4, method=gear and chgtol=1e-16. Without the tighter
charge tolerance the whole circuit's transient stopped now and then with "timestep too
small" during a stage's trip (notes "Convert bench: long whole-circuit transients stop
with 'timestep too small'", doc/notes/convert_timestep_too_small.md, and "Transient stops
with 'timestep too small' on node iin", doc/notes/tran_timestep_iin.md).

With any XSPICE device in a deck, ngspice lowers trtol to 1, which only adds time points.
The convert and startup decks, whose XSPICE devices are digital, set xtrtol=7 to keep
ngspice's usual truncation-error control for the analog part.

Convert
-------

The convert bench runs the whole circuit at 2 uA with the counter RTL in d_cosim and
reads three short windows. The converter as transistors drives its CLK load, and the
buffer's output clocks the counter through 5 fF of clock tree after the pin.

The counter (rtl/goolic_counter.sv) runs as itself in d_cosim, between adc_bridge and
dac_bridge models with explicit 1 ps delays. Its inputs are clk_ref, rst_n, clk_cco and
en, and its outputs count[15:0] (MSB first) and valid. The deck compiles it with Icarus
into its run folder, with its window shortened to ``.param window`` bench-clock cycles
(10), while the product's 96 stays the RTL default. The deck echoes the length it
compiled (``convert_window N``), and the post script judges each code against that
window. The outputs come back as 0 and 1 V levels. An unknown bit reads 0.5 V and makes
the code fractional.

The bench clock is 6 MHz, from a voltage source with 1 ns edges through 1 kohm into 5 fF
of pin. The counter's reset is driven the same way. It is low, with a falling edge at
5 ns, and is released at trst. The counter needs its clock faster than the bench clock,
and CLK runs at 8.3-12.3 MHz over the corners at 2 uA.

.. list-table:: Windows at 2 uA
   :header-rows: 1

   * -
     - tt
     - slow
     - fast
   * - CLK edges in a window of 6 cycles (1 us)
     - 10
     - 8
     - 12.6
   * - CLK periods in a window period of 14 cycles (window and gap)
     - 23.3
     - 18.8
     - 29.5

The windows therefore meet the ring at drifting phases. The run goes as follows:

1. EN is low (PARK) at the operating point, with the input current flowing.
2. EN rises at 0.3 us.
3. The counter's reset is released after 0.45 us, half a bench-clock cycle before an
   edge, so the post script can tell which edge the counter starts on.
4. The transient covers three windows with their gaps of 8 cycles after the reset, and
   two cycles of the reset synchroniser. This is 7.8 us at 6 MHz and 2 uA (9.8 us with
   the windows of 10 cycles used until 2026-12-26, which made the bench part of the
   whole run's tail).

``.param iin`` sets the input current and ``.param fref`` the bench clock, so the deck
runs at another current as it is.

The post script (benches/lib/post_convert.py) reads convert.dat (time, v(clk),
v(clkref), v(rstn), v(code), v(valid)) and run.log from the run folder.

- The bench window comes from the ``convert_window N`` line, and a missing or garbled
  line fails. The counter's gap, read and clear times and the product's window (the
  default of WINDOW_CYCLES) are read from the RTL.
- The reads are counted in bench-clock edges from the release of the counter's reset.
  The reset synchroniser lets the sequencer go on the second edge after the release, in
  its clear phase (window + clear). The window opens gap - clear edges later and is read
  window + read edges after it opens. The reset must not be released within 0.1 of a
  bench-clock cycle of an edge.
- VALID must first rise at the first read. Otherwise the counter ran another window
  than the deck says, and nothing is judged. The k-th read follows k window periods
  later.
- Each read's code and VALID are sampled half a bench-clock cycle after its edge. Every
  change of the code must come within a quarter cycle after a read, every code must be a
  whole 16-bit number, and VALID must be high.
- f_CLK is taken from CLK's rising edges at mid-swing, averaged over every whole period
  after the first ten edges (ring start-up). The average needs at least 20 periods, and
  2 uA gives about 100.
- A CLK that swings less than 0.1 V made no edge. With no whole period in the run (0 A),
  the script says so with the run's length, prints the codes it read, and prints no
  figure. A code larger than the number of CLK rises in the run fails.
- The script prints a note when CLK is no faster than the bench clock.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - code_err
     - \|code - f_CLK x bench window\|, one line for each window
   * - fs_mhz
     - f_CLK
   * - fs_counts
     - f_CLK x WINDOW_CYCLES / 32768 Hz, the code of the product's window

The main job
~~~~~~~~~~~~

``make convert IIN=200n`` runs ``python3 benches/convert_at.py 200n``. The script checks
that the current is a plain SPICE number (20n, 2u, 1.5e-6 or 0, optionally followed by
an A) within 0 to 4 uA. The top of that range is twice full scale, so over-range is
shown. It then runs the convert bench at the typical corner through ``signoff sim``,
into build/convert/iin_<current>, which it empties first so that no stale log can stand
in for the run. It prints what the post script measured (the clock frequency, each
window's code and code error, and fs_counts) and the CPU and wall time of the run. The
rows that signoff prints beside it are judged at 2 uA, and at another current they only
inform (full_scale then reads "missed").

- The bench clock is 0.75 of the expected converter clock, which is 5 MHz/uA times the
  input plus the 1.5 nA that the sensing path's 500 Mohm adds (1.8 nA at 20 nA).
- The windows of 6 bench-clock cycles then hold about 8 converter edges, and the three
  windows with their gaps last about 60 converter periods at any current.
- Every current costs about the same, 3-4 CPU seconds a period on the extracted core,
  because the time step follows the ramp slope.
- At 0 A the bench clock of 2 uA is kept, and the ring makes no whole period in the run.
- A run counts as measured only when the post log holds a frequency (fs_mhz) or the line
  that reports no whole period.
- The script exits with 2 on a malformed current, and with 1 when the simulation or its
  measurement fails.

INL
---

The inl bench runs the whole converter at seven log-spaced currents: 20, 43.09, 92.83,
200, 430.9 and 928.3 nA, and 2 uA. At each current the input settles parked, EN rises at
50 ns, and CLK is written for the post script with an ``inl_point INDEX CURRENT MAX_STEP
FILE`` line in the log.

Each point stops 17.3 of its own periods after its second CLK rise (Time step, above),
which leaves at least 16 whole periods after the first two rises. 16 periods moved no
point's frequency by more than 0.022 % against 20 at any corner or at 1.0 V, and the INL
by at most 0.0016 %FS (notes "INL bench: periods averaged",
doc/notes/inl_periods_study.md). The points run from
2 uA down.

The post script (benches/lib/post_inl.py) reads the points and their waveforms in the
run folder ($SIGNOFF_DIR). It averages at least 16 whole periods after the first two
edges at each current and fits the end points. It exits non-zero when a point is
missing or cannot be measured.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - f_mhz_<k>
     - frequency at current k (0 is 20 nA)
   * - inl_pct
     - INL after an end-point fit, in % of full scale

Supply
------

The supply bench runs the whole converter at 200 nA on 1.08, 1.20 and 1.32 V, at the
corner's process and temperature, so it sweeps the specification's whole supply range
itself. EN follows the swept supply, and the CLK load's buffer sits on it too. At each
supply the input settles parked, EN rises at 50 ns, and CLK is written with a
``supply_point INDEX VDD MAX_STEP FILE`` line in the log. Each supply stops 9.3 of its
own periods after its second CLK rise, which leaves 8 whole periods after the first two.

The bench command (benches/supply.py) runs the deck once for each supply, the three
runs at once as three ngspice processes of one thread, each with the deck's supply loop
narrowed to its point (the deck must hold exactly one ``let k = 0`` and one ``while k <
3`` line). It fails when a run fails, prints an error line, says that its transient
stopped short ("timestep too small", "simulation(s) aborted") or times out (20 minutes).
It then averages at least 8 whole periods at each supply, after the first two edges. In
one process the three
points took about three times as long, and the planted fault's reruns of this bench
are the last minutes of a whole run.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - f_mhz_<k>
     - frequency on supply k (1.08, 1.20, 1.32 V)
   * - shift_pct
     - (largest - smallest frequency) / frequency at 1.20 V x 100

Power
-----

The power bench runs the whole converter at 2 uA on the corner's supply. The input
settles parked, and EN rises at 1 us. The run stops 23.3 of the ring's own periods after
its second CLK rise, which leaves 20 whole periods after the first four.
The sensing path's current is measured through vmeas, where it leaves the IP, and
power.dat holds time, v(clk), v(en), i(vdd) and i(vmeas).

The post script (benches/lib/post_power.py) takes two averages of the supply current and
subtracts the sensing path's current from each:

- running, over the 20 whole CLK periods after the first four edges (the 5th to the 25th
  rising edge)
- parked, from half-way to 90 % of the time before EN first rises (0.5 to 0.9 us)

The CLK load's buffer is on its own supply, so the counter is excluded. The 50 fF of
wiring is charged by the IP's buffer and counts.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - f_mhz
     - CLK frequency over the averaged periods
   * - idd_ua
     - supply current running, less the input current
   * - idd_parked_ua
     - supply current parked, less the input current

Startup
-------

The startup bench times the first full CLK period after enable, from a long park and
after short EN-low pulses. It runs at 20 nA (row R4) and, for the project row
startup_high_current, at 200 nA and 2 uA (the parameter iin). The input settles parked
(the operating point is solved with EN low). EN comes from benches/startup_enable.sv in d_cosim (built by make as
build/rtl/startup_enable.vvp), which times every pulse from the ring's own CLK edges in
this transient.

- EN stays low for 1 us while the input settles (the long park), then rises.
- The settled period is measured over CLK rises 2 to 6.
- EN-low pulses of 2, 5, 10 and 20 ns and of 0.1, 1 and 5 us follow. Each width is
  played at T/6, T/2 and 5T/6 after a CLK rise, and just after a CLK fall (RAMP2's
  release).
- A width longer than two settled periods parks the ring as the long park does, so it is
  skipped: 20 nA plays all 28 pulses, 200 nA 24 (no 5 us) and 2 uA 20 (no 1 or 5 us).
- Each case starts on the second CLK rise after the previous restart.
- DONE rises a quarter period after the last case's second CLK rise, between CLK edges,
  and the transient stops there.

At 20 nA the sequence takes 0.51 ms at tt and 0.62 ms at slow. The stop time, 50 us +
1 ms x 20 nA / I, ends a run whose ring never restarts. The step is at most
C x 2 mV / I (14 ns at 20 nA).

The sequence model has an output delay of 1.5 largest steps, which puts every EN edge
that much after the sequence's own time (21 ns at 20 nA, 0.21 ns at 2 uA, 0.002 of a
period). An output inside an accepted step made d_cosim cut the step back behind Icarus
(note "Startup bench: the EN sequence in d_cosim cut back steps the solver had taken",
doc/notes/startup_cosim_time_reversal.md).

Note that ngspice reports the stop with its last solver message, "doAnalyses: Too many
iterations without convergence", which is left from the operating point (gmin stepping).

The post script (benches/lib/post_startup.py) reads the ``startup_point 0 T_STOP MAX_STEP
FILE`` line and the waveform it names (time, v(clk), v(en), v(done)). Every pulse must
have the width and ring phase that startup_enable.sv plays, every restart must give two
CLK rises, and the sequence must finish, or the script exits non-zero.

- The first-period ratio is (second CLK rise after an EN rise - that EN rise) / settled
  period.
- The settled period is the mean over CLK rises 2 to 6 after the first EN rise.
- The pulses expected are those no longer than two settled periods.
- The first pulse must start after exactly the 6th CLK rise after the first enable, and
  every later one after exactly the second rise of the previous restart.
- A pulse must last its width within 10 % plus 0.2 ns, and start within 0.02 of a period
  of its phase after a CLK rise. A release-phase pulse must start within 30 ns after a
  CLK fall.
- DONE must rise once, after the last restart.
- The waveform's largest step must not exceed the deck's bound.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - period_us
     - settled period
   * - first_period_ratio
     - one for each case, after its ``case`` line (long park first)
   * - cases
     - number of cases (29 at 20 nA, 25 at 200 nA, 21 at 2 uA)

Start-up of the reference (bias_start)
--------------------------------------

The bias_start bench starts the sense-load reference and the ring with EN high, on the
whole converter as transistors. Three references are EN-started (EN rises on a steady
supply from a long park), and six start-up cases are judged against them.

.. list-table:: Cases
   :header-rows: 1
   :widths: 14 86

   * - case
     - conditions
   * - ref_200n
     - 200 nA, the EN-started period for ramp_10u and in_step
   * - ref_2u
     - 2 uA, for ramp_2u, inphase_2u and tripped_2u
   * - ref_20n
     - 20 nA, for ramp_1m
   * - ramp_10u
     - VDD 0 to vdd in 10 us, EN high (it follows VDD through 1 kohm), 200 nA
   * - ramp_1m
     - VDD 0 to vdd in 1 ms, EN high, 0 A in (the 500 Mohm still feeds about 1.5 nA),
       then 20 nA from 1.001 ms
   * - in_step
     - EN high with 0 A in (the 500 Mohm still feeds the mirror about 1.5 nA), then
       200 nA
   * - ramp_2u
     - VDD 0 to vdd in 1 us, EN high, 2 uA (the park memory starts set)
   * - inphase_2u
     - steady supply, EN high, 2 uA, from the in-phase state with the park memory clear
   * - tripped_2u
     - steady supply, EN high, 2 uA, from the three stages tripped together (ramps at
       0.6 V, X1 to X3 at 0) with the park memory clear; the set decode must set it

The ring would fall into its normal sequence within a cycle even without the set decode
(note "bias_start: the in-phase start passes with the set decode broken",
doc/notes/bias_start_inphase_decode.md). inphase_2u prints whether the decode set the
memory (QN below mid-supply before the window) but does not ask for it: on the schematic
the decode sets it, on the extracted core the in-phase state breaks up before it does.
tripped_2u starts in the pattern that the decode reads, Y1, Y2 and Y3 high together,
and asks that the decode set the memory before the window.

Each case sets the deck's parameters:

- VDD ramps from vs x vdd to vdd in tr (vs = 1 is a steady supply).
- With ens = 1, EN is high from t = 0 and follows VDD. With ens = 0, EN is low until ten
  and then rises in 1 ns.
- The input current is i0 until tin, and then i1, reached in 1 ns. The sensing path's
  2 pF smooths the step.

The sources' dc values (0) serve only the probe's operating points after each transient,
which then need not solve a running ring. A transient starts from the pwl's value at 0.

Every transient starts with the memory node QN at the supply (at 0 on a supply ramp,
vs = 0), the three ramps at r0 and X1 to X3 at x0 times QN's start. Every case but
tripped_2u has r0 = 0 and x0 = 1. With EN high on a steady supply (inphase_2u) this is
the in-phase state with the memory clear. With EN low the ring parks from it
within about 30 ns, long before EN rises.

The sensing path's sink saturates as a subthreshold NMOS does, I (1 - exp(-V / 25 mV)),
so it carries the set current above about 0.1 V and none at ground. Below ground it
continues as the resistor of its slope at 0 V, so no junction has to hold IIN up while
VDD is too low for the mirror. The kit's N+ junction stalled the 1 ms ramp (note
"bias_start: the 1 ms supply ramp stalled on the sensing path's junction",
doc/notes/bias_start_ramp_1m_stall.md). The set current is the voltage on iset over
1 Mohm.

I_UNIT is the current of a PMOS unit (w=2u l=2u) with source and bulk at VDD, gate at PL
and drain held at 0.4 V. The probe is placed apart from the IP, as a unit on its own
supply with its V_SG set by vgp. After each transient, vgp takes the V_SG that PL had
(VDD - V(PL), averaged over each half of the measured window), and an operating point
gives the unit's current. A probe on the PL net itself changed the transient's path
(note "bias_start: a probe on PL stopped the transient", doc/notes/bias_start_pl_probe.md).

Each case gives tmeas (the start of the measured window), nmid and nend (the CLK rises
after tmeas that end each half of the window, which starts at the first), tmax, and for
a reference tstop. A start-up case stops at tmeas + 1.3 nend times its reference's
period. The window covers whole periods.

A start-up case is started when all of these hold:

- I_UNIT, averaged over each half of the window, is within 1 % of its EN-started
  reference's, and moved less than 0.5 % between the halves.
- The CLK period, averaged over whole periods, is within 5 % of the EN-started one.
- The transient reached its stop time.
- For tripped_2u, QN fell below mid-supply before the window (the decode set the memory).

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - period_200n_us, period_2u_ns, period_20n_us
     - EN-started period of each reference
   * - started
     - 1 when the case started, else 0
   * - i_ref_ua
     - I_UNIT over the second half of the window
   * - period_dev_pct
     - (period - EN-started period) / EN-started period, in %
   * - qn_min, decode_set
     - inphase_2u and tripped_2u, the lowest QN before the window and whether it fell
       below mid-supply

The step is at most C x 3 mV / I with C = 140 fF, which is 21 ns at 20 nA, 2.1 ns at
200 nA and 0.21 ns at 2 uA. The 1 ms ramp keeps 14 ns (C x 2 mV / 20 nA): at 21 ns
it stopped at tt with "timestep too small ... trouble with node en" 0.526 ms into the
ramp, with or without 10 fF on EN. At 200 nA the case alone took about 15 CPU minutes.
With 20 nA flowing through the ramp it took about 400 CPU seconds at tt, most of the
whole run's tail. The input now idles through the ramp and steps to 20 nA at its end,
and the case takes 200 CPU seconds at tt (`signoff sim` of the case alone, 2026-12-26).
The 10 us and 1 us ramps still carry 200 nA and 2 uA through the ramp, so the sink's
compliance near ground is still exercised while VDD rises.

The bench command (benches/bias_start.py) runs the deck in four groups at once. The
deck's nine cases would run one after another, but each start-up case needs only its own
EN-started reference. The cases are therefore split into four groups that run as four
ngspice processes side by side, one thread each; ref_2u runs in two of them.

.. list-table:: Groups
   :header-rows: 1

   * - group
     - cases
   * - g200n
     - 1 4 6 (ref_200n, ramp_10u, in_step)
   * - g2u
     - 2 7 8 (ref_2u, ramp_2u, inphase_2u)
   * - g20n
     - 3 5 (ref_20n, ramp_1m)
   * - g2u_set
     - 2 9 (ref_2u, tripped_2u)

signoff runs the command once for each corner, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR. Each group's deck is
benches/bias_start.sp with the corner's models, the cells and the levels above them in
front of its body, and its case loop narrowed to the group. The deck must hold exactly
one ``foreach k 1 2 3 4 5 6 7 8 9`` line. Each group may run for 40 minutes. The figures
that the runs print (``name = value``) are printed again, group by group, each start-up
case after its ``case NAME`` line. The command exits non-zero when an ngspice run fails,
stops with an error, says that a transient stopped short or times out, or a case is
missing.

Mismatch
--------

The mismatch bench compares one fixed-seed sample with its corner's nominal at 200 nA.
signoff runs benches/mismatch.py once for each corner and sample, from the project's
root, with SIGNOFF_HEADER, SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR. In a sample
the header holds the kit's \*_mismatch sections and the seed. The nominal is the same
header with "_mismatch" taken out of the section names, and the same netlist.

Both decks are benches/mismatch_body.sp behind the corner's models, the cells and the
levels above them. In the body, 200 nA settles parked, EN rises at 50 ns, and the run
stops 6.3 of the ring's own periods after its second CLK rise, which leaves 5 whole
periods after the first two. CLK, the three ramps and the three sense nodes X1 to X3 are
written. Each ngspice run may take 30 minutes.

A sample also prints each stage's trip level and each ramp's slope (``stage_figures`` in
benches/lib/modelfit.py, as the model bench measures them). Stage k's sense NMOS watches
ramp k - 1 (stage 1 watches ramp 3). model/mismatch_sigma.py turns the 40 samples of a
run into the model's mismatch terms (The model, below).

The nominal deck is the same for every sample of a corner except for its seed line and
its comment, which the nominal sections do not read. We therefore simulate it once a
run.

- The first sample to take the lock simulates it in nominal_KEY/, beside the samples'
  folders, which signoff empties at the start of every run.
- KEY is a hash of the header with its seed and its comment lines taken out, and of
  every file that the deck includes (the netlist, the body, the levels and the standard
  cells) and the command itself.
- The other samples read its frequency from there.
- Each sample prints the folder as nominal_folder.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - f_nominal_mhz
     - the corner's nominal frequency
   * - oscillates
     - 1 when the sample's ring gives at least 5 whole periods
   * - f_mhz
     - the sample's frequency
   * - dev_pct
     - \|f - f_nominal\| / f_nominal x 100
   * - trip_mv_<k>
     - RAMP(k-1)'s level when X<k> falls through mid-swing, stage k's threshold and overshoot
   * - slope_v_us_<k>
     - RAMP<k>'s slope between 45 and 85 % of its trip level, I (copy k) / C

The command exits non-zero when ngspice fails, reports an error, says that a transient
stopped short or runs over 30 minutes, a file is missing, or the nominal ring gives no
frequency.

The model (model)
-----------------

The model bench characterises the transistors at the corner, fits the model's terms and
compares the model in Icarus with the transistors at five currents (row R6,
model_agreement). signoff runs benches/model.py once for each corner, from the project's
root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.

The command writes benches/model.sp once for each current, the deck's ``let c = 2u`` line
set to it, and runs the nine decks at once, each an ngspice process of one thread.

- Four fit currents, 14 and 112 nA, 1.12 and 2.5 uA, lie between and just outside the
  compared ones. With 356 nA as a fifth, the whole run of 4af181c gave 0.47 / 0.53 /
  0.94 % (tt / slow / fast); its waveforms fitted without that point give 0.58 / 0.60 /
  0.91 %.
- Five compared currents, 20, 63.2, 200 and 632 nA and 2 uA, are log-spaced over the
  range.

At each current the input settles parked and EN rises at 50 ns. The run stops 4.4 of the
ring's own periods after its second CLK rise, which leaves 3 whole periods after the
first two. CLK, RAMP1, X2 (the stage that RAMP1 trips) and IIN are written.

From each fit run (benches/lib/modelfit.py, ``stage_figures``) the command takes the
frequency, the trip level (RAMP1 when X2 falls through mid-swing, averaged over the
periods) and RAMP1's slope between 45 and 85 % of the trip level. It then fits
(``characterise``):

- the offset current I_off, from the slopes, which are (I + I_off) / C at every current;
- the threshold V_T and the overshoot's coefficient k, from the trip levels, which are
  V_T + k sqrt((I + I_off) / 1 uA);
- C and the net loop delay t_d - R_comp C, from the periods, by least squares in relative
  error with the measured threshold.

The model's terms are then C_VT = C V_T, Q_OVERSHOOT = C k, T_DELAY = t_d - R_comp C
and I_OFFSET = I_off. The command compiles model/goolic_model.sv with
benches/model_freq.sv, the terms given as ``-P`` overrides, and runs it at each compared
current (``+iin=``). The harness skips two CLK rises after EN and averages 20 periods.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - c_vt_fc, q_overshoot_fc, t_delay_ns, i_offset_na
     - the model's fitted terms
   * - c_ff, c_slope_ff
     - the ramp's capacitance from the periods and from the slopes
   * - v_t_mv, overshoot_mv_1u
     - the sense threshold and the overshoot at 1 uA
   * - fit_err_pct
     - the model's largest frequency error at the fit currents
   * - i_r_sense_na
     - current in the sensing path's 500 Mohm at 20 nA, from IIN's level
   * - i_na_<k>, f_transistors_mhz_<k>, f_model_mhz_<k>
     - each compared current and both frequencies there
   * - err_pct
     - largest \|f_model - f_transistors\| / f_transistors x 100 at the compared currents

The command exits non-zero when a run fails, prints an error line, says that its
transient stopped short or runs over 25 minutes, when a waveform cannot be measured or a
fit is singular or unphysical (a capacitance, threshold or offset that stops the clock),
and when Icarus fails. Fitting all four terms to the periods alone followed a planted
circuit fault, so each term is measured where it arises (notes "Model: a free fit of the
period followed a broken circuit", doc/notes/model_free_fit_follows_fault.md).

Loop gain of the reference (bias_loop)
--------------------------------------

The bias_loop bench breaks the reference's loop at one gate of the simulated netlist.
signoff runs benches/bias_loop.py once for each corner, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR. The ifc_bias
subcircuit of that netlist is broken at the gate of its PMOS copy on PL. The whole
converter is placed around it with EN low and 20 nA in, and an .ac sweep from 1 Hz to
10 GHz (50 points a decade) gives the loop gain v(PL) / v(gate).

The break (benches/lib/loopgain.py) rewrites one subcircuit of the netlist.

- The one MOS of the given kind whose gate is on the net and whose drain is elsewhere
  gets its gate on a new node (loop_g).
- That node is driven at AC through a 1 F capacitor from a source (loop_ac), and held at
  the net's DC level through a 1 GH inductor. The operating point is then that of the
  closed loop.
- A replica of the device, on its own line with its drain on a follower of the drain net
  (loop_d), keeps the net's load.
- The subcircuit must stand once, exactly one such device must be in it, and the new
  node names must not be in use there. Continuation lines are joined first.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - broken at
     - the broken device
   * - pl_vsg_v
     - VDD - PL at the operating point
   * - dc_gain_db
     - loop gain at 1 Hz
   * - peak_freq_hz
     - frequency of the largest loop gain
   * - peak_gain_db
     - the largest \|loop gain\| over the sweep

The command exits non-zero when ngspice fails, reports an error or runs over 10
minutes, the reference has not started, or a file is missing. The reference counts as
not started when VDD - PL is 0.3 V or less, because below that it sits in its zero-current state.

Stage
-----

The stage bench has no row and gives the design figures of one stage at 2 uA. It runs
the whole converter with the extracted core. A schematic replica stage on its own
ifc_bias gives the static threshold V_T, from a DC sweep of IN with X falling through
VDD/2. We measure one settled cycle of stage 2 (IN = RAMP1) and stage 3, the one whose
RAMP1 crossing precedes the sixth CLK rise. A kick from the trip can take RAMP1 back
through V_T, so the last rising crossing before that edge is taken.

The extracted netlist is flat, so a net inside a stage is named xsK_NET (xs3_bp). The
step is at most 20 ps, against 140 ps for C x 2 mV / I.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 22 78

   * - figure
     - meaning
   * - vt_mv
     - static V_T (schematic replica, DC)
   * - slope_mv_ns
     - RAMP1's slope from 3 ns to 1 ns before it crosses V_T
   * - t_trip_ns
     - from RAMP1 rising through V_T to Y2 rising through VDD/2
   * - t_d_ns
     - from RAMP1 rising through V_T to Y3 falling through VDD/2, which releases RAMP3
       (the loop delay of one stage)
   * - overshoot_mv
     - RAMP1 when X2 falls through VDD/2, less V_T
   * - t_overshoot_ns
     - overshoot_mv / slope_mv_ns, the overshoot's share of t_d
   * - ramp_start_mv
     - RAMP3 at its release, extrapolated back from its slope 2-12 ns later
   * - rc_ns
     - ramp_start_mv over RAMP3's slope, the delay that R_comp C buys back
   * - residual_ns
     - t_d_ns - rc_ns, the loop delay left uncompensated at 2 uA
   * - cap_residual_mv
     - voltage across C3 (RAMP3 less the bottom plate) at the release
   * - v_sd_min_mv
     - VDD - RAMP1 when X2 falls, the least V_SD of mirror copy O1 while its ramp times
       (0 to V_T plus the overshoot)
   * - iin_excursion_mv
     - IIN at the next crossing (RAMP3 rising through V_T, which ends RAMP1's hold),
       less IIN at the parked operating point
   * - ramp_peak_mv
     - RAMP1's highest value in its hold, up to that crossing
   * - f_mhz
     - CLK frequency over 5 whole periods

Noise
-----

The noise bench has no row. It compares the noise at the sense node of one stage with
the stage's DC hysteresis. Every figure is an estimate from ngspice's small-signal
.noise analysis at one DC bias point. ngspice has no periodic (pss or pnoise) analysis
and its devices are silent in transient, so no transient shows noise-made edges, and
this deck does not simulate one. The figures describe the stage frozen at its trip
point, not the moving ramp.

The circuit is one ifc_stage (the DUT) as in the ring. The deck includes ifc_mirror and
ifc_stage itself and has no CLK load.

- IN comes from a DC source through 20 kohm, which stands in for R_comp of the previous
  stage (the ramp's source resistance seen through its C). The source carries ac 1,
  which makes it the .noise input.
- RAMP is charged by one copy of a real ifc_mirror at 20 nA, fed by the usual sensing
  path, and loaded by the next stage's sense gate (a second ifc_stage, whose own ramp is
  on mirror copy O2).
- The unused third mirror copy has its drain at a mid-ramp level (0.3 V), as in the ring.
- PL comes from a real ifc_bias shared by both stages.
- In DC, RAMP sits near VDD (the mirror copy in triode) and reaches X only through Y.

The bench goes in three steps.

1. DC sweeps of IN, from 0.2 to 0.6 V and back, in 0.2 mV steps. Each point starts from
   the last, so a sweep stays on its branch up to the fold. X falling through VDD/2
   gives trip_mv and X rising gives release_mv. fold_mv is where Y jumps high on the up
   sweep (the regenerative fold, to one step), and x_fold_mv is X at the last point
   before it.
2. The noise at the trip point. The inverter's own threshold (X = Y) lies below the
   fold's X, and on the upper branch X never reaches it because the fold comes first.
   IN is therefore set to trip_mv, where X = VDD/2 on the upper branch. Y is still low
   and the switched load connected, which is the state just before the trip. A .nodeset
   (X at 0.8 V, Y at 0.1 V) holds the operating point on that branch inside the
   hysteresis, and upper_branch = 1 confirms it.
3. The rppd check described below.

Noise under 1 kHz (flicker) is left out. At 20 nA the ring runs near 100 kHz, so that
noise moves the period slowly and makes no extra edge.

The poly resistor rppd (r3_cmc) makes thermal and 1/f noise in .noise here. ngspice
lists body-thermal, body-1/f and end-resistance terms for each rppd (the bias's XR and
each stage's R_comp), and the deck checks this on every run. A lone R_comp-sized rppd
(w=0.5u l=54u) and an ideal resistor are each fed 0.1 pA from a 1 Tohm source. The ideal
one is set to the rppd's value (rc_ohm) before .noise compares them at 1-2 kHz.

The default sparse solver is used, because KLU breaks .noise.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 26 74

   * - figure
     - meaning
   * - trip_mv, release_mv
     - IN where X crosses VDD/2, on the up and the down sweep
   * - hysteresis_mv
     - trip_mv - release_mv
   * - fold_mv, x_fold_mv
     - IN at the fold, and X at the last point before it
   * - bias_in_mv, bias_x_mv, bias_y_mv
     - the noise bias point
   * - upper_branch
     - 1 when the bias point has Y below mid-supply
   * - rc_ohm
     - value of the lone rppd
   * - gain_x_in
     - \|v(x)/v(in)\| at 1 kHz (.ac)
   * - x_pole_mhz
     - the -3 dB frequency of that gain
   * - x_noise_mv_rms
     - total output noise on X, rms (ngspice's onoise_total from .noise at v(x), input
       vin, 1 kHz-100 GHz, 20 points a decade)
   * - in_noise_mv_rms
     - x_noise_mv_rms / gain_x_in, the noise referred to IN through the low-frequency
       gain (IN to X is flat up to X's own pole)
   * - margin_ratio
     - hysteresis_mv / in_noise_mv_rms
   * - in_noise_1g_mv_rms
     - a harsher referral, ngspice's inoise_total over 1 kHz-1 GHz (each frequency over
       its own gain, which has fallen to about 2.5 at 1 GHz)
   * - margin_ratio_1g
     - hysteresis_mv / in_noise_1g_mv_rms
   * - rppd_noise_ratio
     - noise of the lone rppd over that of the ideal resistor (1.00 expected)

ngspice's inoise_total divides each frequency by its own gain. Over the full sweep it
grows without bound above X's pole and is not used. Above 1 GHz, dividing by the falling
gain only inflates the figure, so the cross-check stops there.

Core as drawn (core)
--------------------

The core bench (row core_full_scale, in signoff/ifc_core.toml) simulates the extracted
core (ifc_core, from the layout) with the reference and the output buffer as schematics.
The input settles parked and EN rises at 50 ns. The run stops 11.3 of the ring's own
periods after its second CLK rise; 27 periods at 6 MHz, below the slowest corner's
frequency, only end a ring that stalls. f_mhz is the mean over the 10 whole CLK periods
from the 3rd to the 13th rising edge.

Time-step study (timestep)
--------------------------

The timestep bench has no row and is not listed in signoff/goolic.toml. The time-step
study (doc/notes/timestep_study.md) runs it through a scratch configuration at one
current and one bound a run, with max step = k x C x 1 mV / I (``.param k``, 2 by
default). CLK is loaded as in the convert bench, without the counter, and EN rises at
50 ns.

- The frequency is averaged over whole periods between CLK's rising edges 3 and
  3 + periods (``.param periods``, 30 by default).
- The stop time leaves room for the periods and four start-up edges at 2.6e-13 s A a
  period. A positive ``.param tstop`` overrides it, which 0 A needs, because its ring
  runs on what the 500 Mohm feeds.
- Each run prints its step bound (max_step_ns), its stop time (stop_us), f_hz, and its
  cost with its accepted and rejected time points. A run that stops ("timestep too
  small") prints no frequency.

Counter bench (counter_bench)
-----------------------------

The counter bench (row counter_bench, R7) is tb/goolic_counter_tb.sv in Icarus. The
model clocks rtl/goolic_counter.sv at its product window, 96 cycles of 32.768 kHz, and
EN drives both. Every check compares the code that the counter reads with f x window,
where f comes from the model's own CLK edges inside that window, so the bench does not
depend on the model's terms. Every change of input is made in the gap after a read.

.. list-table:: Cases
   :header-rows: 1

   * - case
     - expected
   * - 20, 63.2, 200 and 632 nA and 2 uA
     - code within one count of f x window, VALID high
   * - input reversed to -2 uA (dead clock)
     - 0, VALID high
   * - clock stopped mid-window and restarted two windows later
     - the edges made less the two that the window synchroniser holds, then 0, then right
   * - EN low mid-window, in the window's first cycle, over the window's start, in the gap
       before the sample that is read
     - VALID low, and the next window right
   * - EN low in the gap only, or after the sample and before the read
     - VALID high and the code right
   * - over-range, about 75,000 counts due (two windows)
     - 65535, never a wrapped code, and 2 uA right afterwards
   * - 0 A, a converter clock of about 7 kHz, slower than the bench clock (three windows)
     - code error reported; over one count it is a listed miss, not a failure

benches/counter_bench.tcl compiles the bench with iverilog into SIGNOFF_DIR (build/tb
outside signoff), runs vvp under a time-out and prints ``failures = N`` and
``listed_misses = M``. It exits non-zero when iverilog or vvp fails or times out, or a
summary line is missing or unparsed. The bench stops itself after 60 windows of
simulated time. At 0 A the counter reads 17 where 20.5 are due, in each of the three
windows (listed misses): the counter needs its clock faster than the bench clock.

Reset test (counter_reset)
--------------------------

The reset test (row counter_reset) is tb/goolic_counter_reset_tb.sv in Icarus: two
counters on one reset, one clocked by the model at 200 nA and one by a model whose input
is reversed, so that its clock never runs. Every output bit (count and valid) is sampled
at both clk_ref edges and on every output change for three windows after each of three
resets: at power-up, for 1 us mid-window while running, and held over a window's start.
benches/counter_reset.tcl prints ``unknown_outputs = N``, the output bits seen X or Z
after a reset, each counted once for each counter. The test stops with an error when the
running clock made no edge or the dead one made any.

Counter flow (counter_flow)
---------------------------

flow/counter_flow.tcl takes rtl/goolic_counter.sv through the kit's stock OpenROAD flow
(ORFS at $FLOW_HOME, platform ihp-sg13g2, flow/config.mk and flow/constraint.sdc) into
SIGNOFF_DIR/flow (build/flow outside signoff), on two cores. It then times the routed
design (6_final.odb and 6_final.spef) in OpenROAD one corner at a time, the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, with flow/counter_sta.tcl, and runs
the platform's minimal KLayout DRC deck (sg13g2_minimal.lydrc) on the final GDS without
its density rules, which only a filled chip can meet. The kit's full DRC deck is not in
the bench.

- clk_cco is 50 MHz and clk_ref has its own period, 30,517.6 ns. The crossings between
  them and the asynchronous inputs (rst_n, en) are bounded by 20 ns of data path with
  set_max_delay -ignore_clock_latency and have no hold check. Clock groups would leave
  the Gray count's bit skew untimed.
- The timing that is judged carries a 5 % derate (set_timing_derate -early 0.95 -late
  1.05), with 0.2 ns of setup and 0.05 ns of hold uncertainty.
- The flow repairs both corners (CORNERS = slow fast, with the kit's own Liberty files,
  which are newer than the platform's copies) with 0.1 ns of hold margin.

It prints ``worst_slack_ns`` (the worst setup or hold slack over both corners, rows
counter_slack) and ``violations`` (row counter_violations: route DRC, antenna nets and
pins, placement, the flow's final slew, capacitance, fanout, setup and hold checks at
each corner, and the layout DRC), each part on a line of its own. It exits non-zero when
the flow fails or a report it needs is missing or unparsed. The flow's ``make lvs`` fails
as installed and is not run.

Datasheet benches (drift, offset, startup_wave)
-----------------------------------------------

These benches have no row, so a whole run leaves them out; `make drift`, `make offset`
and `make plots` run them, and doc/notes/ keeps their results.

- drift (benches/drift.sp, post_drift.py) runs 20 nA and 2 uA, each settled parked, for
  24 periods of 2.6e-13 s A after EN, and prints both frequencies (at least 20 whole
  periods after the first two rises) and the end-point gain. `make drift` runs it at 0
  and 70 C at each corner (doc/notes/gain_drift.md).
- offset (benches/offset.sp, post_offset.py) runs 0 A and 20 nA. At 0 A the ring runs on
  what the 500 Mohm feeds, so the deck sizes the stop time from v(IIN) / 500 Mohm at the
  parked operating point (16 periods) and bounds the step as at 20 nA. It prints both
  frequencies, the offset current 20 nA x f(0) / (f(20 nA) - f(0)) and f x window at 0 A,
  with the window read from the RTL (doc/notes/offset_zero_input.md).
- startup_wave (benches/startup_wave.sp) writes EN, CLK and the three ramps at 20 nA, tt,
  for three periods after EN, for doc/plots/startup.py, and prints the first rise's time
  after EN and the period.

Measurement code
----------------

Every figure that a bench prints from a waveform goes through benches/lib/ifcmeas.py,
which is product code. Each function refuses input that it cannot measure with a
MeasureError, rather than return a zero or a guess. It refuses an empty or ragged file,
a non-number, time that does not rise, too few whole periods, and a step coarser than
the bench promised. ngspice may end a run on a step a few ppm over its bound, so a step
may exceed the bound by 0.1 %.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - figure
     - definition
   * - frequency
     - f = (N - 1) / (t_N - t_1) over N like-edge crossings, whole periods only
   * - INL
     - max \|f_k - (f_1 + (I_k - I_1) (f_n - f_1) / (I_n - I_1))\| / f_n, end-point fit
   * - code error
     - \|code_w - f T_window\| for each window w, with T_window the bench's own window
   * - full scale
     - f(I_FS) x WINDOW_CYCLES / 32768 Hz, the code of the product's window
       (WINDOW_CYCLES is the RTL's default)
   * - start-up
     - (second CLK rise after an EN rise - that EN rise) / settled period

The wrdata reader accepts ``set wr_singlescale`` files (t v1 v2 ...) and the default
layout of (t v1 t v2 ...) pairs, with or without a ``set wr_vecnames`` header line. A
frequency skips the first crossings (start-up) and needs a given number of whole periods
after them. A sweeping deck echoes one ``TAG INDEX VALUE MAX_STEP FILE`` line a point,
and a missing, repeated or garbled line is an error.
