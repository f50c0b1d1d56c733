* ifc_bias: self-biased reference for the sense loads of the GOOLIC ring (PL).
* PL is the gate of a PMOS unit w=2u l=2u with source and bulk at VDD; such a unit carries
* I_UNIT ~ 1 uA at tt. Always on with VDD; about 2 uA from the supply.
*
* Core: beta multiplier in weak inversion on an rppd resistor, I = n U_T ln(16) / R:
*   branch A: XMP1 (PMOS unit, diode, PL) -> XMNC (NMOS cascode) -> 16 x XMN2 -> XR -> VSS
*   branch B: XMP2 (PMOS unit, gate PL)   -> XMND (diode, VC) -> XMN1 (diode, NG) -> VSS
* The lv NMOS in weak inversion loses ~30 mV of threshold per volt of drain (drain-induced
* threshold shift, even at L = 8 um), so an uncascoded XMN2 with its drain on PL made I_REF
* move 7 % over 1.08 - 1.32 V. XMNC holds XMN2's drain at VC - V_GS(XMNC); its gate VC is
* the stacked diode XMND on XMN1 in branch B, so no extra branch is spent.
* Start-up: XMS1 (weak PMOS, gate on VC) pulls SU high while the core is off (VC = 0); XMS3 then
* pulls PL down and both branches conduct; once NG rises, XMS2 (a copy of XMN1) sinks far
* more than XMS1 gives, SU falls to VSS and XMS3 is off; XMS1, now at V_SG = VDD - VC, keeps ~60 nA at tt.
* PL is decoupled to VDD by 2.2 pF cap_cmim (>= 2 pF at the bcs corner, -10 %), so a
* trip in one stage, whose load PMOS leaves triode, does not kick its neighbours' loads.
.subckt ifc_bias VDD VSS PL
* --- core, branch A
XMP1  PL PL VDD VDD sg13_lv_pmos w=2u l=2u   ; the PL unit itself: 1:1 with the stage loads
XMNC  PL VC NK VSS sg13_lv_nmos w=4u l=1u    ; cascode: XMN2's drain no longer follows VDD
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
* 16 units of XMN1's size: n U_T ln 16 ~ 90 mV across XR at tt
XR    NR VSS VSS rppd w=0.5u l=22u b=7      ; ~95 kohm: 8 segments of 22 um, 0.5 um wide (362 squares)
* --- core, branch B
XMP2  VC PL VDD VDD sg13_lv_pmos w=2u l=2u   ; copy of XMP1 into branch B
XMND  VC VC NG VSS sg13_lv_nmos w=1u l=2u    ; cascode bias: VC = V_GS(XMN1) + V_GS(XMND)
XMN1  NG NG VSS VSS sg13_lv_nmos w=4u l=2u   ; diode of the weak-inversion pair
* --- start-up
XMS1  SU VC VDD VDD sg13_lv_pmos w=0.15u l=10u   ; weak pull-up: strong while VC = 0, ~nA once VC is up
XMS2  SU NG VSS VSS sg13_lv_nmos w=4u l=2u       ; copy of XMN1: ~1 uA against XMS1 once started
XMS3  PL SU VSS VSS sg13_lv_nmos w=1u l=1u       ; kick: pulls PL down while SU is high
* --- decoupling and wiring
XCPL  PL VDD cap_cmim w=38.5u l=38.5u  ; 2.2 pF, top plate on PL, bottom plate on VDD
CWPL  PL VSS 20f   ; estimated wire load: PL route to the three stages (~200 um)
.ends ifc_bias
