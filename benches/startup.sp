GOOLIC startup: first full CLK period after enable at 20 nA, from a long PARK and after 28 short EN-low pulses
* The input settles parked (the operating point is solved with EN low). EN comes from
* benches/startup_enable.sv in d_cosim, which times every pulse from the ring's own CLK
* edges in this transient: a long park, then EN-low pulses of 2, 5, 10 and 20 ns and
* 0.1, 1 and 5 us, each at T/6, T/2 and 5T/6 after a CLK rise and just after a CLK fall
* (RAMP2's release). Each case starts on the second CLK rise after the previous
* restart, and the transient stops when the sequence raises DONE. The post script
* (benches/lib/post_startup.py) checks every pulse against that table and prints
* first_period_ratio for each case.
* The model's 20 ns output delay, longer than the largest step, puts every EN edge 20 ns
* after the sequence's own time: an output inside an accepted step made d_cosim cut the
* step back behind Icarus (doc/notes/startup_cosim_time_reversal.md).
* ngspice reports the stop with its last solver message, "doAnalyses: Too many
* iterations without convergence", left from the operating point (gmin stepping).
* Max step C x 2 mV / I = 14 ns. xtrtol=7 keeps the analog truncation-error control
* that ngspice drops to 1 with any XSPICE device.
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=20n

vdd vdd 0 {vdd}

* Sensing path: the sensed current, with the source's 500 Mohm and 2 pF
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p

* EN sequence: 1 ns edges through 1 kohm
aclk [clk] [d_clk] adcb
.model adcb adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
aseq [d_clk] [d_en d_done] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_enable.vvp"]
+ delay=20n
aen [d_en d_done] [en_src done] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
ren en_src en 1k

xdut vdd 0 iin en clk goolic

* CLK load: the counter's clock pin (a kit buffer, on its own supply) and 50 fF of wiring
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(done)
let tmax = 140f * 2m / 20n
* the sequence takes 0.51 ms at tt and 0.62 ms at slow; 1 ms ends a ring that never restarts
let tstop = 1m
stop when v(done) > 0.5
tran $&tmax $&tstop 0 $&tmax
wrdata startup.dat v(clk) v(en) v(done)
echo "startup_point 0 $&tstop $&tmax startup.dat"
.endc
.end
