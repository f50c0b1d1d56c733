GOOLIC model: frequency at one input current, for the model's fit and comparison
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
save v(clk) v(iin) v(xdut.xcore.ramp1) v(xdut.xcore.x2)

* benches/model.py sets the current of each run on this line
let c = 2u

* The run stops 4.4 periods after the second CLK rise, which leaves 3 whole periods after
* the first two rises, the period being the ring's own from those rises. The transient's
* own stop, 12 periods of the slow corner (2.6e-13 / I), only ends a ring that stalls.
alterparam iin = $&c
reset
let tmax = 140f * 3m / c
let tlimit = 50n + 12 * 2.6e-13 / c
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
let tend = t2 + 4.4 * (t2 - $rise1)
stop when time > $&tend
resume
* RAMP1 and X2, the stage that RAMP1 trips, for the threshold and the ramp's slope
wrdata model.dat v(clk) v(xdut.xcore.ramp1) v(xdut.xcore.x2) v(iin)
echo "model_point 0 $&c $&tmax model.dat"
.endc
.end
