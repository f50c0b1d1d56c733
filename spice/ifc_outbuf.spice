.subckt ifc_outbuf VDD VSS IN EN OUT
* GATE
XMn_in  nb  IN  ns  VSS sg13_lv_nmos w=0.4u l=0.13u   ; IN next to the output: the late input finds the stack node discharged
XMn_en  ns  EN  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMp_in  nb  IN  VDD VDD sg13_lv_pmos w=0.4u l=0.13u   ; 1.6 fF on Y2 with its Miller share
XMp_en  nb  EN  VDD VDD sg13_lv_pmos w=0.4u l=0.13u

* DRIVER CHAIN
XMn1 o1 nb VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; 1.2 fF
XMp1 o1 nb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMn2 o2 o1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u        ; 3.2 fF, fan-out near 2.7
XMp2 o2 o1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XMn3 OUT o2 VSS VSS sg13_lv_nmos w=2.2u l=0.13u       ; 9 fF into 53 fF: 0.15 ns edges at slow
XMp3 OUT o2 VDD VDD sg13_lv_pmos w=4.4u l=0.13u

* ESTIMATED WIRE LOADS
cw_nb nb VSS 0.5f
cw_o1 o1 VSS 0.5f
cw_o2 o2 VSS 1f
.ends ifc_outbuf
