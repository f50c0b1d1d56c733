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
* The run stops 23.3 periods after the second CLK rise, the period being the ring's own
* from its first two rises, which leaves 20 whole periods after the first four; 40 periods of
* 130 ns after EN only end a ring that stalls.
let tlimit = 1u + 40 * 2.6e-13 / 2u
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
let tend = t2 + 23.3 * (t2 - $rise1)
stop when time > $&tend
resume
wrdata power.dat v(clk) v(en) i(vdd) i(vmeas)
echo "power_point 0 2e-6 $&tmax power.dat"
.endc
.end
