# Offset at 0 A input

With no input current the ring still runs. The sensing path's 500 Mohm sits across the
mirror's diode, whose gate rests about 0.23 V below VDD at a couple of nanoamps
(tt), so the resistor feeds about (VDD - V_SG) / 500 Mohm into the ring. We measured
the frequency at 0 A and at 20 nA and treat the line through the two as the converter's
transfer near zero. Its offset current is

    I_off = 20 nA x f(0) / (f(20 nA) - f(0))

and the code that 0 A gives in the product's window is f(0) x 96 / 32768 Hz.

## Bench

The offset bench (benches/offset.sp, post script benches/lib/post_offset.py) runs the
whole converter with the extracted core, and the reference and the output buffer as
schematics. Each current settles parked at the operating point, and EN rises at 50 ns.
0 A is bounded as 20 nA (C x 3 mV / 20 nA). The deck sizes the 0 A stop time from the
resistor's current at the parked operating point, v(IIN) / 500 Mohm, as 16 periods of
2.6e-13 s A, and echoes it (offset_stop). f is averaged over at least 10 whole periods
after the first two CLK rises, and the window length is read from the counter RTL.

All five runs are from one command on 2026-12-27 at commit 67ed34b (the circuits of the
whole CI run of ffa786f):

    make offset
    # signoff sim signoff/goolic.toml offset --corner tt --at vdd=1.08,1.2,1.32 -j 2 --out build/offset/tt
    # signoff sim signoff/goolic.toml offset --corner slow,fast -j 2 --out build/offset/corners

Two runs went at once on a machine that was running other simulations too, 1,452 s of
wall time and 1,705 s of CPU time in all.

## Results

Every figure is from the extracted core. The resistor's current is v(IIN) / 500 Mohm at
the parked operating point, read back from the stop time that the deck echoes.

| corner | VDD | f(0) | f(20 nA) | I_off | resistor's current | code at 0 A | code at 20 nA |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.08 V | 8.372 kHz | 108.75 kHz | 1.668 nA | 1.702 nA | 24.53 | 318.61 |
| tt, 27 C | 1.2 V | 9.512 kHz | 109.54 kHz | 1.902 nA | 1.934 nA | 27.87 | 320.92 |
| tt, 27 C | 1.32 V | 10.652 kHz | 110.44 kHz | 2.135 nA | 2.167 nA | 31.21 | 323.55 |
| slow (ss, 0 C, wcs) | 1.08 V | 6.355 kHz | 87.365 kHz | 1.569 nA | 1.559 nA | 18.62 | 255.95 |
| fast (ff, 70 C, bcs) | 1.32 V | 11.366 kHz | 134.50 kHz | 1.846 nA | 2.351 nA | 33.30 | 394.03 |

- The offset is 8 to 11 % of the lowest input current, so a reading at 20 nA must have
  it taken off. At tt it follows the resistor's current to within 0.04 nA.
- At tt the offset moves by 1.95 nA/V, close to the resistor's 2 nA/V. Over 1.08 to
  1.32 V that is 0.47 nA, or 2.3 % of a 20 nA reading, and the 0 A code moves from 24.5
  to 31.2 counts (28 counts/V). An offset calibrated at 1.2 V is therefore off by up to
  0.24 nA at the ends of the supply range.
- At fast the offset is 0.51 nA below the resistor's current. We read this as leakage at
  ff and 70 C that takes current from the ramps, which also fits the 20 nA frequency
  falling with temperature at fast (doc/notes/gain_drift.md). It was not isolated
  further. Before the start-up change the gap was 0.69 nA; the preset boost's PMOS, off
  but on every ramp, leaks about 0.18 nA into each at ff and 70 C (an operating point of
  the device alone), which accounts for most of the difference.

## The code at 0 A

The counter assumes that its clock runs faster than the bench clock (32.768 kHz in the
product), so that its counter has stopped before a read and has left its clear before
the next window (rtl/goolic_counter.sv). At 0 A the ring runs at 6.4 to 11.4 kHz at
every corner and supply, below that clock. The codes above are f x 96 / 32768 Hz, and
the counter itself reads fewer: its Icarus smoke test at 9.74 kHz reads 25 or 26 against
28.5 computed (README). We did not run the counter at these frequencies. A code of a
few tens therefore means no input, not a fault. At 20 nA the ring runs at 88 kHz or more
at every corner, above the bench clock.
