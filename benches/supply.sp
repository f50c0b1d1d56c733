GOOLIC supply: frequency at 200 nA on 1.08, 1.20 and 1.32 V
* Whole converter as transistors, at the corner's process and temperature; the bench
* sweeps the specification's whole supply range itself. At each supply the input settles
* parked (operating point with EN low), EN rises, and CLK is written for the post script
* (benches/lib/post_supply.py), which averages at least 10 whole periods at each supply
* and prints shift_pct = (largest - smallest) / value at 1.20 V.
* Time step bounded by the ramp slope: max step = C x 3 mV / I, C = 140 fF (doc/notes/timestep_study.md).
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=200n
.param vsup=1.2
.param ten=50n

vdd vdd 0 {vsup}
* Sensing path: the sensed current, with the source's 500 Mohm and 2 pF.
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
ren en_src en 1k
xdut vdd 0 iin en clk goolic
* CLK load: the counter's clock pin (a kit buffer, on its own supply) and 50 fF of wiring.
xload clk_pin clk vdd 0 sg13g2_buf_2
cwire clk 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(clk)
let sup = vector(3)
let sup[0] = 1.08
let sup[1] = 1.20
let sup[2] = 1.32
let tmax = 140f * 3m / 200n
let tstop = 50n + 18 * 2.6e-13 / 200n
let k = 0
while k < 3
  let s = sup[k]
  alterparam vsup = $&s
  reset
  tran $&tmax $&tstop 0 $&tmax
  set kk = $&k
  wrdata supply_{$kk}.dat v(clk)
  echo "supply_point $kk $&s $&tmax supply_{$kk}.dat"
  destroy all
  let k = k + 1
end
.endc
.end
