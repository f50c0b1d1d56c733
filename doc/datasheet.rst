GOOLIC current-to-frequency converter
=====================================

GOOLIC turns a sensed current of 20 nA to 2 uA into a rail-to-rail clock of about
10 MHz at full scale, on IHP SG13G2 with sg13_lv devices only. A 16-bit counter, clocked
by the converter and gated by a window of 96 cycles of a 32.768 kHz bench clock, turns
the frequency into a code of about 29,300 at full scale. It serves the load-current and
fuel-gauge monitor of a battery power-management chip.

The converter is a ring of three inverter-assisted integrating stages. Each stage
integrates one copy of the input on a MIM capacitor until the next stage's sense NMOS
trips, so the frequency follows I / (3 C V_T) by integration. EN low parks the ring, and
the first period after EN ends within 1.38 periods at every current and corner.

Every figure below is marked by where it comes from:

- extracted: the transistors, with the core (mirror, three stages, park memory)
  extracted from its layout with wiring capacitance, and the reference and the output
  buffer as schematics;
- schematic: the blocks' SPICE netlists with estimated wire loads;
- model: model/goolic_model.sv in Icarus, with its terms from the transistors at the
  same corner;
- logic: the counter's RTL in Icarus, or its routed netlist in OpenROAD.

"CI run" is the whole `.ci/run` on a clean clone of commit ffa786f on 2026-12-27,
whose signoff runs simulate every row at the three corners below. All figures are
before trim.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IIN
     - input
     - sensed current, sunk from the pin; the pin sits at VDD - V_SG(I). From 2 uA to
       20 nA, parked with the sensing path: 0.55 to 0.89 V at tt, 0.38 to 0.70 V at
       slow and 0.73 to 1.09 V at fast (startup bench, CI run). The sink needs that
       compliance.
   * - EN
     - input
     - high runs the ring; low parks it and holds CLK low
   * - CLK
     - output
     - rail-to-rail clock, for the counter's clock pin and 50 fF of wiring
   * - clk_ref
     - input
     - the counter's bench clock, 32.768 kHz
   * - rst_n
     - input
     - the counter's asynchronous reset, active low
   * - count[15:0]
     - output
     - the code of the last window, read 4 bench-clock cycles after the window closes
   * - valid
     - output
     - high when the window that was read had EN high throughout

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - input current
     - 0.02
     -
     - 2
     - uA
   * - source of the input (sensing path)
     -
     - 500 Mohm in parallel with 2 pF
     -
     -
   * - bench clock clk_ref
     -
     - 32.768
     -
     - kHz
   * - CLK load
     -
     - the counter's clock pin and 50 fF
     -
     -

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs resistors and capacitors)
and fast (ff, 1.32 V, 70 C, bcs).

Results
-------

Typ is the tt corner's figure, and min and max are the extremes over the three corners
unless the condition says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 8 21 18

   * - parameter
     - min
     - typ
     - max
     - unit
     - condition
     - source
   * - full-scale frequency
     - 7.95
     - 9.84
     - 12.40
     - MHz
     - 2 uA; min at slow, max at fast
     - convert, CI run (extracted)
   * - gain, end-point slope
     - 3.970
     - 4.913
     - 6.191
     - MHz/uA
     - 20 nA to 2 uA
     - inl, CI run (extracted)
   * - INL after an end-point fit
     -
     - 0.13
     - 0.26
     - %FS
     - 7 currents, 20 nA to 2 uA, every corner
     - inl, CI run (extracted)
   * - INL at 1.0 V
     -
     - 0.18
     - 0.20
     - %FS
     - as above, VDD 1.0 V
     - inl, CI run (extracted)
   * - frequency shift over the supply
     -
     - 0.35
     - 0.84
     - %
     - 200 nA, 1.08 to 1.32 V
     - supply, CI run (extracted)
   * - frequency against nominal, mismatch
     -
     - 1.10 (sigma)
     - 3.03
     - %
     - 200 nA, slow, 40 fixed seeds, before trim
     - mismatch, CI run (extracted)
   * - first period after EN
     -
     - 1.358
     - 1.358
     - periods
     - 20 nA, long park and 28 EN-low pulses
     - startup, CI run (extracted)
   * - first period after EN
     -
     - 1.359
     - 1.377
     - periods
     - 200 nA and 2 uA, long park and 24 or 20 EN-low pulses; max at slow, 2 uA
     - startup, CI run (extracted)
   * - supply current, running
     -
     - 25.7
     -
     - uA
     - 2 uA, tt, input and counter excluded
     - power, CI run (extracted)
   * - supply current, parked
     -
     - 19.9
     -
     - uA
     - EN low, 2 uA in, tt
     - power, CI run (extracted)
   * - full-scale code
     - 23,288
     - 28,829
     - 36,327
     - counts
     - 2 uA, 96 cycles of 32.768 kHz
     - convert, CI run (extracted)
   * - code error of a window
     -
     - 0.16
     - 0.40
     - counts
     - 2 uA, counter RTL in the loop
     - convert, CI run (extracted)
   * - model against transistors
     -
     - 0.55
     - 1.05
     - %
     - five currents, every corner
     - model, CI run (extracted) and model
   * - gain drift
     -
     - +955
     - +1,011
     - ppm/C
     - 0 to 70 C; typ at tt, max at slow
     - drift, make drift (extracted)
   * - offset current
     - 1.57
     - 1.90
     - 2.14
     - nA
     - 0 A; min at slow, max at tt 1.32 V
     - offset, make offset (extracted)
   * - f x window at 0 A
     - 18.6
     - 27.9
     - 33.3
     - counts
     - 0 A; min at slow, max at fast
     - offset, make offset (extracted)
   * - period jitter, sigma_T / T
     -
     - 5e-4
     - 1.5e-3
     -
     - 20 nA and 2 uA, tt; max with the 1 GHz referral
     - noise bench (schematic), an estimate from .noise
   * - counter slack, setup
     - 16.38
     -
     -
     - ns
     - 50 MHz, 5 % derate; 16.38 at slow, 18.38 at fast
     - counter_flow, CI run (logic)
   * - counter slack, hold
     - 0.121
     -
     -
     - ns
     - as above; 0.358 at slow, 0.121 at fast
     - counter_flow, CI run (logic)
   * - core area
     -
     - 13,602
     -
     - um2
     - mirror, three stages, park memory
     - layout/ifc_core.py

Frequency and linearity
-----------------------

.. image:: frequency.png

.. image:: inl.png

Both plots are from the inl bench in the CI run (doc/plots/frequency.py and
doc/plots/inl.py, extracted). The INL is largest between 200 and 430 nA, where the trip
overshoot's delay, which falls as 1/sqrt(I), bends the line most against its ends.

Start-up
--------

.. image:: startup.png

20 nA at tt (benches/startup_wave.sp, doc/plots/startup.py, extracted). Parked, RAMP1 is
reset and RAMP2 sits on its clamp at about 0.55 V, above V_T, which holds RAMP3 at 0.
When EN rises, RAMP1 integrates. Its crossing of V_T is the first CLK edge, a third of a
period after EN, and stage 2 then empties RAMP2 and releases RAMP3. The first full
period ends 1.32 to 1.38 periods after EN at every current from 20 nA to 2 uA and every
corner, after a long park and after EN-low pulses (startup, CI run, extracted), apart
from the runt edge that a 2 or 5 ns pulse at T/6 makes (doc/notes/startup_runt_clk_edge.md).

Error budget
------------

The error budget is split by its causes, each from the model with the terms of its
corner and the mismatch of the slow corner's 40 transistor samples. model/model_mismatch.tcl
(`make model-mismatch`, 2026-12-27, commit 67ed34b) made 200 fixed-seed draws at tt with the model's
defaults, which are the model bench's terms at tt in the CI run, and at slow with the
terms of that run's model bench at slow.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - cause
     - INL, %FS (tt / slow)
     - gain sigma, % (tt / slow)
     - notes
   * - switching delay (loop delay, trip overshoot)
     - 0.092 / 0.062
     - none (systematic)
     - gain -1.6 % at full scale, tt
   * - mirror mismatch
     - +0.007 / +0.002
     - 0.51 / 0.51
     - SIGMA_COPY 0.43 % a unit, the diode and three copies
   * - capacitor mismatch
     - +0.000 / +0.000
     - 0.05 / 0.05
     - 0.10 % a capacitor, the kit's cmim matching
   * - sense threshold mismatch
     - +0.002 / +0.001
     - 0.73 / 0.73
     - the trip level's own sigma
   * - all mismatch together
     - +0.007 / +0.003
     - 0.88 / 0.88
     - transistors: 1.10 % at 200 nA, slow

- A mismatch row's INL is its worst draw's INL less the nominal model's.
- Switching delay is all of the model's INL, because the model's period is otherwise
  linear in I + I_OFFSET. It also lowers the full-scale frequency, from 10.03 MHz
  with no delay to 9.87 MHz at tt.
- The model's INL, 0.092 / 0.062 %FS at tt / slow, lies against the transistors' 0.13 /
  0.17 %FS. The differences are within the model's own error in frequency (0.55 / 0.67 %
  at the compared currents), so the model gives the size of the INL, not its last tenth.
  The model leaves out the copies' kick on IIN at high currents and the ramp slope's
  drift against the input current, about 1 % at fast.
- The model draws the threshold's error stage by stage. In the transistor samples part of
  it is common to the three stages (the reference's I_L, about 0.14 % of the trip level
  in these 40 samples), which the model leaves out, so its gain sigma of 0.88 % lies
  under the transistors' 1.10 % at 200 nA.

INL under mismatch
------------------

Over 200 fixed-seed draws of the model's mismatch terms (model), INL has a mean of 0.092
and a worst of 0.099 %FS at tt, and 0.062 and 0.065 %FS at slow. Full scale spreads by
0.88 % (sigma) at tt and 0.88 % at slow.

In the model, mismatch moves the gain, not the linearity: a draw scales each stage's
third by its own factor at every current, which an end-point fit takes out. The model
leaves out each stage's delay mismatch, so it does not give the spread of the
transistors' INL. At ff with wcs passives, 1.08 V and 70 C, some transistor samples
exceed 2 %FS.

Temperature drift of gain
-------------------------

Gain is the end-point slope (f(2 uA) - f(20 nA)) / (2 uA - 20 nA), measured at 0 and
70 C at each corner's process, passives and supply (`make drift`, 2026-12-27, commit
67ed34b, extracted; doc/notes/gain_drift.md).

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 0 C, MHz/uA
     - gain at 70 C, MHz/uA
     - drift, ppm/C
   * - tt (1.2 V)
     - 4.783
     - 5.114
     - +955
   * - slow (ss, 1.08 V, wcs)
     - 3.970
     - 4.262
     - +1,011
   * - fast (ff, 1.32 V, bcs)
     - 5.798
     - 6.193
     - +942

The gain follows 1 / (C V_T), and V_T falls with temperature. A gain calibrated at 35 C is
off by about 3.5 % at 0 and at 70 C.

Offset and zero input
---------------------

The sensing path's 500 Mohm sits across the mirror's diode, so (VDD - V_SG) / 500 Mohm
flows into the ring whatever the input (`make offset`, 2026-12-27, commit 67ed34b, extracted;
doc/notes/offset_zero_input.md).

.. list-table::
   :header-rows: 1

   * - corner
     - f at 0 A, kHz
     - offset current, nA
     - f x window at 0 A, counts
   * - tt, 1.08 V
     - 8.372
     - 1.67
     - 24.5
   * - tt, 1.20 V
     - 9.512
     - 1.90
     - 27.9
   * - tt, 1.32 V
     - 10.652
     - 2.14
     - 31.2
   * - slow
     - 6.355
     - 1.57
     - 18.6
   * - fast
     - 11.366
     - 1.85
     - 33.3

- The offset is 8 to 11 % of a 20 nA reading and moves by 2 nA/V with the supply, the
  resistor's own 1 / 500 Mohm. It must be taken off a reading at low current.
- At 0 A the ring runs below the bench clock, which the counter needs its clock to
  exceed, so the counter reads fewer counts than f x window. The counter bench reads
  codes 27, 26, 26 against 29.14 counts of f x window (the model at 0 A, tt). A code of
  a few tens therefore means no input.
- The model's I_OFFSET, from the ramp's slope, agrees: 1.99 nA at tt against 1.90 nA
  here, and 1.40 nA at fast, where leakage takes part of the resistor's 2.18 nA off the
  ramps.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - state
     - current, uA
     - condition
     - source
   * - running at 2 uA
     - 25.7
     - tt, input and counter excluded
     - power bench, CI run (extracted)
   * - parked (EN low)
     - 19.9
     - tt, 2 uA in
     - power bench, CI run (extracted)

Parked, the reference, the stages' load bias, stage 3's load with RAMP2 preset, the
preset clamp and the three mirror copies, which still source the input, draw current.
The preset's boost runs only until the ring is parked. A low-power park is later work.

Noise
-----

This is an estimate from ngspice's .noise at one bias point of one stage (noise bench,
tt, 2026-12-26, schematic stage and mirror; doc/notes/noise_estimate.md). ngspice has
no periodic noise analysis and its devices are silent in transient, so no transient carries
noise.

- The noise referred to the sense gate is 0.355 mV rms (0.888 mV with the wider 1 GHz
  referral), against 82.6 mV of hysteresis, so noise makes no extra edge.
- One crossing moves by about 3.0 ns at 20 nA and 30 ps at 2 uA, one period by 5.2 ns and
  52 ps (sigma_T / T about 5e-4).
- From the sense node alone, the code spreads over the product's window by about 0.01
  counts at 20 nA and 0.09 counts at 2 uA (0.03 and 0.22 with the wider referral).
- The input mirror's flicker noise is not in the estimate. Near full scale it spreads
  the code by more than one count, so no total is given.

Counter
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - window
     - 96 cycles of 32.768 kHz (2.93 ms), gap of 8
     - rtl/goolic_counter.sv
   * - self-checking bench, failed checks
     - 0 (3 listed misses at 0 A)
     - counter_bench, CI run (logic, model)
   * - outputs X or Z after reset
     - 0
     - counter_reset, CI run (logic)
   * - worst slack at 50 MHz, 5 % derate
     - setup 16.38 / 18.38 ns, hold 0.36 / 0.12 ns (slow / fast)
     - counter_flow, CI run (logic)
   * - routing and DRC violations
     - 0
     - counter_flow, CI run (logic)
   * - cells, cell area
     - 434, 8,646 um2
     - counter_flow, CI run (logic)

Layout
------

.. image:: ifc_core_layout.png

The core (mirror, three stages, park memory and decode) is drawn by layout/ifc_core.py
from the kit's KLayout PCells, 141.1 x 96.4 um (13,602 um2). The reference and the output buffer are not
drawn yet. The counter is routed by the stock flow in a 150 x 150 um block.
