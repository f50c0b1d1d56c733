.subckt ifc_mirror VDD IIN O1 O2 O3
XMD  IIN IIN VDD VDD sg13_lv_pmos w=6u l=12u   ; 72 um2 a unit: 0.5 % (sigma) on the ring's mean current at 200 nA, slow
XMO1 O1  IIN VDD VDD sg13_lv_pmos w=6u l=12u   ; long L: ~70 V / I of output resistance, no cascode
XMO2 O2  IIN VDD VDD sg13_lv_pmos w=6u l=12u
XMO3 O3  IIN VDD VDD sg13_lv_pmos w=6u l=12u
* A copy is saturated while its ramp times, from 0 to V_T plus the overshoot. Through the
* hold third the ramp keeps charging and the copy nears triode, which kicks IIN; what is
* left of the kick at the next crossing lies inside the inl and supply figures.
.ends ifc_mirror
