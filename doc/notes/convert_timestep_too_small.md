# Convert bench: long whole-circuit transients stop with "timestep too small"

What failed: the first runs of benches/convert.sp (whole circuit at 2 uA, tt) stopped with
`doAnalyses: TRAN: Timestep too small` (time step about 1e-21 s, "cause unrecorded" or
"trouble with node iin") after 1 to 9 us. The same happened with the counter taken out
(ring, bias and buffer alone), with an ideal resistor in place of the stage's rppd
R_comp, with itl4=100, maxord=2 and method=trap. Each stop came during a stage's trip or
release (X of one stage half-way, its Y just starting to move, a ramp being discharged).

Cause: not found. The stops depend on the step history: with an earlier stage netlist
(strong preset, no clamp), maximum steps of 0.2, 0.5, 1 and 2 ns each stopped at some
point in 12 us, while 0.1 ns and 0.25 ns ran through; with the later stage netlist (weak
preset and clamp), 0.5 and 1 ns ran 12 us and 2 ns stopped at 3.7-5.5 us.

Fix: the benches' simulator options carry a tighter charge tolerance (chgtol = 1e-16,
signoff/goolic.toml; doc/notes/tran_timestep_iin.md), and the bench's step is the bound
from the ramp slope, C x 2 mV / I (0.14 ns at 2 uA). With both, the bench ran through at
tt, slow and fast; a tt run takes about 20 CPU minutes. Before that, a 0.1 ns cap had run
through every time it was tried, and 0.5 ns had stopped at 10.4 us. `set xtrtol=7`
restores ngspice's usual trtol for the analog part (with any XSPICE device ngspice lowers
trtol to 1, which only adds points). A stop voids the run (the post script finds fewer
than three reads), so it cannot pass unseen.

Later, on the resized stage, the time-step study (doc/notes/timestep_study.md) found
C x 3 mV / I both accurate and free of stops from 20 nA to 4 uA at all three corners,
and the convert bench now uses it.
