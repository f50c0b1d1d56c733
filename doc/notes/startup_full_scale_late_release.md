# Start-up at full scale: the first period ended at 1.78 T at 2 uA

**What was seen.** The startup bench at 2 uA (extracted core, tt) ended the first period
after a long park at 1.775 T, and 17 of its 21 cases exceeded 1.5 T. At 20 nA the same
circuit gave 1.361 T. The first CLK rise came about 0.77 T after EN instead of T/3.

**Cause.** Two fixed delays sat between EN and RAMP1's release.

- The park memory was cleared through a slow PMOS (0.15u/8u, about 30 ns), so that PARK
  outlasted 5 R_comp C after a short EN-low pulse in the parked pattern and RAMP1
  restarted empty (doc/notes/startup_short_park_ramp1.md). The delay is 0.003 T at
  20 nA but 0.3 T at 2 uA.
- After a pulse outside the parked pattern, the weak preset (4 uA) took 10 to 16 ns to
  lift RAMP2 over V_T, and the memory clears only once the pattern is there. With the
  slow clear removed, such a pulse still ended its first period at 1.469 T at tt
  (extracted) and 1.484 T at slow (schematic).

**Fix.**

- An NMOS across R_comp (XMBR, gate RST) empties C's bottom plate while a stage is
  reset. Stage 1's capacitor is then empty within about a nanosecond of PARK, and the
  clear can be as fast as the set (XQRE 0.5u/0.13u).
- A boost PMOS (XMPB, about 33 uA at tt) presets RAMP2 while PARK is high and stage 3
  has not tripped, BST = NAND(PARK, not YD3). It stops once stage 3 has tripped, and
  the parked current stays at 19.9 uA at tt (power bench, CI run of ffa786f).

A bypass driven by YD as well, so that C also empties in every running reset, lowered
the dip of BP from -0.58 to -0.24 V on the schematic but cost 0.9 % of f at 2 uA through
its gate's feedthrough, and it was not kept.

The startup bench now also runs at 200 nA and 2 uA (row startup_high_current, every
corner). In the CI run of ffa786f the first period ends at 1.32 to 1.38 T in every case
from 20 nA to 2 uA at the three corners, apart from the runt edge of a 2 or 5 ns pulse at
T/6 (doc/notes/startup_runt_clk_edge.md), and at most at 1.379 T at the crossings.
