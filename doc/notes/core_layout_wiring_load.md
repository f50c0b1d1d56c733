# First drawn core: 20% slower than the schematic, 6.94 MHz at slow

What failed: the first ifc_core that passed DRC and LVS ran at 8.35 MHz at tt and
6.94 MHz at slow on the core bench (benches/core.sp, 2 uA), below the row's 7 MHz. The
same bench on the schematics, estimated wire loads removed, gives 10.43 MHz at tt.

Cause: wiring on the three nodes that set the period. The extraction put 33 fF on each
RAMP, against the 5 fF that the schematic had estimated, and 7.2 fF on X, against 0.5 fF.
Each RAMP ran on a 110 um Metal3 bus between VSS shields 0.6 um away. The stage was
53.5 um wide, set by its straight 50 um R_comp, and the bus spans two stage pitches
because of the ring's return. Inside the stage, the channel tracks sat 0.36 um apart, and
the extraction's Metal3 sidewall term (37.7 aF/um over the spacing) makes that 0.12 fF/um
for each neighbour. X also ran beside Y, which doubles as Miller load. A scratch run on the
schematics with a capacitor added to every stage gave the cost of each node at tt:

| added on each stage | f_mhz at tt | per fF |
|---|---|---|
| none | 10.43 | |
| RAMP +20 fF | 9.17 | 0.6 % |
| X +7 fF | 9.94 | 0.7 % |
| Y +25 fF | 10.16 | 0.1 % |

Fix, in layout/ifc_core.py:
- The bus has no shields, and its tracks are 3 um apart.
- The stage rows are placed flipped, with C above them next to the bus. R_comp is folded
  beside C as five 10 um pieces in series, which LVS merges into the schematic's one
  device. The pieces simulate 2.2% higher than one 50 um rppd (26.09 against 25.53 kohm,
  res_typ, a scratch operating point), which moves only the part of the delay that R_comp C
  buys back. The stage is 29.75 um wide and the bus 74.2 um long.
- IN rises through a gap in the NMOS row beside the sense gate. RAMP rises past the NMOS
  row's end, and RAMP and IN have empty tracks beside them.
- X takes the top track, over a device order that puts the sense NMOS and the inverter
  NMOS under the loads and the inverter PMOS. A gate contact and a strip of the same net
  that lie side by side are joined in Metal1, so X needs one NMOS stub instead of two.

Result, from the whole `signoff run signoff/ifc_core.toml` (SIGNOFF PASS): RAMP 18.2 to
19.0 fF, X 3.3 fF, Y 21 fF, and 8.94 MHz at tt, 7.43 MHz at slow, 10.79 MHz at fast.
