# CI time: the budget of each bench and corner

The whole `.ci/run` aims at 30 minutes on 8 cores, the extracted core included. A whole
signoff run keeps 8 simulations going and starts the benches in the order of the locked
rows that use them: inl, supply, mismatch, startup, power, convert, bias_start,
bias_loop. The faults run after the rows. So the run ends with bias_start and the
fault's reruns of the supply bench, and a long bias_start case sets the tail.

## How the minutes were read

Each bench run leaves its deck (run.sp, or header.spice for a command) and its logs in
build/signoff/goolic/spec/BENCH/CORNER/. The minutes below are the time from the deck to
the last log of each run, so they are wall minutes of a single-thread run on a machine
that ran 8 to 12 such runs at once, not CPU minutes. A run that shares the cores with
more runs than there are cores reads long. The start is seconds after the first bench
started. The whole run's CPU time is `time .ci/run`'s user time. Since run B, a
bias_start run is three ngspice processes at once (four since run E), so its minutes are
the longest group's, and its CPU minutes about twice to three times that.

## Whole runs on a clean clone

| run | commit | CI wall time | goolic.toml | user time |
|---|---|---|---|---|
| CI on record | 5a09435 | 3,130 s | 3,094 s | not printed |
| A | afb1828 | 3,034 s | 2,996 s | not printed |
| B | 8f7c5a9 | 1,995 s | 1,987 s | 206 min |
| C | 36f71d0 | 1,564 s | 1,556 s | 183 min |
| D | 3ade920 | 1,650 s | 1,641 s | 195 min |
| E | 0494d7c | 1,763 s | 1,754 s | 209 min |
| F | 626ceb3 | 1,608 s | 1,587 s | 204 min |
| G | 36dc4a9 | 1,789 s | 1,780 s | 220 min |
| H | 4af181c | 1,838 s | 1,829 s | 222 min |
| I | 91618b9 | 1,641 s | 1,628 s | 196 min |
| J | dfc7c0d | 1,563 s | 1,554 s | 188 min |
| K | 32f5015 | 1,703 s | 1,690 s | 207 min |
| L | ffa786f | 1,745 s | 1,737 s | 221 min |
| M | 7d4e1e7 | 1,543 s | 1,534 s | 195 min |

Run A had the bias_start deck in one piece (one ngspice a corner, 15 to 21 minutes), the
inl bench at 27 periods a point and supply at 26. Run B had inl stopping each point
early from the last point's frequency, supply at 14 periods, the mismatch nominal shared
by the samples, mismatch at C x 3 mV / I, bias_start in three groups of cases at once,
and signoff/ifc_core.toml at the lowest priority. A scratch study of the 1 ms ramp ran
beside run B's last bias_start corner, so that corner and the faults read long. Run C
added the 1 ms ramp with an idle input and convert windows of 6 cycles. Run D changed
only documents, test headers and the CI script's comments against run C, and shows how
much a whole run varies from one clone to the next. Run E added bias_start's case
tripped_2u as a fourth group of its own (ref_2u and tripped_2u, about 100 s beside the
other groups); its tail was the planted fault's three supply runs, 170 to 195 s after
every row had run, on three of the eight cores. Run F ran the supply bench's three
supplies as three processes at once, which took the fault's reruns to 70 to 78 s. The
user time moved by 12 to 14 minutes between runs C, D and E with almost the same work,
so a run's CPU minutes vary by about 7 % on this machine.

Run G added the model bench (eleven transistor runs a corner at once), its planted
fault (the model bench again at every corner), the counter's bench, reset test and flow
and the logic fault, and made the inl, supply, mismatch and core benches stop a set
number of the ring's own periods after its second rise (Time step, doc/benches.rst).
Its tail was bias_start at fast, which could start only at 1,214 s, and the faults, 200
s after every row had run, the supply fault's three corners two at a time. Run H cut the
model bench to ten runs of three periods and the power bench by its own periods, and
still took 1,838 s, 49 s more than G with 2 minutes more CPU time. Run I averages 16
periods a point in the inl bench, from a recorded study (doc/notes/inl_periods_study.md),
and fits the model at four currents. Run J changed only documents and plots against run I and gave the same
figures. Run K shared the end-point fit between the INL figure and its plot, which
left every figure as it was; it took 140 s more than J with 19 minutes more CPU time for
the same work, so a whole run here can land 2 to 3 minutes either side of 27 minutes.

Run L added the startup bench at 200 nA and 2 uA at the three corners (row
startup_high_current), six runs of 3.5 to 5.5 minutes that start after every locked row
has started, near 1,190 s, and end by 1,554 s, before the faults. The reference's K = 32
side became one device of 32 fingers in the same run, which left the inl runs at 8.9 to
10.8 minutes against 9.2 to 10.3 in run I. The run stayed within 30 minutes but took
221 CPU minutes, over the 200 that a 2-core machine needs to land within its 120 minutes
(signoff/pending). Run M changed only documents and the model's default terms against
run L, printed the same figures, and took 1,543 s and 195 CPU minutes: the same work
lands either side of 200.

## Run B, per bench and corner

| bench | corner | start (s) | end (s) | minutes |
|---|---|---|---|---|
| inl | fast | 0 | 687 | 11.4 |
| inl | fast_vdd_1.0 | 0 | 666 | 11.1 |
| inl | slow | 0 | 738 | 12.3 |
| inl | slow_vdd_1.0 | 0 | 723 | 12.1 |
| inl | tt | 0 | 708 | 11.8 |
| inl | tt_vdd_1.0 | 0 | 696 | 11.6 |
| supply | slow | 0 | 206 | 3.4 |
| supply | tt | 0 | 240 | 4.0 |
| supply | fast | 206 | 446 | 4.0 |
| mismatch | slow, 40 samples | 240 | 813 | 24.5 |
| startup | tt | 775 | 1208 | 7.2 |
| startup | slow | 782 | 1244 | 7.7 |
| startup | fast | 795 | 1196 | 6.7 |
| convert | tt | 795 | 1284 | 8.2 |
| convert | slow | 808 | 1230 | 7.0 |
| convert | fast | 811 | 1359 | 9.1 |
| power | tt | 795 | 971 | 2.9 |
| bias_start | tt | 813 | 1474 | 11.0 |
| bias_start | slow | 971 | 1474 | 8.4 |
| bias_start | fast | 1196 | 1812 | 10.3 |
| bias_loop | tt | 1208 | 1210 | 0.0 |
| bias_loop | slow | 1210 | 1212 | 0.0 |
| bias_loop | fast | 1212 | 1214 | 0.0 |
| fault startup_never_released (supply) | fast | 1814 | 1986 | 2.9 |
| fault startup_never_released (supply) | slow | 1814 | 1965 | 2.5 |
| fault startup_never_released (supply) | tt | 1814 | 1972 | 2.6 |

## Run C, per bench and corner

| bench | corner | start (s) | end (s) | minutes |
|---|---|---|---|---|
| inl | fast | 0 | 682 | 11.4 |
| inl | fast_vdd_1.0 | 0 | 661 | 11.0 |
| inl | slow | 0 | 733 | 12.2 |
| inl | slow_vdd_1.0 | 0 | 717 | 11.9 |
| inl | tt | 0 | 710 | 11.8 |
| inl | tt_vdd_1.0 | 0 | 698 | 11.6 |
| supply | slow | 0 | 200 | 3.3 |
| supply | tt | 0 | 233 | 3.9 |
| supply | fast | 200 | 451 | 4.2 |
| mismatch | slow, 40 samples | 233 | 799 | 23.3 |
| startup | tt | 766 | 1144 | 6.3 |
| startup | slow | 776 | 1179 | 6.7 |
| startup | fast | 781 | 1148 | 6.1 |
| power | tt | 782 | 932 | 2.5 |
| convert | tt | 785 | 1134 | 5.8 |
| convert | slow | 796 | 1082 | 4.8 |
| convert | fast | 798 | 1194 | 6.6 |
| bias_start | tt | 799 | 1173 | 6.2 |
| bias_start | slow | 932 | 1249 | 5.3 |
| bias_start | fast | 1082 | 1375 | 4.9 |
| bias_loop | tt | 1134 | 1136 | 0.0 |
| bias_loop | slow | 1136 | 1137 | 0.0 |
| bias_loop | fast | 1137 | 1139 | 0.0 |
| fault startup_never_released (supply) | fast | 1377 | 1554 | 3.0 |
| fault startup_never_released (supply) | slow | 1377 | 1531 | 2.6 |
| fault startup_never_released (supply) | tt | 1377 | 1538 | 2.7 |

## Run F, per bench and corner

A supply or bias_start run is three or four ngspice processes at once, so its minutes
are the longest process's. signoff/ifc_core.toml (DRC 587 s, the core bench at nice 19)
ended last, 12 s after the converter's configuration.

| bench | corner | start (s) | end (s) | minutes |
|---|---|---|---|---|
| inl | fast | 0 | 807 | 13.4 |
| inl | fast_vdd_1.0 | 0 | 783 | 13.1 |
| inl | slow | 0 | 848 | 14.1 |
| inl | slow_vdd_1.0 | 0 | 847 | 14.1 |
| inl | tt | 0 | 813 | 13.6 |
| inl | tt_vdd_1.0 | 0 | 809 | 13.5 |
| supply | slow | 0 | 112 | 1.9 |
| supply | tt | 0 | 125 | 2.1 |
| supply | fast | 112 | 222 | 1.8 |
| mismatch | slow, 40 samples | 125 | 871 | 26.1 |
| startup | tt | 843 | 1289 | 7.4 |
| startup | slow | 844 | 1319 | 7.9 |
| startup | fast | 847 | 1280 | 7.2 |
| convert | tt | 849 | 1272 | 7.0 |
| convert | slow | 856 | 1173 | 5.3 |
| convert | fast | 866 | 1342 | 7.9 |
| power | tt | 849 | 1030 | 3.0 |
| bias_start | tt | 871 | 1317 | 7.4 |
| bias_start | slow | 1030 | 1390 | 6.0 |
| bias_start | fast | 1173 | 1506 | 5.5 |
| bias_loop | tt | 1272 | 1274 | 0.0 |
| bias_loop | slow | 1274 | 1276 | 0.0 |
| bias_loop | fast | 1276 | 1278 | 0.0 |
| fault startup_never_released (supply) | fast | 1508 | 1586 | 1.3 |
| fault startup_never_released (supply) | slow | 1508 | 1578 | 1.2 |
| fault startup_never_released (supply) | tt | 1508 | 1580 | 1.2 |

## Run I, per bench and corner

| bench | corner | start (s) | end (s) | minutes |
|---|---|---|---|---|
| inl | fast | 0 | 556 | 9.3 |
| inl | fast_vdd_1.0 | 0 | 549 | 9.2 |
| inl | slow | 0 | 621 | 10.3 |
| inl | slow_vdd_1.0 | 0 | 606 | 10.1 |
| inl | tt | 0 | 594 | 9.9 |
| inl | tt_vdd_1.0 | 0 | 594 | 9.9 |
| supply | slow | 0 | 96 | 1.6 |
| supply | tt | 0 | 87 | 1.4 |
| supply | fast | 87 | 147 | 1.0 |
| mismatch | slow, 40 samples | 96 | 671 | 23.6 |
| startup | tt | 626 | 1138 | 8.5 |
| startup | slow | 628 | 1178 | 9.2 |
| startup | fast | 638 | 1144 | 8.4 |
| power | tt | 647 | 857 | 3.5 |
| model | tt | 649 | 746 | 1.6 |
| model | slow | 658 | 759 | 1.7 |
| model | fast | 662 | 757 | 1.6 |
| convert | tt | 671 | 1149 | 8.0 |
| convert | slow | 746 | 1106 | 6.0 |
| convert | fast | 757 | 1251 | 8.2 |
| bias_start | tt | 759 | 1243 | 8.1 |
| bias_start | slow | 857 | 1264 | 6.8 |
| bias_start | fast | 1106 | 1453 | 5.8 |
| bias_loop | tt | 1138 | 1140 | 0.0 |
| bias_loop | slow | 1140 | 1142 | 0.0 |
| bias_loop | fast | 1142 | 1144 | 0.0 |
| counter_bench | tt | 1144 | 1159 | 0.2 |
| counter_reset | tt | 1144 | 1147 | 0.1 |
| counter_flow | tt | 1147 | 1272 | 2.1 |
| fault counter_saturation_lost (counter_bench) | tt | 1455 | 1491 | 0.6 |
| fault stage_load_on_input (model) | slow | 1456 | 1546 | 1.5 |
| fault stage_load_on_input (model) | tt | 1456 | 1540 | 1.4 |
| fault stage_load_on_input (model) | fast | 1540 | 1584 | 0.7 |
| fault startup_never_released (supply) | slow | 1456 | 1583 | 2.1 |
| fault startup_never_released (supply) | tt | 1456 | 1584 | 2.1 |
| fault startup_never_released (supply) | fast | 1583 | 1626 | 0.7 |

## Run L, per bench and corner

| bench | corner | start (s) | end (s) | minutes |
|---|---|---|---|---|
| inl | fast | 0 | 542 | 9.0 |
| inl | fast_vdd_1.0 | 0 | 540 | 9.0 |
| inl | slow | 0 | 646 | 10.8 |
| inl | slow_vdd_1.0 | 0 | 624 | 10.4 |
| inl | tt | 0 | 605 | 10.1 |
| inl | tt_vdd_1.0 | 0 | 588 | 9.8 |
| supply | slow | 0 | 105 | 1.7 |
| supply | tt | 0 | 91 | 1.5 |
| supply | fast | 91 | 155 | 1.1 |
| mismatch | slow, 40 samples | 105 | 713 | 10.1 |
| startup | tt | 641 | 1186 | 9.1 |
| startup | slow | 642 | 1210 | 9.5 |
| startup | fast | 646 | 1124 | 8.0 |
| power | tt | 649 | 882 | 3.9 |
| model | tt | 652 | 745 | 1.6 |
| model | slow | 674 | 782 | 1.8 |
| model | fast | 695 | 785 | 1.5 |
| convert | tt | 713 | 1182 | 7.8 |
| convert | slow | 745 | 1130 | 6.4 |
| convert | fast | 782 | 1298 | 8.6 |
| bias_start | tt | 785 | 1273 | 8.1 |
| bias_start | slow | 882 | 1306 | 7.1 |
| bias_start | fast | 1124 | 1510 | 6.4 |
| bias_loop | tt | 1130 | 1132 | 0.0 |
| bias_loop | slow | 1132 | 1135 | 0.1 |
| bias_loop | fast | 1135 | 1138 | 0.0 |
| counter_bench | tt | 1138 | 1168 | 0.5 |
| counter_reset | tt | 1168 | 1170 | 0.0 |
| counter_flow | tt | 1170 | 1337 | 2.8 |
| startup | tt iin=200n | 1183 | 1510 | 5.5 |
| startup | tt iin=2u | 1186 | 1452 | 4.4 |
| startup | slow iin=200n | 1210 | 1530 | 5.3 |
| startup | slow iin=2u | 1273 | 1509 | 3.9 |
| startup | fast iin=200n | 1298 | 1554 | 4.3 |
| startup | fast iin=2u | 1306 | 1516 | 3.5 |
| faults (counter_bench, model, supply) | their corners | 1555 | 1737 | 3.0 |

## What set the changes

- inl is a third of the CPU time. Each point must average at least 20 periods after two
  start-up edges. Stopping each later point 25.5 predicted periods after EN, and the
  first at 26 periods of 120 ns, took 27 to 42 periods a point down to 25 to 39.
- The faults start only when every row has run, and the fault reruns the supply bench at
  three corners. The supply bench at 14 periods of 1.3 us (at least 8 averaged) took
  about 3 minutes in one process. With its three supplies at once it took 1.8 to 2.1
  minutes beside the inl runs and 1.2 to 1.3 minutes as the fault's reruns (run F);
  with its start-up fault the slow corner still averages 9 periods.
- The mismatch bench's 40 samples share one nominal run, which the first sample
  simulates.
- bias_start came last and ran 15 to 21 minutes a corner. Its three groups run at once
  now, and its 1 ms ramp, the longest case, no longer carries 20 nA through the ramp
  (about 400 CPU seconds at tt with it, 200 without, `signoff sim` of the case alone).
- Since run G the benches that measure a frequency stop a set number of the ring's own
  periods after its second rise, where stop times predicted from 2.6e-13 s A ran the
  fast corner for up to 1.6 times the periods it needed. In run I the inl bench averages
  16 periods, not 20, which a recorded study shows moves no frequency by more than
  0.022 %.
- The model bench runs its nine transistor runs at once, and its planted fault runs it
  again at each corner. In runs G and H signoff ran each fault's corners two at a time.
- The time-step bound of every bench is C x 3 mV / I where a run showed it safe
  (doc/notes/timestep_study.md); the 1 ms ramp and the startup bench keep C x 2 mV / I.
- signoff/ifc_core.toml runs at nice 19, so its runs take the cores that the
  converter's configuration leaves idle while its last bench and the faults run.

## Over 200 CPU minutes

Runs L and M (221 and 195 CPU minutes for the same simulations) stand in
signoff/pending, because the same work lands either side of 200. The largest shares, from its run
folders: the inl bench's six runs (about 59 wall minutes, two of them the locked 1.0 V
stretch row at each corner), the startup bench's nine runs (about 54), bias_start (its
four groups took 488, 433, 404 and 180 s at tt alone, about 25 CPU minutes a corner),
the mismatch bench's 41 runs (about 25) and convert (about 23). The levers not yet taken
are fewer averaged periods in inl (a new study against doc/notes/inl_periods_study.md)
and shorter bias_start groups. Merging the reference's 32 units into one device did not
show in the run's times.
