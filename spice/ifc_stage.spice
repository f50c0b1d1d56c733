* ifc_stage: one inverter-assisted integrating stage of the GOOLIC ring.
* Hand-written. RAMP integrates the mirrored input current on C (cap_cmim, bottom plate
* to VSS through R_comp). When IN (the previous stage's ramp) passes V_T, the sense NMOS
* pulls X low against the load I_L, the inverter drives Y high and the discharge NMOS
* resets RAMP, which releases the next stage.
*
* V_T is V_GS of the sense NMOS at I_L = 10 uA (391 mV at tt, 439 mV at slow, from the
* stage bench's replica), fixed by the PL reference and not by the input current.
* The load is a short-L PMOS copy, not the w=2u l=2u PL unit itself: a PL unit on X
* shows 16.5 fF in triode (X near VDD, the region X crosses just before the trip) and
* 2 fF in saturation per uA, so a 10 uA load of units gave a 36 mV trip overshoot at the
* 2 uA slope with an ideal IN ramp (doc/notes/stage_load_units.md). One PL unit per stage
* feeds a local NMOS turnaround and a short-L PMOS diode (PF); the loads are w=1u l=0.5u
* copies of PF at 2 uA each (14 mV in the same test). In the ring, where X already sags
* before IN reaches V_T, the stage bench reads 31 mV at 2 uA, tt.
*
* Regeneration: three of the five load copies (6 uA) hang behind a PMOS switch gated by Y.
* When X falls and Y rises, I_L drops to 4 uA, which pulls X down faster and holds the
* decision: the release threshold is 335 mV against 393 mV for the trip (57 mV of
* hysteresis, DC, tt), so noise on IN near V_T cannot make a second edge. Two copies stay
* on so that X is released in ~1.3 ns when IN is reset.
*
* R_comp C sets the ramp's start level to I R_comp, which cancels part of the constant
* loop delay (inverter, discharge, release of the next stage's X). R_comp ~20 kohm (the
* stage bench reads a 40 mV start at 2 uA), R C ~2.8 ns: C discharges through R_comp
* within the hold (5 R C ~14 ns < T/3 ~20 ns at the fast corner's full scale, ~17 MHz;
* 1.4 mV left at release at tt). The loop delay is 5.4 ns at tt, so ~2.6 ns stays
* uncompensated; a larger R_comp would break the hold condition at fast.
*
* RST (active high) resets RAMP; PRE (active low) presets RAMP high to a clamped ~0.6 V.
* Both are used by PARK in ifc_core; the stages stay identical, unused ones tied off.
.subckt ifc_stage VDD VSS IN RAMP X Y PL RST PRE
* --- local load bias: one PL unit (1 uA at tt) turned into a short-L PMOS bias PF ---
XLU  NB PL VDD VDD sg13_lv_pmos w=2u l=2u      ; PL unit: 1 uA at tt, the stage's I_L reference
XNB  NB NB VSS VSS sg13_lv_nmos w=0.5u l=2u    ; NMOS diode, long L for matching to XNC
XNC  PF NB VSS VSS sg13_lv_nmos w=0.5u l=2u    ; copy 1:1, 1 uA into the PF diode
XPF  PF PF VDD VDD sg13_lv_pmos w=0.5u l=0.5u  ; PF diode, half the load width: loads carry 2 uA
* --- sense NMOS and load ---
XMS  X IN VSS VSS sg13_lv_nmos w=2u l=0.5u     ; sense: V_T = V_GS at 10 uA; L=0.5u for low DIBL; gate 1 um2 (~8 fF), small against C
XLA1 X PF VDD VDD sg13_lv_pmos w=1u l=0.5u    ; always-on load, 2 uA: keeps X up while IN is low, holds the trip
XLA2 X PF VDD VDD sg13_lv_pmos w=1u l=0.5u    ; always-on load, 2 uA: with XLA1, releases X in ~1 ns
XLB1 XS PF VDD VDD sg13_lv_pmos w=1u l=0.5u    ; switched load, 2 uA
XLB2 XS PF VDD VDD sg13_lv_pmos w=1u l=0.5u    ; switched load, 2 uA
XLB3 XS PF VDD VDD sg13_lv_pmos w=1u l=0.5u    ; switched load, 2 uA
XSW  X Y XS VDD sg13_lv_pmos w=1u l=0.13u      ; regeneration switch: opens when Y rises (I_L 10 -> 4 uA)
* --- inverter X -> Y, discharge, reset, preset ---
XIP  Y X VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; inverter: weak PMOS, strong NMOS: V_M ~0.52 V at tt, below the fold of X (~0.56 V, benches/noise.sp), so Y moves only once the regeneration has taken X down
XIN  Y X VSS VSS sg13_lv_nmos w=1u l=0.13u     ; inverter: drives ~8 fF on Y in ~0.1 ns
XMD  RAMP Y VSS VSS sg13_lv_nmos w=1u l=0.13u  ; discharge: ~0.3 mA, resets C in ~0.3 ns; L=0.13u leaks less than 0.3u (halo)
XMR  RAMP RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; reset by PARK (stage 1 only)
* preset (stage 2 only, PRE low): a weak PMOS pulls RAMP up into an NMOS diode clamp, so
* RAMP parks near 0.6 V, above V_T but below the mirror's triode edge; a preset to VDD put
* the mirror's output in triode and kicked its gate by 16 mV at 2 uA on enable
* (doc/notes/park_preset_mirror_kick.md).
XMP  RAMP PRE VDD VDD sg13_lv_pmos w=0.3u l=4u   ; weak preset pull-up, ~4 uA at tt (park only)
XPIP PRH PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; PRH = not PRE
XPIN PRH PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMKS KC PRH VSS VSS sg13_lv_nmos w=1u l=0.13u  ; clamp enable: off (gate at VSS) in the running stages
XMK  RAMP RAMP KC VSS sg13_lv_nmos w=0.3u l=2u  ; clamp diode, W/L = 0.15: RAMP parks at 0.55-0.66 V (0-2 uA) at tt, slow and fast
* --- integrating capacitor and R_comp ---
XC   RAMP BP cap_cmim w=10u l=9.3u             ; C = 140 fF; with ~10 fF of parasitics and the residual delay: 10 MHz at 2 uA, tt
XR   BP VSS VSS rppd w=0.5u l=50u              ; R_comp ~20 kohm: R C ~2.8 ns (hold condition at fast, see above)
.ends ifc_stage
