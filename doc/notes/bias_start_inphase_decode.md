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

**Fix.** The case now also asked that the decode set the memory: started needed the
least QN before the measured window below mid-supply (decode_set), besides the period
and the reference current. With the decode intact the memory is set at 2 uA on the
schematic (QN down to -20 mV at tt, `signoff sim signoff/goolic.toml bias_start --corner
tt --schematic`, 2026-12-26). The same bench on a copy of the project with an earlier
form of the deliberate test bug tests/faults/set_decode_broken.patch (XQS's gate on VSS,
in spice/ifc_core.spice only), `signoff sim signoff/goolic.toml bias_start --corner tt
--schematic` on 2026-12-26, gave qn_min = 1.186 V, decode_set = 0 and started = 0 for
inphase_2u, and the row bias_startup was missed; every other case still started. On the
schematic because a patch of spice/ifc_core.spice does not reach the extracted core.

**Second failure: the in-phase start breaks up on the extracted core.** The whole run
on the extracted core then gave qn_min = 1.18 / 1.06 / 1.29 V at tt, slow and fast with
the decode intact: the three X never fell together, because the drawn wiring spreads the
three crossings, and the case could no longer ask for the set. inphase_2u now prints
qn_min and decode_set only, and a new case asks for them.

**Second fix: tripped_2u.** The case starts in the pattern that the decode reads, the
three stages tripped together with the memory clear (.ic: the ramps at 0.6 V, above V_T,
X1 to X3 at 0, QN at VDD; EN high, 2 uA), and started needs decode_set. The deliberate
test bug now puts XQS's gate on ENB, as XQE's (a line copied from its neighbour), in the
schematic and in the drawing script, so that the extracted core carries it. Runs of
`signoff sim signoff/goolic.toml bias_start --corner C` on the extracted core on
2026-12-26, against the same bench on a copy of the project with the patch applied and
its layout rebuilt:

| corner | decode intact: qn_min, started | decode broken: qn_min, started | row bias_startup, decode broken |
|---|---|---|---|
| tt | -50 mV, 1 | 1.178 V, 0 | missed |
| slow | -44 mV, 1 (scratch deck) | 1.058 V, 0 | missed |
| fast | -56 mV, 1 (scratch deck) | 1.292 V, 0 | missed |

At slow and fast the intact decode ran in a scratch deck with the same case on the
extracted netlist of a whole run (a copy of the bench's group deck); the whole run of CI
runs the bench itself there. Every other case starts with the decode broken, as before.
The patch is not a [[fault]] of the whole run: a fault reruns its row at every corner,
and bias_start is among the longest benches.

A first version of the check wrote `let x = a < b`; in a .control block ngspice reads
'<' as input redirection, so the value was never made and both runs stopped with "no
such variable". It is `lt` now. A second version made decode_ok as a vector in the
transient's plot and read it after the operating points that follow the transient, which
make plots of their own; every case then read started = 0 at tt. The flag now passes
through a string variable, as the deck's other figures do.
