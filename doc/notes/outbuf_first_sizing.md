# Output buffer: the first sizing loaded Y2 with 2.5 fF and was six times too fast

What failed: the first cut of spice/ifc_outbuf.spice (NAND with 0.6 um devices, inverters
0.7/1.4, 1.8/3.6, 4.8/9.6 um) drove the 53 fF CLK load with 82 ps edges at ss, 1.08 V,
0 C, against a 0.5 ns limit, but its NAND put 2.5 fF (gate and Miller charge, measured
as the charge the IN source gives over one edge / VDD) on the ring's Y2 node, over the
1-2 fF that Y2 may carry, and drew 1.5 uA at 10 MHz.

Cause: a fan-out of about 2.6 a stage, sized for speed that the clock does not need.

Fix: NAND devices 0.4 um, inverters 0.3/0.6, 0.8/1.6, 2.2/4.4 um: IN 1.6 fF, edges
0.15 ns (rise) and 0.13 ns (fall) at slow, 1.0 uA at 10 MHz (scratch deck at tt, ss and
ff with the kit's sg13g2_buf_2 and 50 fF as load).
