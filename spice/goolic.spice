.subckt goolic VDD VSS IIN EN CLK
xcore VDD VSS IIN EN PL YD2 ifc_core
xbias VDD VSS PL ifc_bias
xbuf VDD VSS YD2 EN CLK ifc_outbuf

* ESTIMATED WIRE LOADS
cw_pl PL VDD 6f      ; PL to the three stages, ~60 um of Metal2
cw_y2 YD2 VSS 2f     ; YD2 to the buffer, ~20 um
.ends goolic
