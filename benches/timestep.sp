GOOLIC timestep: clock frequency against the transient's step bound, whole converter
* No row. The time-step study (doc/notes/timestep_study.md) runs it at one current and
* one bound a run: max step = k x C x 1 mV / I, C = 140 fF (0 A is bounded as 20 nA).
* CLK is loaded as in the convert bench, without the counter. The frequency is averaged
* over whole periods between CLK's rising edges 3 and 3 + periods, and the run prints
* its step bound, its cost and its accepted and rejected time points. A run that stops
* ("timestep too small") prints no frequency.
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
.param k=2
.param periods=30
.param tstop=0
.param ten=50n

vdd vdd 0 {vdd}
* Sensing path: ideal sink || 500 Mohm || 2 pF.
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p
* Enable: 1 ns edge through 1 kohm.
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k

xdut vdd 0 iin en clk goolic

* CLK load as in the convert bench.
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cpin clk_pin 0 5f
cwire clk 0 50f

.csparam tmaxc={k*140f*1m/max(iin,20n)}
* Room for the periods and the start-up edges at 2.6e-13 s A a period (the slow corner
* at 2 uA needs 2.4e-13); a positive tstop overrides it (0 A, whose ring runs on what
* the 500 Mohm feeds).
.csparam tstopc={tstop > 0 ? tstop : ten + (periods + 4)*2.6e-13/max(iin,20n)}
.csparam periodsc={periods}
.csparam vhc={vdd/2}
.control
set num_threads=1
set numdgt=10
save v(clk)
tran $&tmaxc $&tstopc 0 $&tmaxc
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
