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
* 27 periods at 6 MHz, which is below the slowest corner
let tstop = 50n + 27 / 6e6
tran $&tmax $&tstop 0 $&tmax

* mean over CLK rises 5 to 25
let vh = 0.5 * v(vdd)[0]
meas tran t_first when v(clk)=$&vh rise=5
meas tran t_last when v(clk)=$&vh rise=25
let f_mhz = 20 / (t_last - t_first) / 1e6
print f_mhz
.endc
.end
