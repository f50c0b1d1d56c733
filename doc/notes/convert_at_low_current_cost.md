# Main job at 20 nA: 6.8 CPU minutes, over the 5 of its budget

What failed: the first cut of the short-window main job set the bench clock to 0.6 of
5 MHz/uA x I_in (6 MHz at 2 uA). `make convert IIN=2u` took 4.9 CPU minutes, but
`make convert IIN=20n` took 6.8 CPU minutes. Its windows held 32.7 counts instead of the
28 planned, and the run lasted 151 converter periods at 2.7 CPU seconds a period.

Cause: the converter runs faster per ampere at low current. The sensing path's 500 Mohm
feeds the mirror about 1.8 nA beside the 20 nA (the mirror's gate sits at 0.885 V), and
the loop delay weighs less in a long period. At 20 nA the ring gave 115.5 kHz against the
100 kHz that 5 MHz/uA predicts. A period also costs more there than at 2 uA (2.7 against
2.1 CPU seconds), because the slow trips take many short steps.

Fix: benches/convert_at.py counts 1.5 nA from the sensing path in its expected clock and
sets the bench clock to 0.75 of it, so three windows and their gaps last about 105
converter periods. The converter then runs 1.34 (2 uA) to 1.43 (20 nA) times faster than
the bench clock at tt. Measured afterwards: see the README (make convert at 20 nA,
200 nA and 2 uA).
