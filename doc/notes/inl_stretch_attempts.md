# INL: three attempts at the 0.5 % stretch

The first cut gave INL of 0.80 / 0.60 / 1.05 % FS at tt / slow / fast (schematic, inl
bench). Its error had two parts: a trip overshoot of 31 mV at 2 uA, whose delay grows
like 1/sqrt(I), and 2.6 ns of loop delay that R_comp C did not buy back. Each attempt
below changed the stage and retuned R_comp, and each figure comes from the inl bench
(26 periods a current) unless it says quick (scratch copy of the bench, 9 periods a
current).

1. **Fast trip, schematic.** Short load units, a gate capacitor on PF and a stronger
   inverter pull-up took the overshoot to 13.5 mV (doc/notes/stage_overshoot_pf_kick.md).
   R_comp was then sized so that R_comp C also takes back part of the overshoot's delay
   at full scale. An end-point fit of f ~ I / (1 + a sqrt(I) - b I) over the seven
   currents is flattest near b = 0.6 a, which a delay model of the stage predicted and
   the runs confirmed: R_comp of 36, 40 and 44 um gave 0.13, 0.12 and 0.31 % (quick,
   tt). Result: 0.065 % at tt (inl bench, schematic), 0.11 % at slow and fast (quick).
2. **First extraction.** The drawn core put 3.6 fF of wiring on X and 10 fF on Y, and
   the overshoot rose to 19 mV, the quick INL at tt to 0.55 %. A 3u sense NMOS, load
   units at 2.5 uA, a 0.45u pull-up and the Y track moved away from YN brought it back to
   15 mV. R_comp 38, 49, 60 and 54 um were tried on the extracted core; 54 um gave
   0.106 / 0.100 / 0.244 % (inl bench, extracted, the reference still at K = 16).
3. **Power and the fast corner.** One always-on load unit (hold current 2.5 uA) cut the
   supply current by 3.7 uA but lengthened the release, and the fast corner's overshoot
   read 16.3 mV. A 4u sense NMOS and a 0.35u pull-up took it to 14.0 mV. R_comp 65, 70 and
   78 um gave 0.23 / 0.22 / 0.38, 0.09 / 0.11 / 0.24 and 0.49 / 0.51 / 0.34 % (quick), and
   70 um was kept. The whole CI run's figures are in the README.

The fast corner keeps a hump that starts between 43 and 93 nA (relative to a fit with
an offset current, f is 0.2 % high at 43 nA and 1.9 % high at 93 nA). A quick run at a
quarter of the time step gave the same profile within 0.01 % FS, so it is not the step
bound; its cause was not found.
