# Supply current: 25 uA at tt against a 24 uA target

The limit is 30 uA at 2 uA, tt; the design target is 24 uA. The stage changes for a fast
trip (short load units, 2.5 uA a unit, a buffered YD for the park decode) and the drawn
core's wiring took the power bench from 24.0 uA (first cut, schematic) to 29.0 uA
(extracted). A scratch ring with a separate supply for each block showed 6.3 uA a stage:
2 uA of load bias, 1.7 uA of hold current and about 2.6 uA of switching.

1. Hold current 5 -> 2.5 uA (one always-on load unit, four switched): 25.3 uA on the
   extracted core (power bench). Kept; the slower release is bought back by R_comp.
2. Half a PL unit and a 1:2 turnaround in each stage: 0.5 uA less in all (scratch ring),
   but the stage's V_T sigma in a 40-seed DC run at slow rose from 7.0 to 8.6 mV. Not
   kept.
3. Load units at 2 uA in place of 2.5 uA: 1.25 uA less (scratch ring), but the overshoot
   rose by 1.3 mV, which puts the fast corner over its 15 mV target. Not kept.

The target stays missed; the best figure is the whole CI run's, in the README.
