# bias_start: a probe on PL stopped the transient

**What failed.** The first bias_start deck measured I_UNIT with a PMOS unit whose gate
followed the PL net through a VCVS (and, in a second try, sat on PL directly). At tt the
ramp_10u case then stopped at 22.9 us with "Timestep too small ... trouble with node en",
at the same time for two different stop times, and ref_200n failed the same way after
a 20 fF capacitor was put on EN. With nothing tied to PL the same deck ran to the end,
and the period and the escape from the in-phase start differed: the probe changed the
solver's path through an event that is sensitive to tiny asymmetries.

**Fix.** The probe unit stands apart on its own supply; after each transient the deck
averages VDD - V(PL) over each half of the measured window (a saved vector, no element
on the net), sets the probe's V_SG to it and reads the unit's current from an operating
point. The transient no longer sees the probe.
Scratch decks outside the project (bias_start variants).
