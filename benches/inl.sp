GOOLIC inl: frequency at seven log-spaced currents, 20 nA to 2 uA, INL after an end-point fit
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
let cur = vector(7)
let cur[0] = 20n
let cur[1] = 43.09n
let cur[2] = 92.83n
let cur[3] = 200n
let cur[4] = 430.9n
let cur[5] = 928.3n
let cur[6] = 2u

* SWEEP, HIGHEST CURRENT FIRST
* Each point stops 17.3 periods after its second CLK rise, the period being the ring's own
* from its first two rises, which leaves at least 16 whole periods after those two. The
* transient's own stop, 40 periods of the slow corner (2.4e-13 / I), only ends a ring that
* stalls. CLK swings rail to rail, so 0.3 and 0.6 V mark its edges at every supply.
let k = 6
while k >= 0
  let c = cur[k]
  alterparam iin = $&c
  reset
  let tmax = 140f * 3m / c
  let tlimit = 50n + 40 * 2.4e-13 / c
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
  let tend = t2 + 17.3 * (t2 - $rise1)
  stop when time > $&tend
  resume
  delete all
  set kk = $&k
  wrdata inl_{$kk}.dat v(clk)
  echo "inl_point $kk $&c $&tmax inl_{$kk}.dat"
  destroy all
  let k = k - 1
end
.endc
.end
