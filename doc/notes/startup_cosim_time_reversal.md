# Startup bench: the EN sequence in d_cosim cut back steps the solver had taken

**What failed.** The first cut of the new startup bench drove EN from
benches/startup_enable.sv through d_cosim with a 1 ps output delay, as the convert bench
runs the counter. At tt the sequence played correctly (every pulse at its width and
phase), but the log carried 33 lines of `Error: time reversal (...) in Icarus Shim VPI!`
and `XSPICE time is behind vtime`, and signoff voided the run on them.

**Cause.** d_cosim runs Icarus only once the analog step is accepted. When a Verilog
delay ends inside that step, the output lies in the past, so d_cosim truncates the step
to the output time; ngspice then retried at a time before it, behind the time Icarus had
already reached. Every message came 0.5 ns before the middle of an EN edge, that is, at
the output time itself. The counter in the convert bench has no delays and never
produces an output inside a step.

**Fix.** The model's output delay is 20 ns, longer than the bench's largest step (14 ns),
so an output always lands in the future and no step is cut back. Every EN edge comes
20 ns after the sequence's own time, 0.23 % of the period at tt, which the post script's
phase tolerance (2 % of a period, 30 ns after a CLK fall for the release phase) allows.
The runs at tt, slow and fast then had no such line.
