GOOLIC timestep: clock frequency against the transient's step bound, whole converter
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
.param k=2
.param periods=30
.param tstop=0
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
cpin clk_pin 0 5f       ; clock tree after the pin
cwire clk 0 50f

.csparam tmaxc={k*140f*1m/max(iin,20n)}
* A positive tstop overrides the stop time. 0 A needs one, because its ring runs on what
* the 500 Mohm feeds.
.csparam tstopc={tstop > 0 ? tstop : ten + (periods + 4)*2.6e-13/max(iin,20n)}
.csparam periodsc={periods}
.csparam vhc={vdd/2}
.control
set num_threads=1
set numdgt=10
save v(clk)
tran $&tmaxc $&tstopc 0 $&tmaxc

* frequency, bound and cost
let last = 3 + periodsc
meas tran tfirst when v(clk)=$&vhc rise=3
meas tran tlast when v(clk)=$&vhc rise=$&last
let f_hz = periodsc / (tlast - tfirst)
let max_step_ns = tmaxc * 1e9
let stop_us = tstopc * 1e6
print max_step_ns stop_us f_hz
rusage trantime accept rejected
.endc
.end
