GOOLIC core: frequency at 2 uA with the core as drawn
.include $ROOT/spice/ifc_bias.spice
.include $ROOT/spice/ifc_outbuf.spice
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
save v(clk) v(vdd)
let tmax = 140f * 2m / 2u
* The run stops 11.3 periods after the second CLK rise, the period being the ring's own
* from its first two rises; 27 periods at 6 MHz, below the slowest corner, only end a
* ring that stalls.
let tlimit = 50n + 27 / 6e6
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
let tend = t2 + 11.3 * (t2 - $rise1)
stop when time > $&tend
resume

* mean over CLK rises 3 to 13
let vh = 0.5 * v(vdd)[0]
meas tran t_first when v(clk)=$&vh rise=3
meas tran t_last when v(clk)=$&vh rise=13
let f_mhz = 10 / (t_last - t_first) / 1e6
print f_mhz
.endc
.end
