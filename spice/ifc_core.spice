.subckt ifc_core VDD VSS IIN EN PL YD2
* RING
xmir VDD IIN RAMP1 RAMP2 RAMP3 ifc_mirror
xs1 VDD VSS RAMP3 RAMP1 X1 Y1 YD1 PL PARK VDD   VDD ifc_stage
xs2 VDD VSS RAMP1 RAMP2 X2 Y2 YD2 PL VSS  PARKN BST ifc_stage
xs3 VDD VSS RAMP2 RAMP3 X3 Y3 YD3 PL VSS  VDD   VDD ifc_stage
* The decode reads the stages' buffered YD, so the long decode routes stay off Y, whose
* rise opens the regeneration switch: 22 fF of route on Y cost 6 mV of trip overshoot.

* SET DECODE, S = YD1 YD2 YD3
XS1P SN YD1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS2P SN YD2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS3P SN YD3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS1N SN YD1 SA VSS sg13_lv_nmos w=0.6u l=0.13u   ; 3-high stack, twice the width
XS2N SA YD2 SB VSS sg13_lv_nmos w=0.6u l=0.13u
XS3N SB YD3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XSIP S SN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSIN S SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* CLEAR DECODE, R = NOR3(YD1, YD2, not YD3)
XY3P Y3B YD3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XY3N Y3B YD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR1P RA YD1 VDD VDD sg13_lv_pmos w=1u l=0.13u    ; 3-high stack, twice the width
XR2P RB YD2 RA VDD sg13_lv_pmos w=1u l=0.13u
XR3P R Y3B RB VDD sg13_lv_pmos w=1u l=0.13u
XR1N R YD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR2N R YD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR3N R Y3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRIP RN R VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRIN RN R VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PARK MEMORY, QN LOW WHEN SET
XQS  QN S VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; set: < 0.1 ns
XQE  QN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; EN low sets it too
XQR  QN RN QE VDD sg13_lv_pmos w=0.5u l=0.13u     ; clear in the parked pattern...
XQRE QE ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; ...only with EN high
XQL  QN PL VDD VDD sg13_lv_pmos w=0.15u l=10u     ; ~15 nA, 1/130 of a PL unit: a set decays in ~1 us
XCQ  QN VSS cap_cmim w=4u l=4u                    ; 24 fF
* The clear is as fast as the set. RAMP1's capacitor empties through stage 1's R_comp
* bypass within ~1 ns of PARK, so even a glitch that lands in the parked pattern restarts
* RAMP1 empty.
XENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PRESET BOOST, BST = NAND(PARK, not YD3): RAMP2 rises fast until stage 3 trips
XB1P BST PARK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB2P BST Y3B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB1N BST PARK BA VSS sg13_lv_nmos w=0.6u l=0.13u
XB2N BA Y3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* PARK = NAND(QN, EN)
XP1P PARK QN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP2P PARK EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP1N PARK QN PA VSS sg13_lv_nmos w=0.6u l=0.13u
XP2N PA EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPKP PARKN PARK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPKN PARKN PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ifc_core
