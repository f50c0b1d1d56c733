# Sense load built from PL units: X too slow, 35 mV trip overshoot

What failed: the first ifc_stage loaded X with ten separate PL units (sg13_lv_pmos
w=2u l=2u at PL, 1 uA each), eight of them behind the regeneration switch. With an ideal
ramp on IN at the 2 uA slope (12 mV/ns, tt) X tripped 36 mV past V_T (2.2 mV at the
20 nA slope); over the seven INL currents this alone gave about 1.1% FS of INL.

Cause: an AC probe of one unit on X gave 16.5 fF with X near VDD (triode, the region X
crosses just before the trip) and 2.0 fF in saturation. Ten units put 20-165 fF on X,
against the 5 fF the trip budget assumes; the unit's C/I ratio is fixed by its long L,
so using fewer units does not help.

Fix: one PL unit per stage feeds an NMOS turnaround and a short-L PMOS diode (PF,
w=0.5u l=0.5u at 1 uA); the loads are w=1u l=0.5u copies at 2 uA each. The same ideal-ramp
test gave 14 mV. Cost: 2 uA always on per stage. The ring's own figure is larger (stage
bench, benches/stage.sp at tt: 31 mV), because X already sags before IN reaches V_T.
Runs: exploratory decks outside the benches (ideal IN ramps, PL from an ideal 1 uA unit
diode), tt; not kept in the project.
