# Startup bench: a ring held parked after a pulse fails the run

The first startup bench printed a first-period ratio of -1.5 to -2.3 for a ring that
never restarted (a failed `meas` kept the previous case's edge), and it placed its
pulses at times scheduled from an earlier run. The bench now takes every pulse from the
ring's own CLK edges (benches/startup_enable.sv in d_cosim) and measures in
benches/lib/post_startup.py, which fails the run unless each of the 28 pulses has its
width and phase, each restart gives two CLK rises before the next pulse, and the
sequence reaches its end (DONE) before the transient stops.

To check that a broken ring fails the bench and does not pass it, a scratch copy of the
project had one line added to spice/ifc_core.spice that pulls PARK to VDD through 10 ohm
from 50 us on, just after the first pulse (48.7 us at tt). `signoff sim` of the startup
bench at tt on that copy:

    startup tt: the post of bench startup exited with 1: post_startup: EN rises 2 and
    falls 1 times, not 29 and 28 (the transient ends at 1.0000e-03 s)
    row startup, not measured: 1 of 1 runs gave no value

The sequence waits for CLK edges that never come, so the transient runs to its 1 ms
limit (1.6 CPU minutes) and the run fails. The patch is not kept.
