.subckt ifc_bias VDD VSS PL
* CORE, BRANCH A
XMP1  PL PL VDD VDD sg13_lv_pmos w=2u l=2u       ; the PL unit itself, 1 uA at tt
XMNC  PL VC NK VSS sg13_lv_nmos w=4u l=1u        ; cascode: XMN2's drain no longer follows VDD
XMN2_01 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_02 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_03 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_04 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_05 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_06 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_07 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_08 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_09 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_10 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_11 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_12 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_13 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_14 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_15 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_16 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_17 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_18 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_19 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_20 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_21 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_22 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_23 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_24 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_25 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_26 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_27 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_28 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_29 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_30 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_31 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XMN2_32 NK NG NR VSS sg13_lv_nmos w=4u l=2u
XR    NR VSS VSS rppd w=0.5u l=26.8u b=7         ; ~115 kohm for n U_T ln 32 at 1 uA; 8 segments
* K = 32 units of XMN1's size: the loop gain is about 1 / (1 + ln K), -10.7 dB at tt.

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
