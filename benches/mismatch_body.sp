.param iin=200n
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
save v(clk) v(xdut.xcore.ramp1) v(xdut.xcore.ramp2) v(xdut.xcore.ramp3)
+ v(xdut.xcore.x1) v(xdut.xcore.x2) v(xdut.xcore.x3)
let tmax = 140f * 3m / 200n
* The run stops 6.3 periods after the second CLK rise, the period being the ring's own
* from its first two rises, which leaves 5 whole periods after those two. The transient's
* own stop, 12 nominal periods of the slow corner, only ends a ring that stalls.
let tlimit = 50n + 12 * 2.6e-13 / 200n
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
let tend = t2 + 6.3 * (t2 - $rise1)
stop when time > $&tend
resume
* the ramps and sense nodes give each stage's threshold and each copy's slope
wrdata clk.dat v(clk) v(xdut.xcore.ramp1) v(xdut.xcore.ramp2) v(xdut.xcore.ramp3)
+ v(xdut.xcore.x1) v(xdut.xcore.x2) v(xdut.xcore.x3)
echo "mismatch_point 0 200e-9 $&tmax clk.dat"
.endc
.end
