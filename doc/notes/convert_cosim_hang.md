# Convert bench: one ngspice run with the d_cosim counter hung at time 0

What failed: one of two scratch runs of the convert deck, started at the same moment in
the same folder, sat at time 0 with no CPU time for 3 minutes (state "sleeping") after
printing its operating point. The same deck, started again alone, ran normally; none of the
later runs (one or two at a time) hung.

Cause: not found; the d_cosim model runs Icarus (vvp) in its own thread and the two
simulators hand over control to each other, so a start-up race between them is the
likely place.

Fix: none in the project. signoff's time limit on a bench turns such a hang into a failed
run, not a silent pass. Seen once; if it comes back, start from the ivlng start-up.
