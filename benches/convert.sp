GOOLIC convert: whole circuit at 2 uA with the counter RTL in d_cosim, three short windows
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
.param fref=6meg
.param window=6
.param ten=0.3u
* reset released half a bench-clock cycle before an edge
.param trst={(floor(0.45u*fref) + 1)/fref}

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

* BENCH CLOCK AND COUNTER RESET
vref ref_src 0 pulse(0 {vdd} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rref ref_src clkref 1k
cref clkref 0 5f
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 {trst} 0 {trst+1n} {vdd})
rrst rst_src rstn 1k
crst rstn 0 5f

* COUNTER
* inputs clk_ref rst_n clk_cco en, outputs count[15:0] (MSB first) and valid
aadc [clkref rstn clk_pin en] [d_clkref d_rstn d_clk d_en] adcb
.model adcb adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
acnt [d_clkref d_rstn d_clk d_en]
+ [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_valid] cnt
.model cnt d_cosim simulation="ivlng" sim_args=["counter.vvp"] delay=1p
* An unknown bit reads 0.5 V and makes the code fractional.
adac [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_valid]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] dacb
.model dacb dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
bcode code 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)
+ + 8192*v(c13) + 16384*v(c14) + 32768*v(c15)

.csparam tmaxc={140f*3m/max(iin,20n)}
.csparam window_cycles={window}
* three windows with their 8-cycle gaps, and two cycles of the reset synchroniser
.csparam tstopc={trst + (3*(window+8) + 2)/fref}
.control
set num_threads=1
shell rm -f counter.vvp
shell iverilog -g2012 -Pgoolic_counter.WINDOW_CYCLES=$&window_cycles -o counter.vvp $ROOT/rtl/goolic_counter.sv
echo "convert_window $&window_cycles"
set wr_singlescale
set wr_vecnames
save v(clk) v(clkref) v(rstn) v(code) v(valid)
* Keep the usual truncation-error control, which ngspice lowers with any XSPICE device.
set xtrtol=7
tran $&tmaxc $&tstopc 0 $&tmaxc
wrdata convert.dat v(clk) v(clkref) v(rstn) v(code) v(valid)
.endc
.end
