# bias_start: the in-phase start passes with the set decode broken

**What failed.** The case inphase_2u starts the ring from the in-phase state with the
park memory clear (.ic: the three ramps at 0, X1..X3 and QN at VDD, EN high, 2 uA). It was
meant to fail when the set decode is broken. A scratch copy of the project with the gate
of the set NMOS XQS in spice/ifc_core.spice tied to VSS ran the bench's references and
this case at tt: started = 1, period 0.0023 % off the EN-started one. The case does not
cover the decode.

**Cause.** The in-phase state does not hold in this circuit. In the scratch traces (tt,
2 uA, decode broken) the three ramps cross V_T together at 27.9 ns and the three X fall
together, but each stage's discharge ends as soon as the ramp it senses, which its
neighbour is discharging, falls below the release threshold. The discharges last well
under a nanosecond and leave the ramps unequal: RAMP2 keeps 80 mV where RAMP1 and RAMP3
keep 11-14 mV (Y2 also drives the output buffer). X2 rises first, stage 3 stays tripped,
and the ring runs in its normal sequence from the next crossing on (CLK rises at 32.2,
42.1, 140.8, 240.8 ns; period 100 ns, as EN-started). The same held in scratch runs at
slow and fast (2 uA) and at tt with 200 nA and 20 nA, decode broken, and QN never left
VDD in any of them. With the decode intact at 200 nA the memory was never set either:
X1, X2 and X3 were below mid-supply together for 2.3 ns but never all below 0.44 V,
and QN stayed above 1.18 V. At 2 uA the intact decode did set it (QN down to 8 mV).

**Fix.** None in the bench: no start that these benches can set up stays in phase long
enough for the decode to matter, so the decode stays without a covering test. The
case stays in bias_start (it shows that the in-phase start with the memory clear ends
in the normal sequence at every corner), and the finding is open in the design review
(RV-3). A state that only the decode can break would need a ring whose stages stay
equal through the in-phase discharge, which is a question for the circuit.
