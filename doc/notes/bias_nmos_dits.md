# ifc_bias: I_REF moved 7 % over the supply range

**What failed.** The first ifc_bias was the plain four-transistor beta multiplier: PMOS
diode on PL, 8 NMOS units (w=4u l=2u) with their drains on PL and their sources on the
rppd resistor, the NMOS diode fed by a PMOS copy. At tt, I_UNIT went 0.927 -> 0.995 uA
for VDD 1.08 -> 1.32 V (7.3 %), and the voltage on the resistor moved 6.5 %.

**Cause.** The drains of the 8 NMOS units follow VDD (PL = VDD - V_SG). The kit's lv
NMOS in weak inversion loses ~25-30 mV of threshold per volt of drain, and a longer
channel does not help (w=4u l=8u: +7 % current for +0.2 V of drain at V_GS = 0.24 V;
halo implants at both ends). In a weak-inversion beta multiplier that shift adds directly
to n U_T ln K across the resistor (~80 mV).

**Fix.** An NMOS cascode (XMNC, w=4u l=1u) between PL and the 16 units, its gate on the
stacked diode XMND above XMN1 in the other branch, so no current is added; K raised
from 8 to 16 so that I R is larger against the residual shifts. I_UNIT now moves
1.6 % over 1.08-1.32 V at tt (0.986 / 0.995 / 1.002 uA), of which ~0.8 % is the
probe unit's own channel-length modulation (its drain held at 0.4 V).
Scratch decks outside the project (supply sweeps of ifc_bias alone).
