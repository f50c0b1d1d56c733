GOOLIC stage: loop delay, trip overshoot, ramp start level, cap residual and mirror headroom at 2 uA
.include $ROOT/spice/ifc_stage.spice
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iin=2u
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

* REPLICA STAGE FOR THE STATIC V_T
xbr vdd 0 plr ifc_bias
vinr inr 0 0
irr vdd rampr 2u
xrep vdd 0 inr rampr xr yr ydr plr 0 vdd vdd ifc_stage

.control
set num_threads=1

* STATIC V_T
dc vinr 0.1 0.8 0.0005
let vh = 0.5 * v(vdd)[0]
meas dc vt find v(inr) when v(xr)=$&vh fall=1
let vt_mv = vt * 1000
print vt_mv
* V_T stays in the dc plot, so it is carried over to the transient as a variable.
set vts = $&vt

* SETTLED CYCLE
* The extracted netlist is flat, so a net inside a stage is xsK_NET.
save v(clk) v(vdd) v(iin) v(xdut.xcore.ramp1) v(xdut.xcore.x2) v(xdut.xcore.y2) v(xdut.xcore.ramp2) v(xdut.xcore.y3) v(xdut.xcore.ramp3) v(xdut.xcore.xs3_bp)
* 20 ps steps, finer than C x 2 mV / I (140 ps)
tran 20p 1.0u 0 20p
let vh = 0.5 * v(vdd)[0]
let vt = $vts
meas tran e2 when v(clk)=$&vh rise=2
meas tran e7 when v(clk)=$&vh rise=7
let f_mhz = 5 / (e7 - e2) / 1e6
print f_mhz

* TRIP AND LOOP DELAY
* Take RAMP1's last rising crossing before the 6th CLK rise, because a kick from the trip
* can take RAMP1 back through V_T.
meas tran e6 when v(clk)=$&vh rise=6
let tw = e6 - 20n
meas tran t0 when v(xdut.xcore.ramp1)=$&vt rise=last from=$&tw to=$&e6
let ta = t0 - 3n
let tb = t0 - 1n
meas tran sa find v(xdut.xcore.ramp1) at=$&ta
meas tran sb find v(xdut.xcore.ramp1) at=$&tb
let slope_mv_ns = (sb - sa) / 2n * 1e-6
meas tran ty2 when v(xdut.xcore.y2)=$&vh rise=1 from=$&t0
meas tran tx2 when v(xdut.xcore.x2)=$&vh fall=1 from=$&t0
meas tran ty3 when v(xdut.xcore.y3)=$&vh fall=1 from=$&t0
meas tran r1x find v(xdut.xcore.ramp1) at=$&tx2
let t_trip_ns = (ty2 - t0) * 1e9
let t_d_ns = (ty3 - t0) * 1e9
let overshoot_mv = (r1x - vt) * 1000
let t_overshoot_ns = overshoot_mv / slope_mv_ns
print slope_mv_ns t_trip_ns t_d_ns overshoot_mv t_overshoot_ns

* RAMP START AND CAP RESIDUAL
let ta = ty3 + 2n
let tb = ty3 + 12n
meas tran ra find v(xdut.xcore.ramp3) at=$&ta
meas tran rb find v(xdut.xcore.ramp3) at=$&tb
let ramp_start_mv = (ra - (rb - ra) / 5) * 1000
let rc_ns = ramp_start_mv / ((rb - ra) / 10n * 1e-6)
let residual_ns = t_d_ns - rc_ns
print rc_ns residual_ns
meas tran r3r find v(xdut.xcore.ramp3) at=$&ty3
meas tran b3r find v(xdut.xcore.xs3_bp) at=$&ty3
let cap_residual_mv = (r3r - b3r) * 1000
print ramp_start_mv cap_residual_mv

* MIRROR HEADROOM AND INPUT KICK
let t3x = -1
let iinx = -1
let r1p = -1
meas tran t3x when v(xdut.xcore.ramp3)=$&vt rise=1 from=$&tx2
meas tran iinx find v(iin) at=$&t3x
meas tran r1p max v(xdut.xcore.ramp1) from=$&tx2 to=$&t3x
let v_sd_min_mv = (v(vdd)[0] - r1x) * 1000
let ramp_peak_mv = r1p * 1000
let iin_excursion_mv = (iinx - v(iin)[0]) * 1000
print v_sd_min_mv ramp_peak_mv iin_excursion_mv
.endc
.end
