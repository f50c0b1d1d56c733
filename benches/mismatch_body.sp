.param iin=200n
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
cwire clk 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(clk)
let tmax = 140f * 3m / 200n
* 8 nominal periods after EN
let tstop = 50n + 8 * 2.6e-13 / 200n
tran $&tmax $&tstop 0 $&tmax
wrdata clk.dat v(clk)
echo "mismatch_point 0 200e-9 $&tmax clk.dat"
.endc
.end
