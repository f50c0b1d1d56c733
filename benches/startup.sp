GOOLIC startup: first full CLK period after enable at 20 nA, from a long PARK and after short EN-low pulses
* Whole converter as transistors. The input settles with EN low (the operating point is
* solved parked).
* Run A: EN rises at ten; the settled period T is the mean of 4 whole periods (CLK edges 2
*   to 6), and d1 is the delay from EN to the first CLK edge.
* Run B: EN rises at ten again, then nine EN-low pulses (0.1, 1 and 5 us) are placed at
*   three ring phases, each counted from a CLK rising edge (RAMP1 crossing V_T):
*   +T/6 RAMP1 above V_T, +T/2 RAMP2 rising, +5T/6 RAMP1 rising. Each pulse starts one
*   period after the restart that the previous one caused, so each sees a settled ring.
* first_period_ratio = (second rising CLK edge after EN rises - EN rise) / T, printed once
* for each of the ten cases (long park first). EN rises through 1 kohm with a 1 ns edge;
* its rise is taken at the middle of the edge.
* Time step bounded by the ramp slope: max step = C x 1.5 mV / I = 140 fF x 1.5 mV / 20 nA
* (at C x 2 mV / I the fast corner stopped once with "timestep too small" on IIN).
.include $ROOT/spice/ifc_core.spice
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=20n
.param ten=1u
* pulse starts (s1..s9) and widths (w1..w9); run A keeps them beyond its stop time
.param s1=1 s2=1 s3=1 s4=1 s5=1 s6=1 s7=1 s8=1 s9=1
.param w1=0.1u w2=0.1u w3=0.1u w4=1u w5=1u w6=1u w7=5u w8=5u w9=5u

vdd vdd 0 {vdd}
* Sensing path: the sensed current, with the source's 500 Mohm and 2 pF.
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd}
+ {s1} {vdd} {s1+1n} 0 {s1+w1} 0 {s1+w1+1n} {vdd}
+ {s2} {vdd} {s2+1n} 0 {s2+w2} 0 {s2+w2+1n} {vdd}
+ {s3} {vdd} {s3+1n} 0 {s3+w3} 0 {s3+w3+1n} {vdd}
+ {s4} {vdd} {s4+1n} 0 {s4+w4} 0 {s4+w4+1n} {vdd}
+ {s5} {vdd} {s5+1n} 0 {s5+w5} 0 {s5+w5+1n} {vdd}
+ {s6} {vdd} {s6+1n} 0 {s6+w6} 0 {s6+w6+1n} {vdd}
+ {s7} {vdd} {s7+1n} 0 {s7+w7} 0 {s7+w7+1n} {vdd}
+ {s8} {vdd} {s8+1n} 0 {s8+w8} 0 {s8+w8+1n} {vdd}
+ {s9} {vdd} {s9+1n} 0 {s9+w9} 0 {s9+w9+1n} {vdd})
ren en_src en 1k
xdut vdd 0 iin en clk goolic
* CLK load: the counter's clock pin (a kit buffer, on its own supply) and 50 fF of wiring.
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

.control
set num_threads=1
save v(clk) v(vdd)
let tmax = 140f * 1.5m / 20n
* ---- run A: long park, settled period ----
tran $&tmax 75u 0 $&tmax
let vh = 0.5 * v(vdd)[0]
meas tran e1 when v(clk)=$&vh rise=1
meas tran e2 when v(clk)=$&vh rise=2
meas tran e6 when v(clk)=$&vh rise=6
let tper = (e6 - e2) / 4
let d1 = e1 - 1u
let first_period_ratio = (e2 - 1.0005u) / tper
let period_us = tper * 1e6
echo "case long_park"
print period_us first_period_ratio
* ---- run B: nine EN-low pulses ----
set tps = $&tper
set d1s = $&d1
let wv = vector(9)
let wv[0] = 0.1u
let wv[1] = 0.1u
let wv[2] = 0.1u
let wv[3] = 1u
let wv[4] = 1u
let wv[5] = 1u
let wv[6] = 5u
let wv[7] = 5u
let wv[8] = 5u
let ph = vector(9)
let ph[0] = 1/6
let ph[1] = 1/2
let ph[2] = 5/6
let ph[3] = 1/6
let ph[4] = 1/2
let ph[5] = 5/6
let ph[6] = 1/6
let ph[7] = 1/2
let ph[8] = 5/6
let sv = vector(9)
* restart r = EN rise (middle of its edge); reference edge = r + d1 + T (the second edge)
let r = 1.0005u
let k = 0
while k < 9
  let sv[k] = r + d1 + tper + ph[k] * tper
  let r = sv[k] + wv[k] + 0.5n
  let k = k + 1
end
let tstop = r + d1 + tper + 0.5 * tper
let s1v = sv[0]
let s2v = sv[1]
let s3v = sv[2]
let s4v = sv[3]
let s5v = sv[4]
let s6v = sv[5]
let s7v = sv[6]
let s8v = sv[7]
let s9v = sv[8]
alterparam s1 = $&s1v
alterparam s2 = $&s2v
alterparam s3 = $&s3v
alterparam s4 = $&s4v
alterparam s5 = $&s5v
alterparam s6 = $&s6v
alterparam s7 = $&s7v
alterparam s8 = $&s8v
alterparam s9 = $&s9v
reset
let tstopb = tstop
set tsb = $&tstopb
set tmx = $&tmax
set s1s = $&s1v
set s2s = $&s2v
set s3s = $&s3v
set s4s = $&s4v
set s5s = $&s5v
set s6s = $&s6v
set s7s = $&s7v
set s8s = $&s8v
set s9s = $&s9v
tran $tmx $tsb 0 $tmx
let tper = $tps
let vh = 0.5 * v(vdd)[0]
let sv = vector(9)
let sv[0] = $s1s
let sv[1] = $s2s
let sv[2] = $s3s
let sv[3] = $s4s
let sv[4] = $s5s
let sv[5] = $s6s
let sv[6] = $s7s
let sv[7] = $s8s
let sv[8] = $s9s
let wv = vector(9)
let wv[0] = 0.1u
let wv[1] = 0.1u
let wv[2] = 0.1u
let wv[3] = 1u
let wv[4] = 1u
let wv[5] = 1u
let wv[6] = 5u
let wv[7] = 5u
let wv[8] = 5u
let k = 0
while k < 9
  let rk = sv[k] + wv[k] + 0.5n
  meas tran ek when v(clk)=$&vh rise=2 from=$&rk
  let first_period_ratio = (ek - rk) / tper
  let wus = wv[k] * 1e6
  let phk = k - 3 * floor(k / 3)
  echo "case pulse_us $&wus phase_index $&phk (0: RAMP1 above V_T, 1: RAMP2 rising, 2: RAMP1 rising)"
  print first_period_ratio
  let k = k + 1
end
.endc
.end
