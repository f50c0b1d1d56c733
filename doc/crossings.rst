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

ff_wcs was run at 1.32 V only. ff with wcs passives at 1.08 V and 70 C is not among the
crossings run here.

signoff/crossings/goolic_crossings.toml holds these corners and rows of its own that
carry the specification's limits, on the same cells as CI (the core extracted, the
reference and the buffer as schematics). Its startup row at 200 nA and 2 uA is the
project row of CI's configuration. We ran it on 2026-12-27 at commit 67ed34b, whose
circuits are those of the whole CI run in the README (ffa786f):

::

    make crossings

It ran inl, supply, startup (20 nA, 200 nA and 2 uA), bias_start, bias_loop and the
core bench at the three crossings in 1,249 s on 8 cores, beside other simulations.

.. list-table:: Results
   :header-rows: 1

   * - row
     - limit
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - INL, 20 nA to 2 uA
     - at most 2 %FS
     - 0.203 %
     - 0.804 %
     - 1.579 %
   * - supply shift at 200 nA, 1.08 to 1.32 V
     - at most 3 %
     - 0.841 %
     - 0.063 %
     - 0.679 %
   * - start-up at 20 nA, highest of 29 cases
     - at most 1.5
     - 1.344
     - 1.355
     - 1.343
   * - start-up at 200 nA and 2 uA, highest of 25 and 21 cases
     - at most 1.5
     - 1.363
     - 1.379
     - 1.359
   * - start-up of the reference and the ring, 6 cases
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
     - 12.56 MHz
     - 8.75 MHz
     - 11.89 MHz

Every row is met. The start-up's lowest ratios (0.330 to 0.379) are the runt CLK edge
after a 2 ns EN-low pulse at T/6 (doc/notes/startup_runt_clk_edge.md). bias_start's case
tripped_2u took QN down to -57, -67 and -59 mV (fast_hot_low, ss_bcs, ff_wcs).

ff_wcs is the worst INL of any corner we ran, 1.58 % against the 2 % row and over the
1 % design target. Its 2 uA point lies about 3 % above the line through the others
(f/I of 5.95 MHz/uA against 5.75 to 5.89 from 43 nA to 928 nA). With wcs passives
R_comp C is about 21 % longer than typical, 6.5 ns against the fast transistors' loop
delay, so R_comp C overcompensates at full scale, and 5 R_comp C (32 ns) no longer fits
in the hold third (28 ns at 11.9 MHz), so C starts the next ramp with charge left.
ss_bcs shows the other side (0.80 %, undercompensated). A shorter R_comp for the fast,
wcs corner would cost INL at the others; we keep the present sizing and record the
crossing here.
