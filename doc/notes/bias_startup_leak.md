# ifc_bias: the start-up pull-up drew half a microamp

**What failed.** The start-up branch first used a narrow long PMOS (w=0.15u l=10u) with
its gate on VSS to pull the start node SU high, against an NMOS copy of the core's diode
that pulls SU low once the core runs. Started, the reference drew 2.77 uA at tt instead
of ~2.0 uA: the pull-up, fully on at V_SG = VDD, carried ~0.5 uA (narrow-width effects
make the w=0.15u device far stronger than W/L suggests).

**Fix.** The pull-up's gate goes to VC, the cascode-bias node of the core: VC = 0 while
the core is off (the pull-up is fully on and starts it), and ~0.6 V once started
(V_SG = VDD - 0.6 V, near threshold). Its residual current is 57 nA at tt, 1.2 V
(9 nA at ss, 1.08 V, 0 C; 0.23 uA at ff, 1.32 V, 70 C); total supply 2.03 uA at tt.
Start-up from VDD ramps of 10 us and 1 ms still works at tt, slow and fast, and in 20
mismatch samples each at tt and slow (10 us ramp). Without the kick device XMS3 the core
stays off after a 10 us ramp (tt and slow) and after a 1 ms ramp at slow.
Scratch decks outside the project (start-up, mismatch start-up and supply sweeps of ifc_bias alone).
