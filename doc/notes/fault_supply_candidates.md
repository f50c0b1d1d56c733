# Supply fault: two slips that the supply row does not see

The planted circuit fault on the supply bench needs a slip that moves the supply row
over its 3 % limit. Two candidates were tried on a copy of the project (signoff sim
signoff/goolic.toml supply, extracted core, three corners) and neither did:

- The input mirror drawn and netlisted at l=2u in place of l=12u (layout script and
  schematic patched together): shift 0.04 / 0.49 / 0.48 % at tt / slow / fast, against
  0.32 / 0.04 / 0.74 % as designed. The copies' lower output resistance moves the
  frequency by less than the rest of the ring's supply dependence.
- The reference's cascode XMNC with its gate on VDD in place of VC: 0.93 / 0.39 / 1.58 %.
  The stage's V_T moves with log I_L, so a few percent of I_REF over the supply is a
  fraction of a percent of frequency.

The fault kept is the reference's start-up release XMS2 with its gate on VSS: the kick
XMS3 then stays on and sinks a supply-dependent current from PL, and the shift reads
19 % at tt and 20 % at fast (at slow the ring runs too slowly for the bench's periods and
the run fails).
