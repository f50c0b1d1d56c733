GOOLIC noise: sense-node noise of one stage against its DC hysteresis
* Every figure here is an ESTIMATE from ngspice's small-signal .noise analysis at one DC
* bias point. ngspice has no periodic (pss/pnoise) analysis and its devices are silent in
* transient, so no transient shows noise-made edges; this deck does not simulate one.
* The figures describe the stage frozen at its trip point, not the moving ramp.
*
* One ifc_stage (DUT) as in the ring: IN from a DC source through 20 kohm (stands in for
* R_comp of the previous stage, the ramp's source resistance seen through its C); RAMP
* charged by one copy of a real ifc_mirror at 20 nA and loaded by the next stage's sense
* gate (a second ifc_stage); PL from a real ifc_bias shared by both stages. In DC, RAMP
* sits near VDD (the mirror copy in triode); it reaches X only through Y.
*
* 1. DC sweeps of IN up and down in 0.2 mV steps (each point starts from the last, so a
*    sweep stays on its branch up to the fold): X through VDD/2 falling gives trip_mv,
*    rising gives release_mv; hysteresis_mv = trip_mv - release_mv. fold_mv is where
*    Y jumps high on the up sweep (the regenerative fold, to one step), x_fold_mv is X
*    at the last point before it.
* 2. The inverter's own threshold (X = Y) lies below the fold's X: on the upper branch
*    X never reaches it, the fold comes first. So IN is set to trip_mv, where X = VDD/2
*    on the upper branch (Y still low, the switched load connected: the state just
*    before the trip). A .nodeset holds the operating point on that branch inside the
*    hysteresis; upper_branch = 1 confirms it. Then:
*      gain_x_in        |v(x)/v(in)| at 1 kHz (ac), x_pole_mhz its -3 dB frequency
*      x_noise_mv_rms   .noise at v(x), input vin, 1 kHz-100 GHz, 20 points a decade:
*                       total output noise on X (ngspice's onoise_total, rms)
*      in_noise_mv_rms  x_noise_mv_rms / gain_x_in: the noise referred to IN through
*                       the low-frequency gain (IN to X is flat up to X's own pole);
*                       ngspice's inoise_total, which divides each frequency by its own
*                       gain, grows without bound above that pole and is not used
*      margin_ratio     hysteresis_mv / in_noise_mv_rms
*      in_noise_1g_mv_rms, margin_ratio_1g: a harsher referral, ngspice's inoise_total
*                       over 1 kHz-1 GHz (each frequency over its own gain, which has
*                       fallen to ~2.5 at 1 GHz), and the hysteresis over it
*    Noise under 1 kHz (flicker) is left out: at 20 nA the ring runs near 100 kHz, so
*    it moves the period slowly and makes no extra edge.
* Poly resistors: rppd (r3_cmc) makes thermal and 1/f noise in .noise here: ngspice
* lists body-thermal, body-1/f and end-resistance terms for each rppd (the bias's XR
* and each stage's R_comp), and the deck checks it on every run: rppd_noise_ratio is
* the noise of a lone R_comp-sized rppd over that of an ideal resistor of the value it
* reads (1.00 expected).
* The default sparse solver is used: KLU breaks .noise.
.include $ROOT/spice/ifc_mirror.spice
.include $ROOT/spice/ifc_stage.spice
.param iin=20n
.param rin=20k

vdd vdd 0 {vdd}
* Sensing path at 20 nA, as in the other benches: ideal sink || 500 Mohm || 2 pF.
isense iin 0 {iin}
rsense iin 0 500meg
csense iin 0 2p
xbias vdd 0 pl ifc_bias
xmir vdd iin ramp rampn rampu ifc_mirror
* DUT: IN from vin through rin; ac 1 makes vin the .noise input.
vin inx 0 dc 0.3 ac 1
rin inx in {rin}
xdut vdd 0 in ramp x y yd pl 0 vdd ifc_stage
* Next stage: its sense gate loads RAMP as in the ring; its own ramp on mirror copy O2.
xnext vdd 0 ramp rampn xn yn ydn pl 0 vdd ifc_stage
* Unused third mirror copy: drain at a mid-ramp level, as in the ring.
vru rampu 0 0.3
* Hold the noise bias on the upper branch (X high, Y low) inside the hysteresis.
.nodeset v(x)=0.8 v(y)=0.1
* rppd check: a lone R_comp-sized rppd and an ideal resistor, each fed 0.1 pA from a
* 1 Tohm source; the ideal one is set to the rppd's value before .noise compares them.
vrc rcs 0 dc 0.1 ac 1
rrc rcs rc 1e12
xrc rc 0 0 rppd w=0.5u l=54u
rre rcs re 1e12
rrref re 0 20k

.control
set num_threads=1
* ---- 1. trip and release ----
dc vin 0.2 0.6 0.0002
let vh = 0.5 * v(vdd)[0]
meas dc vtrip find v(in) when v(x)=$&vh fall=1
* the fold: Y jumps high at the last upper-branch point (within one 0.2 mV step)
meas dc vfold find v(in) when v(y)=$&vh rise=1
let vlast = vfold - 2e-4
meas dc xfold find v(x) at=$&vlast
* vectors of this plot are lost with the next sweep: keep them as variables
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
* ---- 2. noise at the trip point, upper branch ----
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
noise v(x) vin dec 20 1k 100g
let x_noise_mv_rms = onoise_total * 1000
let in_noise_mv_rms = x_noise_mv_rms / $s_gain
let margin_ratio = $s_hyst / in_noise_mv_rms
print x_noise_mv_rms in_noise_mv_rms margin_ratio
* cross-check: the input-referred spectrum (each frequency over its own gain) integrated
* up to 1 GHz, where the gain IN -> X is still ~2.5; above it, dividing by the falling
* gain only inflates the figure
noise v(x) vin dec 20 1k 1g
let in_noise_1g_mv_rms = inoise_total * 1000
let margin_ratio_1g = $s_hyst / in_noise_1g_mv_rms
print in_noise_1g_mv_rms margin_ratio_1g
* ---- rppd check: noise of the lone rppd against an ideal resistor of its value ----
alter rrref = $s_rc
noise v(rc) vrc lin 2 1k 2k
set s_nrppd = $&onoise_total
noise v(re) vrc lin 2 1k 2k
let rppd_noise_ratio = $s_nrppd / onoise_total
print rppd_noise_ratio
.endc
.end
