# Gain drift from 0 to 70 C

The converter's gain is the slope of frequency against input current between the ends of
the range, G = (f(2 uA) - f(20 nA)) / (2 uA - 20 nA). The drift bench (benches/drift.sp,
post script benches/lib/post_drift.py) measures both ends in one run on the extracted core,
with the reference and the output buffer as schematics.

- Each current settles parked at the operating point, and EN rises at 50 ns.
- The transient runs 24 periods of 2.6e-13 s A after EN, with the step bound C x 3 mV / I.
- f is averaged over at least 20 whole periods after the first two CLK rises.
- The sensing path and the CLK load are the inl bench's.

We ran the bench at 0 and 70 C at each corner's own process, passives and supply, so the
slow runs are ss at 1.08 V with wcs passives and the fast runs ff at 1.32 V with bcs
passives. The drift is (G(70 C) - G(0 C)) / G_mean / 70 C, with G_mean the mean of the
two gains, because the slow and fast corners have no run at 27 C.

## Runs

All six runs are from one command on 2026-12-27, commit 67ed34b (the circuits of the
whole CI run of ffa786f):

    make drift
    # signoff sim signoff/goolic.toml drift --corner tt,slow,fast --at temp=0,70 -j 2 --out build/drift

Two runs went at once. The command took 1,254 s of wall time and 1,553 s of CPU time,
about 4.3 minutes a run, on a machine that was running other simulations too.

| corner | temp | f(20 nA) | f(2 uA) | gain |
|---|---|---|---|---|
| tt, 1.2 V | 0 C | 107.355 kHz | 9.57773 MHz | 4.78302 MHz/uA |
| tt, 1.2 V | 70 C | 112.355 kHz | 10.23745 MHz | 5.11368 MHz/uA |
| slow (ss, 1.08 V, wcs) | 0 C | 87.365 kHz | 7.94840 MHz | 3.97022 MHz/uA |
| slow (ss, 1.08 V, wcs) | 70 C | 92.197 kHz | 8.53008 MHz | 4.26156 MHz/uA |
| fast (ff, 1.32 V, bcs) | 0 C | 135.073 kHz | 11.61491 MHz | 5.79790 MHz/uA |
| fast (ff, 1.32 V, bcs) | 70 C | 134.495 kHz | 12.39670 MHz | 6.19303 MHz/uA |

## Drift

| corner | gain drift | f(20 nA) drift | f(2 uA) drift |
|---|---|---|---|
| tt | +955 ppm/C | +650 ppm/C | +951 ppm/C |
| slow | +1,011 ppm/C | +769 ppm/C | +1,009 ppm/C |
| fast | +942 ppm/C | -61 ppm/C | +930 ppm/C |

Every figure is from the extracted core. The gain rises by about 1,000 ppm/C at every
corner, 6.6 to 7.1 % over the range. It follows 1 / (C V_T), and this bench does not
separate the sense threshold's share from the reference's and the capacitor's. A gain
calibrated at 35 C is therefore off by about 3.5 % at 0 and at 70 C, and one calibrated
at an end of the range by about 7 % at the other.

At fast the 20 nA frequency falls slightly from 0 to 70 C while every other figure rises.
A current lost at both ends alike cancels in the gain. The offset bench shows about
0.5 nA missing at fast, 70 C (doc/notes/offset_zero_input.md), and we have not looked
further into the cause.

Before the start-up change, at commit 01c23d2, two runs of the same deck at tt (`signoff
sim signoff/goolic.toml drift --corner tt --at temp=0` and `--at temp=70`, each with its
own --out folder, at once, 266 and 276 s) printed the same figures to the last digit as
that commit's `make drift`.
