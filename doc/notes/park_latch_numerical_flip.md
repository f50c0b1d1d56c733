# PARK latch flipped in ngspice under large time steps

What failed: the in-phase latch (two cross-coupled NOR2, set by Y1.Y2.Y3, cleared by
the parked pattern) set itself during normal running at 250 nA and 20 nA. Each false set
parked the ring and shortened a period by ~30% (tt, max step 1.33 ns at 250 nA, 14 ns at
20 nA; the INL bench steps at C x 2 mV / I).

Cause: numerical, not a real glitch: the set decode never rose, and with a max step of
1 ns or less the flip went away. A bistable latch has both states as valid solutions of a
large time step, and Newton landed in the other one while RAMP1 was being reset.

Fix: the memory is now a capacitor node QN (24 fF cmim) pulled low by the set, high by
the clear, and up by a ~15 nA PL-biased PMOS (w=0.15u l=10u). It has one stable state,
holds a set for ~1 us (parking takes ~30 ns), and normal running passes through the clear
pattern once a period. A seven-current exploratory run at tt (PL from an ideal source) then ran without a false
park.
