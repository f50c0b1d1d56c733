* ifc_core: the GOOLIC core. Input mirror, three integrating stages in a ring, and PARK
* (EN gated into PARK by one NAND). Hand-written.
*
* Ring: stage 1 senses RAMP3, stage 2 RAMP1, stage 3 RAMP2; RAMPk is charged by Ok of
* the mirror. Y2 rises when RAMP1 crosses V_T: the output tap.
*
* PARK = not EN, or the in-phase memory Q (QN low).
* - Q is SET when X1, X2 and X3 are all low (Y1 Y2 Y3 all high): all three ramps above
*   V_T, which happens only in the in-phase mode (normal running has at most two low).
* - Q is CLEARED only in the parked state: X1 high, X2 high, X3 low (Y1 low, Y2 low,
*   Y3 high). Set and clear exclude each other, so neither dominates. (Normal running
*   passes through this pattern once a period, which refreshes the clear.)
* - Decoded from the Y nodes (Y = not X, strong) so that X stays unloaded.
* - The memory is a capacitor node QN, pulled low by the set and high by the clear, with
*   a ~15 nA pull-up from a weak PL-biased PMOS: it holds a set for ~1 us, far longer
*   than the ~30 ns the ring takes to park, and it has no second stable state. A
*   cross-coupled NOR latch flipped in ngspice under the benches' large time steps
*   (1.3 ns and up) although nothing set it (doc/notes/park_latch_numerical_flip.md).
* PARK resets RAMP1 (RST of stage 1) and presets RAMP2 high (PRE of stage 2): RAMP2 high
* trips stage 3, which holds RAMP3 at 0, which lets X1 rise. The ring parks in ~30 ns
* (the weak preset lifts RAMP2 past V_T), not T/3.
* After EN rises RAMP1 charges from 0 and crosses V_T at T/3 (first Y2 edge), and again at
* 4T/3 (second edge): the first full period ends at 1.33 T.
*
* Gates are near-minimum: nothing here is timing-critical except PARK's reset of the ring
* (a few ns against T/3 = 33 ns at full scale).
.subckt ifc_core VDD VSS IIN EN PL Y2
xmir VDD IIN RAMP1 RAMP2 RAMP3 ifc_mirror
xs1 VDD VSS RAMP3 RAMP1 X1 Y1 PL PARK VDD   ifc_stage
xs2 VDD VSS RAMP1 RAMP2 X2 Y2 PL VSS  PARKN ifc_stage
xs3 VDD VSS RAMP2 RAMP3 X3 Y3 PL VSS  VDD   ifc_stage
* --- set decode: S = Y1 Y2 Y3 (NAND3 + inverter) ---
XS1P SN Y1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS2P SN Y2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS3P SN Y3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS1N SN Y1 SA VSS sg13_lv_nmos w=0.6u l=0.13u   ; 3-high stack: 2x width
XS2N SA Y2 SB VSS sg13_lv_nmos w=0.6u l=0.13u
XS3N SB Y3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XSIP S SN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSIN S SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* --- clear decode: R = not Y1 . not Y2 . Y3 = NOR3(Y1, Y2, not Y3); RN = not R ---
XY3P Y3B Y3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XY3N Y3B Y3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR1P RA Y1 VDD VDD sg13_lv_pmos w=1u l=0.13u    ; 3-high PMOS stack: 2x width
XR2P RB Y2 RA VDD sg13_lv_pmos w=1u l=0.13u
XR3P R Y3B RB VDD sg13_lv_pmos w=1u l=0.13u
XR1N R Y1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR2N R Y2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR3N R Y3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRIP RN R VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRIN RN R VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* --- memory node QN (high = not set) ---
XQS  QN S VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; set: pulls QN low in < 0.1 ns
XQR  QN RN QE VDD sg13_lv_pmos w=0.5u l=0.13u   ; clear: pulls QN high
XQRE QE ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; clear only with EN high
XQE  QN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; EN low sets the memory: a park once begun completes
XENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQL  QN PL VDD VDD sg13_lv_pmos w=0.15u l=10u   ; weak pull-up, ~1/130 of a PL unit (~15 nA): a set decays in ~1 us
XCQ  QN VSS cap_cmim w=4u l=4u                  ; 24 fF: holds a set against XQL and leakage
* --- PARK = NAND(QN, EN): high when EN is low or the memory is set; PARKN = not PARK ---
XP1P PARK QN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP2P PARK EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP1N PARK QN PA VSS sg13_lv_nmos w=0.6u l=0.13u
XP2N PA EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPKP PARKN PARK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPKN PARKN PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ifc_core
