.subckt ifc_stage VDD VSS IN RAMP X Y YD PL RST PRE BST
* LOAD BIAS
XLU  NB PL VDD VDD sg13_lv_pmos w=2u l=2u        ; PL unit, 1 uA at tt
XNB  NB NB VSS VSS sg13_lv_nmos w=0.5u l=4u      ; long L: the turnaround matches within 1 %
XNC  PF NB VSS VSS sg13_lv_nmos w=0.5u l=4u      ; 1 uA into PF
XPF  PF PF VDD VDD sg13_lv_pmos w=0.2u l=0.35u   ; sets each load unit near 2.5 uA; longer than the loads for matching
XCPF VDD PF VDD VDD sg13_lv_pmos w=2u l=8u       ; 180 fF of gate on PF
* A trip swings X by a full supply through the loads' Cgd. Without XCPF that kick moves PF,
* and so I_L, while X is still falling: 21 mV of overshoot at 2 uA against 15 mV with it.

* SENSE AND LOADS
XMS  X IN VSS VSS sg13_lv_nmos w=4u l=0.5u       ; V_T = V_GS at 12.5 uA; L for low DIBL; 16 fF of gate on the ramp
XLA  X PF VDD VDD sg13_lv_pmos w=0.5u l=0.25u    ; always on, 2.5 uA: holds X up, releases it
XLB1 XS PF VDD VDD sg13_lv_pmos w=0.5u l=0.25u   ; switched, 2.5 uA each
XLB2 XS PF VDD VDD sg13_lv_pmos w=0.5u l=0.25u
XLB3 XS PF VDD VDD sg13_lv_pmos w=0.5u l=0.25u
XLB4 XS PF VDD VDD sg13_lv_pmos w=0.5u l=0.25u
XSW  X Y XS VDD sg13_lv_pmos w=0.5u l=0.13u      ; opens as Y rises: I_L 12.5 -> 2.5 uA
* The loads are short so that their channel charge, which X must carry as they leave
* triode just before the trip, stays small: 1u/0.5u units gave 19 mV of overshoot at 2 uA.

* INVERTER AND DISCHARGE
XIP  Y X VDD VDD sg13_lv_pmos w=0.35u l=0.13u    ; strong pull-up: Y rises as soon as X folds
XIN  Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMD  RAMP Y VSS VSS sg13_lv_nmos w=1u l=0.13u    ; ~0.3 mA: empties C in ~0.3 ns; l=0.13u leaks less than 0.3u (halo)

* DECODE BUFFER
XBP1 YN Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; 1 fF on Y
XBN1 YN Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP2 YD YN VDD VDD sg13_lv_pmos w=1u l=0.13u      ; YD drives ~25 fF of decode route
XBN2 YD YN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* RESET AND PRESET
XMR  RAMP RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMBR BP RST VSS VSS sg13_lv_nmos w=1u l=0.13u    ; R_comp bypass: reset empties C in ~1 ns, not 5 R C
XMP  RAMP PRE VDD VDD sg13_lv_pmos w=0.3u l=4u   ; weak preset, ~4 uA at tt
XMPB RAMP BST VDD VDD sg13_lv_pmos w=0.3u l=0.25u ; boost, ~33 uA at tt, until the next stage trips
XPIP PRH PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPIN PRH PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMKS KC PRH VSS VSS sg13_lv_nmos w=1u l=0.13u    ; clamp enable, off in the running stages
XMK  RAMP RAMP KC VSS sg13_lv_nmos w=0.3u l=2u   ; clamp: RAMP parks at 0.55-0.66 V, clear of the mirror's triode edge
* A preset to VDD put the mirror copy in deep triode and kicked IIN by 16 mV on enable,
* so the preset pulls into the clamp instead. The core stops the boost once the next stage
* has tripped, so the ring parks in a few nanoseconds and the park draws no more current.

* INTEGRATING CAPACITOR
XC   RAMP BP cap_cmim w=10u l=9.8u               ; 147 fF: 10 MHz at 2 uA, tt, with the sense gate and the drawn wiring
XR   BP VSS VSS rppd w=0.5u l=70u                ; R_comp, 36 kohm, R C 5.3 ns at tt: see below
* R_comp C buys back the constant loop delay and part of the trip overshoot's delay at
* full scale, which cancels most of the overshoot's sqrt(I) error. C must empty through
* R_comp within the hold third: at the fast corner (bcs: 33 kohm, 132 fF) 5 R C is 22 ns
* against the 26 ns of a third at its full scale.
.ends ifc_stage
