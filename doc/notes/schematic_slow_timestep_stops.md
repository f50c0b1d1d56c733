# Schematic at slow: inl and startup stop with "timestep too small"

**What was seen.** For the comparison of schematic and extracted figures we ran the inl,
supply, startup, power and stage benches on the schematics (`signoff sim
signoff/goolic.toml BENCH --corner C --schematic`, 2026-12-26, commit 7c60ac5). At slow
two transients stopped with "Timestep too small ... trouble with node iin": the inl
bench at 1.08 V (77.8 us into a point) and the startup bench (170 us in). The inl bench
at slow and 1.0 V, and every other bench and corner, ran through.

**Cause.** Not found. The schematics carry no wiring capacitance since the core was
drawn, so the ramp, X and Y nodes are lighter than in the extracted netlist, and the
stops come at a trip, where the mirror's gate IIN takes the kick of a copy's drain, as in
doc/notes/tran_timestep_iin.md.

**Fix.** None. CI and every row run the extracted core, whose runs at the three corners
and the three crossings went through. The schematic's slow figures for these two
benches are missing from the README's comparison and say so.
