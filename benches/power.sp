GOOLIC power: supply current at 2 uA input, less the input current, running and parked
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
.param ten=1u

vdd vdd 0 {vdd}

* SENSING PATH
* measured where it leaves the IP
vmeas iin iin_s 0
isense iin_s 0 {iin}
rsense iin_s 0 500meg
csense iin_s 0 2p

* EN
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k

xdut vdd 0 iin en clk goolic

* CLK LOAD
* The buffer's own supply keeps the counter out of the IP's current.
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) i(vdd) i(vmeas)
let tmax = 140f * 3m / 2u
* 27 periods after EN
let tstop = 1u + 27 * 2.6e-13 / 2u
tran $&tmax $&tstop 0 $&tmax
wrdata power.dat v(clk) v(en) i(vdd) i(vmeas)
echo "power_point 0 2e-6 $&tmax power.dat"
.endc
.end
