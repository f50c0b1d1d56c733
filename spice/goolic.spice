* goolic: the analog top of the current-to-frequency converter.
* Hand-written. IIN sinks the sensed current (20 nA to 2 uA); EN high runs the ring,
* EN low parks it; CLK is the rail-to-rail output clock for the counter.
.subckt goolic VDD VSS IIN EN CLK
* Core: input mirror, the three integrating stages, EN inverter and PARK latch.
xcore VDD VSS IIN EN PL Y2 ifc_core
* Self-biased sense-load reference; always on with VDD, PL decoupled inside.
xbias VDD VSS PL ifc_bias
* EN-gated output buffer from the Y2 tap (first edge at T/3 after enable).
xbuf VDD VSS Y2 EN CLK ifc_outbuf
* Estimated wire load: PL runs to three stages, about 60 um of Metal2.
cw_pl PL VDD 6f
* Estimated wire load: Y2 to the buffer input, about 20 um.
cw_y2 Y2 VSS 2f
.ends goolic
