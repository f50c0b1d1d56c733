GOOLIC core: frequency at 2 uA with the core as drawn
* The extracted core (ifc_core, from the layout) with the reference and the output buffer
* as schematics. The input settles parked, EN rises through 1 kohm with a 1 ns edge, and
* f_mhz is the mean over the 20 whole CLK periods from the 5th to the 25th rising edge.
* Time step bounded by the ramp slope: max step = C x 2 mV / I, C = 140 fF.
.include $ROOT/spice/ifc_bias.spice
.include $ROOT/spice/ifc_outbuf.spice
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
.param ten=50n

vdd vdd 0 {vdd}
* Sensing path: the sensed current, with the source's 500 Mohm and 2 pF.
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k
xdut vdd 0 iin en clk goolic
* CLK load: the counter's clock pin (a kit buffer, on its own supply) and 50 fF of wiring.
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

.control
save v(clk) v(vdd)
let tmax = 140f * 2m / 2u
* 27 periods at 6 MHz, below the slowest corner
let tstop = 50n + 27 / 6e6
tran $&tmax $&tstop 0 $&tmax
let vh = 0.5 * v(vdd)[0]
meas tran t_first when v(clk)=$&vh rise=5
meas tran t_last when v(clk)=$&vh rise=25
let f_mhz = 20 / (t_last - t_first) / 1e6
print f_mhz
.endc
.end
