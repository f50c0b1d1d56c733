# bias_start: the probe's operating point failed after the in-phase case

**What failed.** The first run of the bench with the in-phase case (inphase_2u, tt)
printed started = 0 for it although its period was within 0.0014 % of the EN-started
one. Both operating points that read the I_UNIT probe after its transient failed
(dynamic and true gmin stepping, source stepping and the transient op all gave up), so
i(vunit) did not exist and the reference current was not measured.

**Cause.** `op` takes each source's DC value, which for a pwl source is its value at
time 0. Every other case starts parked (EN low) or on a supply at 0 V, but inphase_2u
starts with the supply up and EN high, so its operating point is a ring with nothing to
park it, which has no stable solution to find.

**Fix.** VDD and EN carry a DC value of 0 beside their pwl. A transient still starts from
the pwl's value at time 0; the probe's operating points now solve an unpowered core and
the probe on its own supply. inphase_2u then started at tt, slow and fast, and the other
cases still did.
