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
* Each later point stops 25.5 predicted periods after EN. The prediction is scaled by 0.98
* to err long, because f/I rises towards low currents (at most 0.6 % the other way seen).
let k = 6
set fev = 0
set cprev = 0
while k >= 0
  let c = cur[k]
  alterparam iin = $&c
  reset
  let tmax = 140f * 3m / c
  let fe = $fev
  if fe > 0
    let tstop = 51n + 25 / (0.98 * fe * c / $cprev)
  else
    let tstop = 50n + 26 * 2.4e-13 / c
  end
  tran $&tmax $&tstop 0 $&tmax
  set kk = $&k
  wrdata inl_{$kk}.dat v(clk)
  echo "inl_point $kk $&c $&tmax inl_{$kk}.dat"

  * frequency of this point, for the next one's prediction
  let vh = vecmax(v(clk)) / 2
  meas tran ta when v(clk)=$&vh rise=3
  meas tran tb when v(clk)=$&vh rise=13
  let fe = 10 / (tb - ta)
  set fev = "$&fe"
  set cprev = "$&c"
  destroy all
  let k = k - 1
end
.endc
.end
