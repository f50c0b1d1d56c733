GOOLIC drift: frequency at 20 nA and 2 uA and the gain between them
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
.param ten=50n

vdd vdd 0 {vdd}

* SENSING PATH
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p

* EN
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k

xdut vdd 0 iin en clk goolic

* CLK LOAD
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(clk)

* CURRENTS
let cur = vector(2)
let cur[0] = 20n
let cur[1] = 2u

* Each point settles parked at the operating point and runs 24 periods of 2.6e-13 s A
* after EN, which leaves at least 20 whole periods after the first two edges.
let k = 0
while k < 2
  let c = cur[k]
  alterparam iin = $&c
  reset
  let tmax = 140f * 3m / c
  let tstop = 50n + 24 * 2.6e-13 / c
  tran $&tmax $&tstop 0 $&tmax
  set kk = $&k
  wrdata drift_{$kk}.dat v(clk)
  echo "drift_point $kk $&c $&tmax drift_{$kk}.dat"
  destroy all
  let k = k + 1
end
.endc
.end
