# Stage: 31 mV of trip overshoot at 2 uA, from slow X and a kicked PF

**What failed.** The first stage overshot V_T by 31 mV at 2 uA (tt, stage bench) against
a 15 mV budget, and its loop delay was 5.4 ns with 2.8 ns of it bought back by R_comp C.
At V_T crossing X was still at 1.0 V and fell at about 0.1 V/ns.

**Cause.** Three things loaded X. An AC probe of X gave 13-19 fF (X from 1.15 to 0.8 V,
tt), of which the 1u/0.5u load units in and near triode were the largest part. The loads'
Cgd also kicked their shared gate PF while X fell, so I_L rose transiently and held X up.
And the weak-PMOS inverter (V_M 0.52 V) waited for X to fall below the fold.

**Fix.** Load units of 0.5u/0.25u (same current, a quarter of the channel), a 4u/4u PMOS
gate capacitor on PF (180 fF), a stronger inverter pull-up (0.6u against 0.15u), and a
0.5u regeneration switch. Scratch ring runs at 2 uA, tt, each change added to the last:
31 -> 20 mV (short loads), 21 -> 15 mV (PF capacitor, on the inverter change), 15 -> 13 mV
(switch). The stage bench now reads 13.5 mV and a loop delay of 3.0 ns. R_comp was then
shortened from l=50u to l=38u, because R_comp C now also takes back about 0.6 of the
overshoot's delay at full scale, which cancels most of its sqrt(I) error: a quick
seven-current estimate (9 periods a point) gave INL 0.07 % at tt, 0.14 % at slow and
0.09 % at fast, against 0.80 / 0.60 / 1.05 % before.

**Cost.** The short loads match worse. A 40-seed DC run of one stage's V_T at slow (its
own ifc_bias, mismatch sections) gave a sigma of 7.3 mV before and 7.9 mV after; a PF
diode of 0.25u/0.25u at 1 uA had given 9.4 mV, and the PF diode is now 0.25u/0.35u with
a 0.5u/4u turnaround. Supply current at 2 uA, tt: 24.3 uA (24.0 before).
Scratch decks outside the project (ring at 2 uA, X capacitance probe, V_T Monte Carlo).
