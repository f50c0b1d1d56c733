# PARK preset to VDD kicked the input mirror: 12% frequency error after enable at 2 uA

What failed: with PARK presetting RAMP2 to VDD, the first periods after EN at 2 uA were
8% short and settled over ~5 periods (103 ns rising to 112.6 ns, tt).

Cause: RAMP2 at VDD holds the mirror's O2 device (w=6u l=12u, 72 um2) in deep triode.
When RAMP2 falls on enable, that device's gate-channel charge changes by ~35 fC, which
pulls the mirror's gate (IIN, ~2.3 pF with the sensing path) down by 16 mV. It recovers
with the diode's 1/gm, ~400 ns at 2 uA. Leaving the preset out did not help: parked, the
mirror charges RAMP2 to VDD anyway.

Fix: the preset (PRE low) now pulls RAMP through a weak PMOS (w=0.3u l=4u, ~4 uA) into an
NMOS diode clamp (w=0.3u l=2u) switched in by PRE: RAMP2 parks at 0.55-0.66 V at tt, slow
and fast (0-2 uA in), above V_T and clear of the mirror's triode edge. The IIN node now
stays at 0.545 V through enable and the periods are flat from the first one.
The preset no longer reaches VDD; its port and polarity are unchanged.
