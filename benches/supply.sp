GOOLIC supply: frequency at 200 nA on 1.08, 1.20 and 1.32 V
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=200n
.param vsup=1.2
.param ten=50n

vdd vdd 0 {vsup}

* SENSING PATH
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p

* EN
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
ren en_src en 1k

xdut vdd 0 iin en clk goolic

* CLK LOAD
* on the swept supply
xload clk_pin clk vdd 0 sg13g2_buf_2
cwire clk 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(clk)

* SUPPLIES
let sup = vector(3)
let sup[0] = 1.08
let sup[1] = 1.20
let sup[2] = 1.32

* Each supply stops 9.3 periods after its second CLK rise, the period being the ring's own
* from its first two rises, which leaves 8 whole periods after those two; 20 periods of
* 1.3 us, the slow corner's, only end a ring that stalls.
* benches/supply.py runs each supply apart, the loop narrowed to it
let tmax = 140f * 3m / 200n
let tlimit = 50n + 20 * 2.6e-13 / 200n
let k = 0
while k < 3
  let s = sup[k]
  alterparam vsup = $&s
  reset
  stop when v(clk) > 0.6
  tran $&tmax $&tlimit 0 $&tmax
  let t1 = time[length(time) - 1]
  set rise1 = "$&t1"
  delete all
  stop when v(clk) < 0.3
  resume
  delete all
  stop when v(clk) > 0.6
  resume
  let t2 = time[length(time) - 1]
  delete all
  let tend = t2 + 9.3 * (t2 - $rise1)
  stop when time > $&tend
  resume
  delete all
  set kk = $&k
  wrdata supply_{$kk}.dat v(clk)
  echo "supply_point $kk $&s $&tmax supply_{$kk}.dat"
  destroy all
  let k = k + 1
end
.endc
.end
