* ifc_mirror: cascode-free PMOS input mirror of the GOOLIC current-to-frequency converter.
* A diode-connected PMOS on IIN and three equal copies; O1..O3 source the ramp currents.
* Input range 20 nA - 2 uA, VDD 1.08 - 1.32 V, 0 - 70 C, sg13_lv only.
*
* Unit 6u/12u, every unit its own instance (matched units never share a draw):
* - area 72 um2: with the kit's A_VT = 2.2 mV um (PMOS), sigma(V_T) = 0.26 mV a unit;
*   at 200 nA, slow, gm/I = 17 /V, so one output is off the input by sigma 0.62 %
*   and the ring's mean current by sigma 0.50 % (diode plus the mean of three copies).
* - W/L = 0.5: moderate inversion at 2 uA (gm/I 6-7 /V), which lowers the V_T mismatch
*   gain against a W/L = 1 unit (gm/I 8-9 /V, 0.67 % at 200 nA) while V_SG(2 uA) stays
*   0.70 V at ss, 1.08 V, 0 C (<= 0.75 V).
* - Headroom: a copy is saturated while its ramp times, from 0 to V_T plus the overshoot
*   (least V_SD 613 mV at slow, 2 uA; 778 mV tt). Through its hold third the ramp keeps
*   charging, to 849 mV at slow (V_SD 231 mV), so the copy nears triode and kicks the
*   shared gate IIN, and 0.88 mV of the kick is left at the next crossing (0.25 mV tt).
*   The inl and supply figures include it; a ramp clamp would have to leak nothing into a
*   ramp at 20 nA. Figures from benches/stage.sp.
* - L = 12 um: output resistance ~ 70 V / I (0.3 % current change for a 0.24 V supply step
*   at the same ramp voltage), no cascode, so a ramp can time up to VDD - V_DSsat.
* The diode node carries 4 x 72 um2 of gate; with the 2 pF of the sensing path its time
* constant is a few us at 20 nA, well inside the settling time that the benches give
* with EN low.
.subckt ifc_mirror VDD IIN O1 O2 O3
XMD  IIN IIN VDD VDD sg13_lv_pmos w=6u l=12u   ; diode: sets V_SG for the input current
XMO1 O1  IIN VDD VDD sg13_lv_pmos w=6u l=12u   ; copy to stage 1 ramp
XMO2 O2  IIN VDD VDD sg13_lv_pmos w=6u l=12u   ; copy to stage 2 ramp
XMO3 O3  IIN VDD VDD sg13_lv_pmos w=6u l=12u   ; copy to stage 3 ramp
.ends ifc_mirror
