* ifc_outbuf: EN-gated output buffer of the converter's clock.
* Hand-written. OUT = IN and EN: a NAND of the ring's Y2 tap and EN, then three tapered
* inverters to drive CLK (50 fF of wiring plus the counter's clock pin, about 53 fF).
* EN low: the NAND output sits high, OUT sits low, and every gate rests at a rail, so
* nothing but leakage flows. IN is the ring's Y2 node: full swing, but lightly loaded,
* so the NAND's IN gates are kept small (about 1.6 fF with their Miller share).
* Taper: 1.6 fF (IN) -> 1.2 fF -> 3.2 fF -> 9 fF -> 53 fF. The last stage is sized for
* edges well inside 0.5 ns (10-90%) at ss, 1.08 V, 0 C, with room for extracted wiring;
* smaller stages would save little, the buffer draws about 1 uA at 10 MHz.
* PMOS twice the NMOS width for near-equal rise and fall (hole mobility).
* Scratch-deck figures (53 fF load, 1 ns input edges, 10 MHz):
*   tt 1.2 V 27 C:  rise 0.10 ns, fall 0.09 ns, IN to OUT 0.35 ns, IN 1.6 fF
*   ss 1.08 V 0 C:  rise 0.15 ns, fall 0.13 ns, IN to OUT 0.57 ns, IN 1.6 fF
*   ff 1.32 V 70 C: rise 0.08 ns, fall 0.07 ns, IN to OUT 0.24 ns, IN 1.7 fF
*   EN low: OUT below 4 uV, supply current 0.5 nA (tt) to 13 nA (ff, 70 C), leakage only.
.subckt ifc_outbuf VDD VSS IN EN OUT
* NAND(IN, EN). IN on the NMOS next to the output (the late input then switches an
* already-discharged stack node); EN at the bottom. Minimum-ish widths keep Y2's load
* small; the NAND only drives inverter 1 (about 1.2 fF).
XMn_in  nb  IN  ns  VSS sg13_lv_nmos w=0.4u l=0.13u
XMn_en  ns  EN  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMp_in  nb  IN  VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMp_en  nb  EN  VDD VDD sg13_lv_pmos w=0.4u l=0.13u
* Inverter 1: about 1.2 fF of gate.
XMn1 o1 nb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMp1 o1 nb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* Inverter 2: about 3.2 fF of gate, fan-out near 2.7.
XMn2 o2 o1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMp2 o2 o1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
* Inverter 3, the driver: about 9 fF of gate, fan-out near 6 into the 53 fF load.
XMn3 OUT o2 VSS VSS sg13_lv_nmos w=2.2u l=0.13u
XMp3 OUT o2 VDD VDD sg13_lv_pmos w=4.4u l=0.13u
* Estimated wire loads inside the buffer, about 5 um of Metal1 each.
cw_nb nb VSS 0.5f
cw_o1 o1 VSS 0.5f
cw_o2 o2 VSS 1f
.ends ifc_outbuf
