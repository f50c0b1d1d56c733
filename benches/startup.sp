GOOLIC startup: first full CLK period after enable, from a long PARK and after short EN-low pulses
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=20n
.param tmax={140f * 2m / iin}    ; a ramp moves at most 2 mV a step
.csparam iin_value={iin}
.csparam tmax={tmax}

vdd vdd 0 {vdd}

* SENSING PATH
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p

* EN SEQUENCE
aclk [clk] [d_clk] adcb
.model adcb adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
aseq [d_clk] [d_en d_done] seq
* Delay the outputs by 1.5 of the largest step, because an output inside an accepted step
* made d_cosim cut the step back behind Icarus.
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_enable.vvp"]
+ delay={1.5 * tmax}
aen [d_en d_done] [en_src done] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
ren en_src en 1k

xdut vdd 0 iin en clk goolic

* CLK LOAD
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

.control
* Keep the usual truncation-error control, which ngspice lowers with any XSPICE device.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(done)
* At 20 nA the sequence takes 0.51 ms at tt and 0.62 ms at slow, and less at higher
* currents. The stop ends a run whose ring never restarts.
let tstop = 50u + 1m * 20n / iin_value
* ngspice reports this stop with a stale solver message from the operating point.
stop when v(done) > 0.5
tran $&tmax $&tstop 0 $&tmax
wrdata startup.dat v(clk) v(en) v(done)
echo "startup_point 0 $&tstop $&tmax startup.dat"
.endc
.end
