GOOLIC startup_wave: CLK and the three ramps as EN rises at 20 nA
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=20n
.param ten=2u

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

.csparam tenc={ten}
.control
set wr_singlescale
set wr_vecnames
* The extracted core is flat, but its ramps keep their schematic names.
save v(vdd) v(en) v(clk) v(xdut.xcore.ramp1) v(xdut.xcore.ramp2) v(xdut.xcore.ramp3)
let tmax = 140f * 3m / 20n
* parked until EN, then three periods of 2.6e-13 s A
let tstop = tenc + 3 * 2.6e-13 / 20n
tran $&tmax $&tstop 0 $&tmax
wrdata startup_wave.dat v(en) v(clk) v(xdut.xcore.ramp1) v(xdut.xcore.ramp2) v(xdut.xcore.ramp3)
echo "startup_wave_point 0 20e-9 $&tmax startup_wave.dat"

* FIRST EDGES
let vh = 0.5 * v(vdd)[0]
meas tran r1 when v(clk)=$&vh rise=1
meas tran r2 when v(clk)=$&vh rise=2
meas tran r3 when v(clk)=$&vh rise=3
let first_rise_us = (r1 - tenc) * 1e6
let period_us = (r3 - r2) * 1e6
print first_rise_us period_us
.endc
.end
