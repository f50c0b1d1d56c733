GOOLIC offset: frequency at 0 A and at 20 nA input
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=0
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
let cur[0] = 0
let cur[1] = 20n

* At 0 A the ring runs on what the 500 Mohm feeds into the mirror's diode, so the stop
* time is sized from that current at the parked operating point. 0 A is bounded as 20 nA.
let k = 0
while k < 2
  let c = cur[k]
  alterparam iin = $&c
  reset
  op
  let ring = c + v(iin) / 500meg
  set ringv = "$&ring"
  destroy all
  let ring = $ringv
  let bound = c
  if c < 20n
    let bound = 20n
  end
  let tmax = 140f * 3m / bound
  let tstop = 50n + 16 * 2.6e-13 / ring
  tran $&tmax $&tstop 0 $&tmax
  set kk = $&k
  wrdata offset_{$kk}.dat v(clk)
  echo "offset_point $kk $&c $&tmax offset_{$kk}.dat"
  echo "offset_stop $kk $&tstop"
  destroy all
  let k = k + 1
end
.endc
.end
