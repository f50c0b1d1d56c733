# Time-step study: frequency against the transient's step bound

Every bench bounds the transient's step by the ramp slope, max step = k x C x 1 mV / I
with C = 140 fF, so a ramp moves at most k mV between time points. The benches used
k = 2 (inl, supply, mismatch, power, convert) and k = 1.5 (startup). Earlier notes saw
fixed maximum steps of 0.5 to 2 ns (k = 7 to 29 at 2 uA) stop with "timestep too small"
on an older stage netlist. We measured the clock frequency of the resized stage (with its
PF gate capacitor XCPF, merged from main; its schematic, before the core was drawn)
against k, and looked for the largest k that moves f by less than 0.05 % against a much
finer bound and never stops the solver.

## Method

- benches/timestep.sp is the whole converter as transistors, with CLK loaded as in the
  convert bench and no counter. EN rises at 50 ns, and f is averaged over 30 whole
  periods from CLK's third rising edge. Each run prints its bound, f, and ngspice's
  transient analysis time (CPU seconds, one thread) with its accepted and rejected time
  points. 0 A is bounded as 20 nA.
- The deck has no row and is not listed in signoff/goolic.toml. Each run goes through
  `signoff sim` with a scratch configuration (build/study/timestep.toml) that adds it,
  so the header, corner sections and simulator options are the benches' own
  (reltol=1e-4, method=gear, chgtol=1e-16):

      include = "signoff/goolic.toml"
      name = "timestep"

      [[bench]]
      name = "timestep"
      deck = "benches/timestep.sp"

  One run a command, two at a time on the machine, for example

      signoff sim build/study/timestep.toml timestep --corner slow --at iin=20n --at k=3 --out build/study/slow_20n_k3
      signoff sim build/study/timestep.toml timestep --corner tt --at iin=2u --at k=3 --at vdd=1.0 --out build/study/ttv1.0_2u_k3

- The reference is k = 0.25 at tt (20 nA and 2 uA) and at slow 20 nA, and k = 1 at the
  other corners. A run that stops is void, whatever it printed before the stop (the
  bracketed frequencies below were measured before their stop).

## Results on the schematic

| corner | I_in | k | max step | f | f against the reference | CPU s (transient) | points accepted / rejected | outcome |
|---|---|---|---|---|---|---|---|---|
| tt | 20 nA | 0.25 | 1.75 ns | 110.5434 kHz | reference | 372 | 281003 / 13656 | ran through |
| tt | 20 nA | 1 | 7 ns | 110.5446 kHz | +0.0011 % (k = 0.25) | 162 | 94910 / 14818 | ran through |
| tt | 20 nA | 2 | 14 ns | 110.5434 kHz | 0.0000 % (k = 0.25) | 130 | 64089 / 14862 | ran through |
| tt | 20 nA | 3 | 21 ns | 110.5426 kHz | -0.0008 % (k = 0.25) | 114 | 53939 / 14854 | ran through |
| tt | 20 nA | 4 | 28 ns | 110.5417 kHz | -0.0015 % (k = 0.25) | 108 | 49021 / 15113 | ran through |
| tt | 20 nA | 8 | 56 ns | (110.7651 kHz) |  | 153 | 31674 / 10691 | stopped at 391.2 us |
| tt | 20 nA | 16 | 112 ns |  |  | 100 | 19871 / 7721 | stopped at 276.6 us |
| tt | 20 nA | 32 | 224 ns | (111.0660 kHz) |  | 116 | 22922 / 8731 | stopped at 408.3 us |
| tt | 24 nA | 3 | 17.5 ns | 130.8107 kHz |  | 113 | 53377 / 14798 | ran through |
| tt | 24 nA | 4 | 23.3 ns | 130.8095 kHz | -0.0009 % (k = 3) | 110 | 48368 / 14900 | ran through |
| tt | 30 nA | 3 | 14 ns | 161.2121 kHz |  | 114 | 52704 / 14520 | ran through |
| tt | 200 nA | 3 | 2.1 ns | 1.019173 MHz |  | 104 | 48218 / 13183 | ran through |
| tt | 1.6 uA | 3 | 0.263 ns | 8.019981 MHz |  | 90 | 42633 / 11628 | ran through |
| tt | 2 uA | 0.25 | 0.0175 ns | 10.032351 MHz | reference | 332 | 265778 / 7192 | ran through |
| tt | 2 uA | 1 | 0.07 ns | 10.033717 MHz | +0.0136 % (k = 0.25) | 126 | 81230 / 10373 | ran through |
| tt | 2 uA | 2 | 0.14 ns | 10.034105 MHz | +0.0175 % (k = 0.25) | 95 | 51899 / 11160 | ran through |
| tt | 2 uA | 3 | 0.21 ns | 10.033591 MHz | +0.0124 % (k = 0.25) | 90 | 42326 / 11515 | ran through |
| tt | 2 uA | 4 | 0.28 ns | 10.033390 MHz | +0.0104 % (k = 0.25) | 85 | 37777 / 11775 | ran through |
| tt | 2 uA | 8 | 0.56 ns | 10.033504 MHz | +0.0115 % (k = 0.25) | 82 | 30984 / 11976 | ran through |
| tt | 2 uA | 16 | 1.12 ns | 10.033514 MHz | +0.0116 % (k = 0.25) | 73 | 28888 / 12606 | ran through |
| tt | 2 uA | 32 | 2.24 ns | 10.033519 MHz | +0.0116 % (k = 0.25) | 73 | 28934 / 12985 | ran through |
| tt | 2.5 uA | 3 | 0.168 ns | 12.570893 MHz |  | 88 | 42079 / 11835 | ran through |
| tt | 4 uA | 3 | 0.105 ns | 20.434890 MHz |  | 85 | 41319 / 11361 | ran through |
| tt at 1.0 V | 20 nA | 3 | 21 ns | 109.1663 kHz |  | 116 | 52639 / 14612 | ran through |
| tt at 1.0 V | 2 uA | 3 | 0.21 ns | 10.088441 MHz |  | 93 | 41491 / 11034 | ran through |
| slow | 20 nA | 0.25 | 1.75 ns | 89.5522 kHz | reference | 348 | 275702 / 11610 | ran through |
| slow | 20 nA | 1 | 7 ns | 89.5530 kHz | +0.0008 % (k = 0.25) | 144 | 89318 / 12336 | ran through |
| slow | 20 nA | 2 | 14 ns | 89.5523 kHz | +0.0001 % (k = 0.25) | 110 | 58520 / 12552 | ran through |
| slow | 20 nA | 3 | 21 ns | 89.5520 kHz | -0.0002 % (k = 0.25) | 98 | 48313 / 12581 | ran through |
| slow | 20 nA | 4 | 28 ns | 89.6528 kHz | +0.1123 % (k = 0.25) | 85 | 37697 / 9432 | ran through |
| slow | 24 nA | 3 | 17.5 ns | 106.2434 kHz |  | 100 | 47939 / 12620 | ran through |
| slow | 30 nA | 3 | 14 ns | 131.2828 kHz |  | 100 | 47654 / 12230 | ran through |
| slow | 200 nA | 3 | 2.1 ns | 837.1097 kHz |  | 90 | 43369 / 10410 | ran through |
| slow | 1.6 uA | 3 | 0.263 ns | 6.602015 MHz |  | 80 | 39054 / 9695 | ran through |
| slow | 2 uA | 1 | 0.07 ns | 8.265660 MHz | reference | 125 | 77662 / 8060 | ran through |
| slow | 2 uA | 3 | 0.21 ns | 8.265538 MHz | -0.0015 % (k = 1) | 80 | 38710 / 9372 | ran through |
| slow | 2 uA | 4 | 0.28 ns | 8.265335 MHz | -0.0039 % (k = 1) | 74 | 34014 / 9482 | ran through |
| slow | 2.5 uA | 3 | 0.168 ns | 10.363360 MHz |  | 80 | 38327 / 9216 | ran through |
| slow | 4 uA | 3 | 0.105 ns | 16.857407 MHz |  | 81 | 37517 / 9018 | ran through |
| fast | 20 nA | 1 | 7 ns | 133.1321 kHz | reference | 178 | 99359 / 17057 | ran through |
| fast | 20 nA | 2 | 14 ns | 133.1291 kHz | -0.0023 % (k = 1) | 145 | 68818 / 17540 | ran through |
| fast | 20 nA | 3 | 21 ns | 133.1275 kHz | -0.0034 % (k = 1) | 135 | 58754 / 17783 | ran through |
| fast | 20 nA | 4 | 28 ns | 133.1282 kHz | -0.0029 % (k = 1) | 124 | 53805 / 18138 | ran through |
| fast | 24 nA | 3 | 17.5 ns | 157.8573 kHz |  | 128 | 58448 / 16832 | ran through |
| fast | 30 nA | 3 | 14 ns | 194.9696 kHz |  | 126 | 57979 / 17183 | ran through |
| fast | 200 nA | 3 | 2.1 ns | 1.243979 MHz |  | 117 | 53619 / 15696 | ran through |
| fast | 1.6 uA | 3 | 0.263 ns | 9.821846 MHz |  | 104 | 47245 / 13656 | ran through |
| fast | 2 uA | 1 | 0.07 ns | 12.280772 MHz | reference | 140 | 85600 / 12249 | ran through |
| fast | 2 uA | 3 | 0.21 ns | 12.280402 MHz | -0.0030 % (k = 1) | 102 | 46856 / 13877 | ran through |
| fast | 2 uA | 4 | 0.28 ns | 12.280395 MHz | -0.0031 % (k = 1) | 96 | 42285 / 14519 | ran through |
| fast | 2.5 uA | 3 | 0.168 ns | 15.375124 MHz |  | 103 | 46458 / 13414 | ran through |
| fast | 4 uA | 3 | 0.105 ns | 24.935394 MHz |  | 101 | 45680 / 13165 | ran through |

- At 2 uA every bound from k = 1 to k = 32 (0.07 to 2.24 ns) ran through at tt, and all
  of them lie within 0.010 to 0.018 % of k = 0.25 (the reference itself sits about 0.01 %
  below the rest). At slow and fast, k = 3 and k = 4 lie within 0.004 % of k = 1.
- At 20 nA the solver sets the limit. At tt, k = 8, 16 and 32 stopped with "trouble with
  node iin" 277 to 408 us into the run. At slow, k = 4 ran through but gave 89.653 kHz
  against 89.552 kHz (+0.11 %), with a quarter fewer rejected points than its
  neighbours, so the error control took another path there. k = 3 lies within 0.004 %
  of the reference at all three corners.
- k = 3 ran through at every point tried: 20, 24, 30 and 200 nA and 1.6, 2, 2.5 and
  4 uA at tt, slow and fast, and 20 nA and 2 uA at tt and 1.0 V.
- The step bound is a weak lever on cost. The trips take most of the time points: at
  2 uA and tt a period takes about 950 accepted points at k = 3, of which about 650 stay
  at k = 32. So k = 3 saves 5 to 13 % against k = 2, and even k = 32 at 2 uA saves only
  23 %. The number of periods that a bench simulates sets its cost (about 2 to 3 CPU
  seconds a period).
- The 0 A run (tt, k = 2, five periods in a 0.9 ms run, `--at iin=0 --at k=2 --at
  periods=5 --at tstop=0.9m`) gave 9.676 kHz in 90 CPU seconds, and 9.742 kHz in 114 CPU
  seconds on the extracted core.

## Check on the extracted core

After the drawn core was merged, signoff simulates its extracted netlist in every bench.
We ran k = 3 again at both ends and the three corners, against k = 1 (the same
commands with the folders build/study/CORNERx_I_kK):

| corner | I_in | k | max step | f | f against the reference | CPU s (transient) | points accepted / rejected | outcome |
|---|---|---|---|---|---|---|---|---|
| tt | 20 nA | 1 | 7 ns | 112.2888 kHz | reference | 232 | 102273 / 18295 | ran through |
| tt | 20 nA | 3 | 21 ns | 112.2868 kHz | -0.0018 % (k = 1) | 172 | 61634 / 18511 | ran through |
| tt | 2 uA | 1 | 0.07 ns | 10.110640 MHz | reference | 177 | 85904 / 12594 | ran through |
| tt | 2 uA | 3 | 0.21 ns | 10.111377 MHz | +0.0073 % (k = 1) | 127 | 48429 / 14287 | ran through |
| slow | 20 nA | 1 | 7 ns | 90.4665 kHz | reference | 219 | 95472 / 15211 | ran through |
| slow | 20 nA | 3 | 21 ns | 90.4488 kHz | -0.0196 % (k = 1) | 144 | 54408 / 15407 | ran through |
| slow | 2 uA | 3 | 0.21 ns | 8.272280 MHz |  | 111 | 43611 / 11378 | ran through |
| fast | 20 nA | 1 | 7 ns | 134.1339 kHz | reference | 255 | 107751 / 19991 | ran through |
| fast | 20 nA | 3 | 21 ns | 134.1307 kHz | -0.0024 % (k = 1) | 200 | 67429 / 20132 | ran through |
| fast | 2 uA | 3 | 0.21 ns | 12.502441 MHz |  | 161 | 54333 / 17303 | ran through |

Every run went through, and k = 3 stays within 0.02 % of k = 1 (the worst, -0.0196 %,
at slow and 20 nA). A period costs 40 to 50 % more than on the schematic.

## Bound adopted

k = 3 (max step C x 3 mV / I) in the convert bench, and so in `make convert`, from 0 A
(bounded as 20 nA) to 4 uA. Measured after the change with the bench's own bench clock
(6 MHz, three windows of 17 cycles): 10.0335 MHz, code errors 0.43, 0.43 and
0.57, fs_counts 29,395, 4.9 CPU minutes at tt (10.0340 MHz and 5.2 minutes at k = 2);
8.266 MHz and 4.2 minutes at slow (4.6 at k = 2); 12.280 MHz and 5.5 minutes at fast
(5.4 at k = 2). `make convert` took 4.8, 4.6 and 4.0 CPU minutes at 20 nA, 200 nA and
2 uA (5.2, 4.6 and 4.1 at k = 2). The CPU minutes are the user time of each `signoff
sim`. On the extracted core the bench's windows were cut to 10 cycles
(doc/notes/convert_extracted_cost.md); at k = 3 it then took 5.0, 4.5 and 5.8 CPU
minutes at tt, slow and fast, and `make convert` 4.9, 4.6 and 4.0 at 20 nA, 200 nA and
2 uA.

## Other benches

These bounds were the study's recommendations. The last column says what the benches
use now, and which run showed it.

| bench | bound at the study | recommended | reason | now |
|---|---|---|---|---|
| inl | k = 2, 20 nA to 2 uA | k = 3 | its currents lie inside the grid at all three corners (both ends also on the extracted core), and at tt and 1.0 V (the S2 row) at both ends | k = 3 |
| supply | k = 2, 200 nA | k = 3 | 200 nA ran through at all three corners; the bench's other supplies at each corner (ss at 1.32 V, ff at 1.08 V) were not tried, so its first run at k = 3 checks them | k = 3; every whole run since ran through |
| power | k = 2, 2 uA, tt | k = 3 | 2 uA at tt ran through up to k = 32, but the bench averages supply current over the trips, which the study did not judge | k = 3 |
| mismatch | k = 2, 200 nA, slow | k = 2 | mismatch samples move every device and were not in the grid; a stop in one of 80 runs fails the row, so keep k = 2 until one whole mismatch run at k = 3 shows no stop | k = 3: `signoff sim signoff/goolic.toml mismatch --corner slow --samples 40` on 2026-12-26 ran all 40 samples and the nominal through (nominal 0.82362 MHz against 0.823629 at k = 2; worst deviation 2.531 % against 2.607 % at k = 2 in the whole run of 2026-12-26) |
| startup | k = 1.5, 20 nA | k = 1.5 | EN pulses and restarts were not in the grid, and the bench stopped once at k = 2 at fast | k = 2 (C x 2 mV / I = 14 ns); every whole run since ran through |
| bias_start | fixed steps of 0.14 to 14 ns by case | unchanged | supply ramps and in-phase starts were not in the grid | k = 3 (0.21, 2.1 and 21 ns) in every case but ramp_1m, which stopped at tt with "timestep too small ... trouble with node en" 0.526 ms into its 1 ms ramp at 21 ns and keeps 14 ns; the other cases ran through at tt and fast (`signoff sim signoff/goolic.toml bias_start`, 2026-12-26) |
| stage | fixed 20 ps | unchanged | it times events inside one trip | unchanged |
