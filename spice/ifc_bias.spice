.subckt ifc_bias VDD VSS PL
* CORE, BRANCH A
XMP1  PL PL VDD VDD sg13_lv_pmos w=2u l=2u       ; the PL unit itself, 1 uA at tt
XMNC  PL VC NK VSS sg13_lv_nmos w=4u l=1u        ; cascode: XMN2's drain no longer follows VDD
XMN2  NK NG NR VSS sg13_lv_nmos w=128u l=2u ng=32 ; K = 32 fingers of XMN1
XR    NR VSS VSS rppd w=0.5u l=26.8u b=7         ; ~115 kohm for n U_T ln 32 at 1 uA; 8 segments
* K = 32: the loop gain is about 1 / (1 + ln K), -10.7 dB at tt. One device of 32 fingers
* draws its mismatch over their whole area, as 32 units would, at a thirty-second of the
* simulation cost.

* CORE, BRANCH B
XMP2  VC PL VDD VDD sg13_lv_pmos w=2u l=2u
XMND  VC VC NG VSS sg13_lv_nmos w=1u l=2u        ; VC = V_GS(XMN1) + V_GS(XMND), the cascode's gate
XMN1  NG NG VSS VSS sg13_lv_nmos w=4u l=2u

* START-UP
XMS1  SU VC VDD VDD sg13_lv_pmos w=0.15u l=10u   ; strong while VC = 0, ~60 nA once started
XMS2  SU NG VSS VSS sg13_lv_nmos w=4u l=2u       ; copy of XMN1, ~1 uA against XMS1 once started
XMS3  PL SU VSS VSS sg13_lv_nmos w=1u l=1u       ; kick: pulls PL down while SU is high

* DECOUPLING
XCPL  PL VDD cap_cmim w=38.5u l=38.5u            ; 2.2 pF, at least 2 pF at the bcs corner

* ESTIMATED WIRE LOADS
CWPL  PL VSS 20f                                 ; PL to the three stages, ~200 um
.ends ifc_bias
