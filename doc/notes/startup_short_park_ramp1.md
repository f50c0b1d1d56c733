# Startup: a 2-10 ns EN-low pulse at 5T/6 leaves RAMP1 partly charged

**What was seen.** In the startup bench (tt, 20 nA) every case ends its first period at
1.333-1.340 T except the short pulses at 5T/6: 1.252 (2 ns), 1.296 (5 ns), 1.324 (10 ns),
1.333 (20 ns). Slow and fast show the same pattern (1.249 and 1.260 at 2 ns). The first
period is short, not long, so the row's limit (1.5) is not at stake, but a park that ends
with RAMP1 still charged is not the clean restart that the park memory is meant to give.

**Cause.** At 5T/6 the ring already stands in the parked pattern (X1 high, X2 high, X3
low: RAMP1 rising below V_T, RAMP2 held above it, RAMP3 reset). EN low sets the memory
and PARK resets RAMP1, but as soon as EN rises the memory clears, since the pattern is
already there, so PARK lasts only the pulse and a gate delay (about 2.5 ns for a 2 ns
pulse). The reset NMOS pulls RAMP1's top plate to ground at once, but the capacitor's
charge leaves through R_comp (R C = 2.8 ns). A scratch run of the bench's first four
cases with RAMP1, its bottom plate, PARK and QN saved showed, for the 2 ns pulse: 0.203 V
across C before the pulse, 0.102 V when PARK fell, and RAMP1 back at 0.097 V 5 ns later,
about a quarter of V_T, from where it charged on. At the other phases the parked pattern
has to be made first (the weak preset lifts RAMP2 in tens of nanoseconds), so PARK lasts
long enough to empty C through R_comp.

**Fix.** The memory was first cleared through a slow PMOS (XQRE 0.15u/8u), so the clear
took about 30 ns and PARK outlasted 5 R_comp C even when the pattern was already there.
The startup bench on the extracted core (`signoff sim signoff/goolic.toml startup --corner
tt`, 2026-12-26) then gave 1.343 / 1.343 / 1.343 for pulses of 2 / 5 / 10 ns at 5T/6,
against 1.252 / 1.287 / 1.317 before. That fixed delay made the first period at 2 uA end
at 1.78 T, so it was replaced by an NMOS across R_comp that empties C within about a
nanosecond of PARK, and the clear is now fast (doc/notes/startup_full_scale_late_release.md).
