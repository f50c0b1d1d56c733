Crossings
=========

CI judges the rows at three corners that move process, supply, temperature and the
passives together. The specification's ranges also allow corners where they pull apart,
and we run the benches that carry rows there once, outside CI. Slow and cold at the low
supply (ss, 1.08 V, 0 C, wcs passives) is CI's slow corner itself, so the crossings add
three corners:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - fast_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

signoff/crossings/goolic_crossings.toml holds these corners and rows of its own that
carry the specification's limits, on the same cells as CI (the core extracted, the
reference and the buffer as schematics). We ran on 2026-12-26, with the circuits and
benches of the whole CI run in the README:

::

    make crossings
    signoff sim signoff/crossings/goolic_crossings.toml supply

The first command ran inl, startup, bias_start, bias_loop and the core bench at the
three crossings in 1,587 s on 8 cores. Its supply row was refused, because the supply
deck sweeps its own supply and never reads {vdd}. The row then got the reason that the
locked supply row has (commit 36f71d0), and the second command ran the supply bench
alone at the three crossings. The first command ran at commit 7c60ac5. After the
bias_start bench gained its case tripped_2u (the set decode from the pattern it reads),
the bench alone ran again at the three crossings:

::

    signoff sim signoff/crossings/goolic_crossings.toml bias_start --corner C

All six cases started at each crossing, tripped_2u with QN down to -47, -49 and -51 mV
(fast_hot_low, ss_bcs, ff_wcs).

.. list-table:: Results
   :header-rows: 1

   * - row
     - limit
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - INL, 20 nA to 2 uA
     - at most 2 %FS
     - 0.171 %
     - 0.777 %
     - 1.762 %
   * - supply shift at 200 nA, 1.08 to 1.32 V
     - at most 3 %
     - 0.676 %
     - 0.037 %
     - 0.526 %
   * - start-up, highest of 29 cases
     - at most 1.5
     - 1.350
     - 1.359
     - 1.348
   * - start-up of the reference and the ring, 5 cases, then 6
     - started
     - all
     - all
     - all
   * - largest loop gain of the reference
     - at most -6 dB
     - -10.50 dB
     - -10.60 dB
     - -10.92 dB
   * - core alone at 2 uA
     - 7 to 14 MHz
     - 12.80 MHz
     - 8.89 MHz
     - 12.14 MHz

Every row is met. The start-up's lowest ratios (0.336 to 0.346) are the runt CLK edge
after a 2 ns EN-low pulse at T/6 (doc/notes/startup_runt_clk_edge.md).

ff_wcs is the worst INL of any corner we ran, 1.76 % against the 2 % row and over the
1 % design target. Its 2 uA point lies about 4 % above the line through the others
(f/I of 6.07 MHz/uA against 5.84 to 5.97 below it). With wcs passives R_comp C is about
21 % longer than typical, 6.5 ns against the fast transistors' loop delay, so R_comp C
overcompensates at full scale, and 5 R_comp C (32 ns) no longer fits in the hold third
(27 ns at 12.1 MHz), so C starts the next ramp with charge left. ss_bcs shows the other
side (0.78 %, undercompensated). A shorter R_comp for the fast, wcs corner would cost
INL at the others; we keep the present sizing and record the crossing here.
