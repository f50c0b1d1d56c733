Circuit
=======

GOOLIC is a ring of three integrating stages. Each stage charges its own capacitor from
one copy of the input current, and a small sense NMOS watches the previous stage's ramp.
When that ramp passes the sense threshold V_T, the stage empties its capacitor, which
releases the next stage. Each ramp therefore times one third of the period, and

    f = I / (3 (C V_T + I (t_d - R_comp C)))

where t_d is the loop delay of one stage and R_comp C the part of it that the resistor
under each capacitor buys back. The frequency follows I / (3 C V_T) because the ramps
integrate, not because of any RC delay.

The blocks are one subcircuit a file in spice/.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - block
     - ports
     - contents
   * - ifc_mirror
     - VDD IIN O1 O2 O3
     - PMOS diode on IIN and three equal copies, 6u/12u units
   * - ifc_stage
     - VDD VSS IN RAMP X Y YD PL RST PRE BST
     - sense NMOS, load chain, inverter, discharge, reset with the R_comp bypass, preset
       and its boost, C with R_comp, decode buffer
   * - ifc_bias
     - VDD VSS PL
     - self-biased reference for the sense loads, PL decoupled by 2.2 pF
   * - ifc_core
     - VDD VSS IIN EN PL YD2
     - mirror, three stages, park memory and its decode, preset boost
   * - ifc_outbuf
     - VDD VSS IN EN OUT
     - EN-gated clock buffer for 50 fF and the counter's clock pin
   * - goolic
     - VDD VSS IIN EN CLK
     - the analog top

Input mirror
------------

The mirror is cascode-free, so the whole supply less one V_DSsat is ramp swing. The unit
is 6u/12u and every unit is its own instance, so no two units share a mismatch draw.

- An area of 72 um2 gives a sigma of 0.26 mV of threshold a unit with the kit's PMOS
  coefficient. At 200 nA and slow, gm/I is 17 /V, so one copy is off the input by 0.62 %
  (sigma) and the ring's mean current by 0.50 %.
- W/L = 0.5 keeps the units in moderate inversion at 2 uA. This lowers the gain from
  threshold mismatch to current against a W/L = 1 unit, and V_SG(2 uA) stays at 0.70 V at
  ss, 1.08 V, 0 C.
- L = 12 um gives an output resistance of about 70 V / I, so a 0.24 V supply step moves a
  copy's current by 0.3 % at the same ramp voltage.

The diode node carries four units of gate. With the sensing path's 2 pF its time constant
is a few microseconds at 20 nA, well inside the settling time with EN low.

A copy must stay saturated while its ramp times, from 0 to V_T plus the overshoot. Through
the hold third the ramp keeps charging, so at slow and 2 uA the copy nears triode and
kicks the shared gate IIN. What is left of the kick at the next crossing lies inside the
inl and supply figures, and the stage bench reports both the least V_SD while the ramp
times and IIN's excursion at the next crossing. A ramp clamp that kept the copies
saturated would have to leak nothing into a ramp at 20 nA.

Integrating stage
-----------------

The sense NMOS (4u/0.5u) works against a fixed load current I_L of 12.5 uA, so V_T is its
V_GS at 12.5 uA (353 mV at tt, 404 mV at slow, 299 mV at fast; stage bench on the
extracted core, 2026-12-27) and does not depend on the input current. Each stage takes
I_L from one PL unit through a local turnaround into a short PMOS diode PF, and five
0.5u/0.25u load units copy PF at about 2.5 uA each.

- Four of the five units hang behind a PMOS switch gated by Y. When X falls and Y rises,
  I_L drops to 2.5 uA, which takes X down faster and holds the decision. The release
  threshold lies about 83 mV below the trip threshold (noise bench, tt), so noise on IN
  near V_T can't make a second edge.
- X must be fast, because the ramp keeps rising while X falls. The ramp overshoots V_T
  by about sqrt(2 Q_X S / g_m), with Q_X the charge that leaves X before the inverter
  takes over and S the ramp's slope. The loads are therefore short, the inverter has a
  strong pull-up so that Y moves as soon as X folds, and PF carries a 180 fF gate
  capacitor so that the loads' Cgd can't kick I_L while X swings. The overshoot is
  12-14 mV at 2 uA over the three corners (stage bench).
- R_comp (rppd) between the capacitor's bottom plate and VSS starts each ramp at
  I R_comp, which buys back R_comp C of delay. It is sized for the least INL, not for a
  zero residual. R_comp C (36 kohm and 147 fF, 5.3 ns at tt by the kit's typical values;
  the stage bench's effective figure is 4.1 ns) takes back most of the constant part of
  the loop delay and part of the overshoot's delay at full scale, which cancels most of
  the overshoot's sqrt(I) error. C empties through R_comp well inside the hold third at
  the fast corner's full scale (5 R C 22 ns with the bcs values, against 26 ns).
- RST resets RAMP and, through an NMOS across R_comp, the capacitor's bottom plate, so a
  reset empties C in about a nanosecond rather than 5 R_comp C.
- PRE presets RAMP. The preset pulls RAMP through a weak PMOS into a switched NMOS diode
  clamp, so RAMP parks at 0.55-0.66 V, above V_T and clear of the mirror's triode edge.
  A preset to VDD held the mirror copy in deep triode and kicked IIN by 16 mV on enable.
  BST low adds a boost PMOS of about 33 uA, which lifts RAMP over V_T within a few
  nanoseconds at full scale.

Park memory
-----------

PARK is high while the park memory is set. The memory is a capacitor node QN (24 fF),
pulled low by a set and high by a clear, with a weak PL-biased pull-up of about 15 nA
that lets a set decay in about 1 us. It has one stable state, because a cross-coupled
latch flipped in ngspice under the benches' large time steps.

- EN low sets the memory, and so do X1, X2 and X3 low together, the in-phase mode that
  normal running never reaches (at most two are low at a time).
- The memory is cleared only in the parked pattern (X1 high, X2 high, X3 low) with EN
  high. Set and clear exclude each other, and a park that an EN-low pulse of any length
  starts completes before the ring runs again.
- PARK resets RAMP1 and empties its capacitor, so RAMP1 restarts empty even when a short
  pulse lands while the ring already stands in the parked pattern and PARK lasts only a
  few nanoseconds.
- PARK presets RAMP2 high, with the boost on (BST = NAND(PARK, not YD3)) until stage 3
  trips. RAMP2 high trips stage 3, which holds RAMP3 at 0 and lets X1 rise, so the ring
  parks within a few nanoseconds at full scale. The boost is then off and the weak
  preset holds RAMP2 on its clamp.

The decode reads the Y nodes, so X stays unloaded. After EN rises RAMP1 charges from 0
and crosses V_T at T/3 (the first CLK edge) and again at 4T/3, so the first full period
ends near 4/3 T: 1.32 to 1.38 T from 20 nA to 2 uA at the three corners (startup bench,
extracted core, README).

Reference
---------

ifc_bias is a beta multiplier in weak inversion on an rppd resistor, I = n U_T ln(32) / R,
about 1 uA a branch and 2 uA from the supply. PL is the gate of a 2u/2u PMOS unit whose
source is at VDD. The loop gain at DC is about 1 / (1 + ln K), so K = 32 units keep it
below -10 dB at every corner (bias_loop bench); with K = 16 it was -9.3 to -9.6 dB.

- The weak-inversion NMOS loses about 30 mV of threshold per volt of drain, even at
  L = 8 um, so an uncascoded 16-unit side moved I_REF by 7 % over 1.08-1.32 V. A cascode
  holds that side's drain, and its gate comes from a stacked diode in the other branch,
  so it costs no current.
- Start-up: a weak PMOS whose gate is on the cascode bias pulls a start node high while
  the core is off, and an NMOS on that node pulls PL down until both branches conduct.
  Once started, a copy of the NMOS diode holds the start node low and the weak PMOS
  leaks about 60 nA at tt.
- PL is decoupled to VDD by 2.2 pF of cap_cmim (at least 2 pF at the bcs corner), so one
  stage's trip does not kick its neighbours' loads.

Output buffer
-------------

OUT is IN and EN: a NAND of the ring's Y2 tap and EN, then three tapered inverters for
the 53 fF of CLK (50 fF of wiring and the counter's clock pin). With EN low every gate
rests at a rail and only leakage flows. The NAND's IN gates are small, because Y2 must
carry little (1.6 fF with the Miller share). The taper is 1.6, 1.2, 3.2, 9 and 53 fF.

Scratch-deck figures (53 fF load, 1 ns input edges, 10 MHz):

.. list-table::
   :header-rows: 1

   * - corner
     - rise
     - fall
     - IN to OUT
   * - tt, 1.2 V, 27 C
     - 0.10 ns
     - 0.09 ns
     - 0.35 ns
   * - ss, 1.08 V, 0 C
     - 0.15 ns
     - 0.13 ns
     - 0.57 ns
   * - ff, 1.32 V, 70 C
     - 0.08 ns
     - 0.07 ns
     - 0.24 ns

With EN low OUT stays below 4 uV and the buffer draws 0.5 nA at tt and 13 nA at ff, 70 C.

Counter
-------

rtl/goolic_counter.sv has two clock domains, and nothing is handed back from the
converter's.

- In the bench-clock domain (clk_ref, 32.768 kHz) a sequencer makes a window of
  WINDOW_CYCLES cycles (96 in the product, 2.93 ms) and then a gap of 8. Four cycles after
  the window closes it reads the count through two-flop synchronisers and converts it from
  Gray to binary into count. One cycle later it clears the converter's domain, and the
  next window opens at the end of the gap. Every control is a flop decoded from the next
  phase, so none can glitch into the other domain.
- In the converter's domain (clk_cco, the converter's CLK) the window passes a two-flop
  synchroniser and gates a 16-bit counter whose register is Gray-coded, so a read that
  meets a late edge is off by at most one count. The counter saturates at 65535 and never
  wraps. Its clear is asserted asynchronously and released through two flops on clk_cco.

The code is the number of clk_cco rises inside the window, whose two ends are moved by the
same two-flop delay, so it is f(clk_cco) x WINDOW_CYCLES / f(clk_ref) within one count.
This holds while clk_cco runs faster than clk_ref: the converter's domain has then
stopped before the read and left its clear before the next window. A clock that never
runs leaves 0. A clock that stops mid-window leaves the edges that it made, less the two
that the window synchroniser took at the window's start and would have given back at its
close. The clear after every read means that no code is read twice. The read, the clear
and the gap are fixed in cycles after the window closes, so a bench's shorter window
keeps the same timing.

valid is high from the read of a window whose whole span, from its first cycle to the
sample that is read, had EN high, until the next read. EN low for any time sets a flag
asynchronously, and only the clk_ref edge that opens a window, with EN high, clears it.
The flag passes the same two-flop delay as the count, so it covers the same span.

rst_n resets both domains asynchronously, and each domain's release is synchronised to
its own clock. After reset every output is 0, also with clk_cco never running, and the
sequencer begins with a clear, so the first window starts from a cleared counter.
