# Startup: a 2 ns EN-low pulse at T/6 gives a runt CLK edge

**What was seen.** In the startup bench on the extracted core every case ends its first
period at 1.25 to 1.36 T except one: a 2 ns EN-low pulse at T/6 after a CLK rise gives
0.339 at tt, 0.342 at slow and 0.325 at fast (whole run of 2026-12-26), and 0.345,
0.346 and 0.335 after the park memory's slow clear. Pulses of 5 ns and longer at the same
phase give 1.34.

**Cause.** CLK is Y2 gated by EN in ifc_outbuf. At T/6 after a CLK rise stage 2 is
tripped and Y2 is high. The pulse sets the park memory and PARK resets RAMP1, but Y2
falls only once RAMP1 is below the release threshold, a few nanoseconds later. A 2 ns
pulse ends before that, so CLK rises again with EN, falls with Y2, and rises for real
when RAMP1 crosses V_T a third of a period later. The bench counts the runt as the
first rise, so the ratio reads the restart's first third. The ring itself restarts from
a full park, as the 5 ns pulse shows.

**Fix.** None. The runt falls inside a window in which EN was low, and the counter's EN
flag marks that window's result not valid, so no code changes. Gating CLK with PARK as
well as EN would remove the runt, at the cost of bringing PARK out of the drawn core to
ifc_outbuf. The row's limit (1.5) is a maximum and the runt's ratio lies below it.
