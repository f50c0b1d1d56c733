# INL bench: periods averaged

The inl bench averaged at least 20 whole periods at each current after the ring's first
two rises. With the model, the counter's benches, the flow and three planted faults,
the whole `.ci/run` on a clean clone of 4af181c took 1,838 s, over its 30 minutes, and
the inl bench's six runs (three corners, and 1.0 V at each) were a third of its CPU time.

We took the waveforms of that run's inl bench (build/signoff/goolic/spec/inl/, 21 or
more whole periods after the first two rises at every point) and averaged the first N
periods after those two rises, for N from 6 to 20. The table gives the largest change of
any point's frequency against N = 20, and the INL.

| run | N = 6 | N = 8 | N = 10 | N = 12 | N = 16 | N = 20 |
|---|---|---|---|---|---|---|
| tt | 377 ppm, 0.1082 % | 266, 0.1073 | 186, 0.1066 | 128, 0.1061 | 49, 0.1054 | 0, 0.1050 |
| slow | 166, 0.1423 | 116, 0.1416 | 81, 0.1411 | 55, 0.1407 | 21, 0.1401 | 0, 0.1398 |
| fast | 614, 0.2330 | 433, 0.2294 | 304, 0.2267 | 209, 0.2248 | 81, 0.2222 | 0, 0.2206 |
| tt, 1.0 V | 256, 0.1489 | 180, 0.1478 | 125, 0.1470 | 86, 0.1464 | 33, 0.1456 | 0, 0.1451 |
| slow, 1.0 V | 962, 0.1612 | 1256, 0.1605 | 1366, 0.1600 | 1422, 0.1596 | 220, 0.1579 | 0, 0.1574 |
| fast, 1.0 V | 408, 0.1731 | 289, 0.1722 | 205, 0.1716 | 139, 0.1710 | 54, 0.1704 | 0, 0.1699 |

The early periods run long while IIN recovers from the park, so a shorter average reads
slightly low, most at 2 uA. At slow and 1.0 V one point still moves by 0.14 % at N = 12,
because its ring settles more slowly there.

We kept the time-step study's bound for a change of measurement: the largest change of
f under 0.05 %. N = 16 meets it at every corner and supply (at most 0.022 %) and moves
the INL by at most 0.0016 %FS; N = 12 does not. The bench now stops each point 17.3
periods after its second rise and averages at least 16 whole periods, which takes about
a fifth off each of its runs.
