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

**Fix.** The case now also asks that the decode set the memory: started needs the
least QN before the measured window below mid-supply (decode_set), besides the period
and the reference current. With the decode intact the memory is set at 2 uA (QN down to
-20 mV at tt, `signoff sim signoff/goolic.toml bias_start --corner tt --schematic`,
2026-12-26), and the case starts at every corner in the whole run. The same bench on a
copy of the project with the deliberate test bug tests/faults/set_decode_broken.patch
(XQS's gate on VSS), `signoff sim signoff/goolic.toml bias_start --corner tt
--schematic` on 2026-12-26, gives qn_min = 1.186 V, decode_set = 0 and started = 0 for
inphase_2u, and the row bias_startup is missed; every other case still starts. The
patch is not a [[fault]] of the whole run: a fault reruns its row at every corner, and
bias_start is the longest bench but one (about 10 CPU minutes a corner). On the schematic
because a patch of spice/ifc_core.spice does not reach the extracted core.

A first version of the check wrote `let decode_set = qn_min < vh`; in a .control block
ngspice reads '<' as input redirection, so decode_set was never made and both runs
stopped with "no such variable". It is `lt` now.
