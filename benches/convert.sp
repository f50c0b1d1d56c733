GOOLIC convert: whole circuit at 2 uA with the counter RTL in d_cosim, three short windows
* The converter as transistors (spice/goolic.spice) drives its CLK load, the kit's buffer
* cell sg13g2_buf_2 (the counter's clock pin, whose output clocks the counter) and 50 fF
* of wiring. The counter, rtl/goolic_counter.sv, runs as itself in d_cosim between
* adc_bridge and dac_bridge models with explicit 1 ps delays. The deck compiles it with
* Icarus into its run folder, with its window shortened to .param window bench-clock
* cycles (the product's 96 stays the RTL default), and echoes the length it compiled
* ("convert_window N") for the post script, which judges each code against that window.
* Bench clock: 6 MHz from a voltage source with 1 ns edges through 1 kohm. A window of 10
* cycles (1.67 us) holds about 17 CLK edges at tt (14 at slow, 20 at fast), and a window
* period (window and gap) of 18 cycles lasts 30.3, 24.8 and 37.5 CLK periods at tt,
* slow and fast, so the windows meet the ring at drifting phases. The counter needs its
* clock faster than the bench clock (8.3-12.3 MHz over the corners at 2 uA).
* Sequence: EN low (PARK) from the operating point with the input current flowing; EN
* rises at 0.3 us; the counter's reset is released after 0.45 us, half a bench-clock
* cycle before an edge, so the post script can tell which edge the counter starts on.
* The post script (benches/lib/post_convert.py) reads convert.dat and prints code_err
* for each window, fs_mhz (CLK averaged over its whole periods after the first ten) and
* fs_counts (the product's window).
* .param iin sets the input current and fref the bench clock, so the deck runs at another
* current as it is (benches/convert_at.py scales fref with the current).
* Time step: at most C x 3 mV / I (0.21 ns at 2 uA; at 0 A as at 20 nA), the largest
* bound that moved f by less than 0.05 % and never stopped the solver from 20 nA to
* 4 uA at the three corners (doc/notes/timestep_study.md). Without the benches' tighter
* charge tolerance (chgtol) the whole circuit's transient stopped now and then with
* "timestep too small" during a stage's trip (doc/notes/convert_timestep_too_small.md,
* doc/notes/tran_timestep_iin.md). xtrtol=7 keeps ngspice's usual truncation-error
* control for the analog part (with any XSPICE device ngspice would otherwise lower
* trtol to 1, which only adds time points; the XSPICE devices here are digital).
* Cost: 9.8 us of transient at 2 uA.
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
.param fref=6meg
.param window=10
.param ten=0.3u
.param trst={(floor(0.45u*fref) + 1)/fref}

vdd vdd 0 {vdd}
* Sensing path: ideal sink || 500 Mohm || 2 pF.
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p
* Enable: 1 ns edge through 1 kohm.
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k

xdut vdd 0 iin en clk goolic

* CLK load: the counter's clock pin (kit buffer, on its own supply so the IP's current
* stays apart) and 50 fF of wiring; 5 fF of clock tree after the pin.
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cpin clk_pin 0 5f
cwire clk 0 50f

* Bench clock and the counter's reset (low, with a falling edge at 5 ns, released at
* trst), each a voltage source with 1 ns edges through 1 kohm into 5 fF of pin.
vref ref_src 0 pulse(0 {vdd} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rref ref_src clkref 1k
cref clkref 0 5f
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 {trst} 0 {trst+1n} {vdd})
rrst rst_src rstn 1k
crst rstn 0 5f

* The counter. Inputs: clk_ref rst_n clk_cco en; outputs: count[15:0] (MSB first), valid.
aadc [clkref rstn clk_pin en] [d_clkref d_rstn d_clk d_en] adcb
.model adcb adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
acnt [d_clkref d_rstn d_clk d_en]
+ [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_valid] cnt
.model cnt d_cosim simulation="ivlng" sim_args=["counter.vvp"] delay=1p
* Outputs as 0 / 1 V levels; an unknown bit reads 0.5 V and makes the code fractional.
adac [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_valid]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] dacb
.model dacb dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
bcode code 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)
+ + 8192*v(c13) + 16384*v(c14) + 32768*v(c15)

.csparam tmaxc={140f*3m/max(iin,20n)}
.csparam window_cycles={window}
* Three windows and their gaps of 8 cycles after the counter's reset, and two cycles of
* its reset synchroniser: 9.8 us at 6 MHz.
.csparam tstopc={trst + (3*(window+8) + 2)/fref}
.control
set num_threads=1
shell rm -f counter.vvp
shell iverilog -g2012 -Pgoolic_counter.WINDOW_CYCLES=$&window_cycles -o counter.vvp $ROOT/rtl/goolic_counter.sv
echo "convert_window $&window_cycles"
set wr_singlescale
set wr_vecnames
save v(clk) v(clkref) v(rstn) v(code) v(valid)
set xtrtol=7
tran $&tmaxc $&tstopc 0 $&tmaxc
wrdata convert.dat v(clk) v(clkref) v(rstn) v(code) v(valid)
.endc
.end
