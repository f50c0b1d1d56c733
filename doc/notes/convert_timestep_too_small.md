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

Fix for now: the bench caps the step at 0.1 ns, which has run through every time it was
tried (three 12 us runs, the 63 us tt run of the bench, a 21.5 us run at 4 uA). With
0.5 ns the bench's own tt run stopped at 10.4 us. The cost is about 15 CPU minutes a
corner. `set xtrtol=7` restores ngspice's usual trtol for the analog part (with any
XSPICE device ngspice lowers trtol to 1, which only adds points). A stop voids the run
(the post script finds fewer than three reads), so it cannot pass unseen. The
regenerative trip of ifc_stage is the first suspect; once its transient runs with 0.5-1
ns steps, the bench can take them and run about three times faster.
