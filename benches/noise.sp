GOOLIC noise: sense-node noise of one stage against its DC hysteresis
.include $ROOT/spice/ifc_mirror.spice
.include $ROOT/spice/ifc_stage.spice
.param iin=20n
.param rin=20k

vdd vdd 0 {vdd}

* SENSING PATH
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p

* BIAS AND MIRROR
xbias vdd 0 pl ifc_bias
xmir vdd iin ramp rampn rampu ifc_mirror

* DUT
* rin stands in for the previous stage's R_comp, and ac 1 makes vin the .noise input.
vin inx 0 dc 0.3 ac 1
rin inx in {rin}
xdut vdd 0 in ramp x y yd pl 0 vdd vdd ifc_stage

* NEXT STAGE
xnext vdd 0 ramp rampn xn yn ydn pl 0 vdd vdd ifc_stage
* unused third mirror copy at a mid-ramp level
vru rampu 0 0.3
* Hold the noise bias on the upper branch (X high, Y low) inside the hysteresis.
.nodeset v(x)=0.8 v(y)=0.1

* RPPD CHECK
* The ideal resistor is set to the rppd's value before .noise compares them.
vrc rcs 0 dc 0.1 ac 1
rrc rcs rc 1e12
xrc rc 0 0 rppd w=0.5u l=54u
rre rcs re 1e12
rrref re 0 20k

.control
set num_threads=1

* TRIP AND RELEASE
dc vin 0.2 0.6 0.0002
let vh = 0.5 * v(vdd)[0]
meas dc vtrip find v(in) when v(x)=$&vh fall=1
* Y jumps high at the fold, within one step of the last upper-branch point
meas dc vfold find v(in) when v(y)=$&vh rise=1
let vlast = vfold - 2e-4
meas dc xfold find v(x) at=$&vlast
* This plot's vectors are lost with the next sweep, so they are kept as variables.
set s_trip = $&vtrip
set s_fold = $&vfold
set s_xfold = $&xfold
dc vin 0.6 0.2 -0.0002
let vh = 0.5 * v(vdd)[0]
meas dc vrel find v(in) when v(x)=$&vh rise=1
let trip_mv = $s_trip * 1000
let release_mv = vrel * 1000
let hysteresis_mv = trip_mv - release_mv
let fold_mv = $s_fold * 1000
let x_fold_mv = $s_xfold * 1000
print trip_mv release_mv hysteresis_mv fold_mv x_fold_mv
set s_hyst = $&hysteresis_mv

* NOISE AT THE TRIP POINT, UPPER BRANCH
alter vin dc = $s_trip
op
let bias_in_mv = v(in) * 1000
let bias_x_mv = v(x) * 1000
let bias_y_mv = v(y) * 1000
let upper_branch = v(y) lt 0.5 * v(vdd)
let rc_ohm = v(rc) / 1e-13
print bias_in_mv bias_x_mv bias_y_mv upper_branch rc_ohm
set s_rc = $&rc_ohm
ac dec 20 1k 100g
let gx = mag(v(x)) / mag(v(in))
meas ac gain_x_in find gx at=1e3
let g3 = gain_x_in / sqrt(2)
meas ac f3 when gx=$&g3 fall=1
let x_pole_mhz = f3 / 1e6
print gain_x_in x_pole_mhz
set s_gain = $&gain_x_in
* Keep the default sparse solver, because KLU breaks .noise.
noise v(x) vin dec 20 1k 100g
let x_noise_mv_rms = onoise_total * 1000
let in_noise_mv_rms = x_noise_mv_rms / $s_gain
let margin_ratio = $s_hyst / in_noise_mv_rms
print x_noise_mv_rms in_noise_mv_rms margin_ratio
* Stop the input-referred cross-check at 1 GHz, where the gain IN to X is still about
* 2.5, because above it dividing by the falling gain only inflates the figure.
noise v(x) vin dec 20 1k 1g
let in_noise_1g_mv_rms = inoise_total * 1000
let margin_ratio_1g = $s_hyst / in_noise_1g_mv_rms
print in_noise_1g_mv_rms margin_ratio_1g

* RPPD CHECK
alter rrref = $s_rc
noise v(rc) vrc lin 2 1k 2k
set s_nrppd = $&onoise_total
noise v(re) vrc lin 2 1k 2k
let rppd_noise_ratio = $s_nrppd / onoise_total
print rppd_noise_ratio
.endc
.end
