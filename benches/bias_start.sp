GOOLIC bias_start: start-up of the sense-load reference and of the ring with EN high
* Whole converter as transistors. Six cases, of which five run (ramp_1m is left out, see
* the control block):
*   ref_200n  steady supply, 200 nA settled parked, EN rises: the EN-started period
*   ref_2u    the same at 2 uA
*   ramp_10u  VDD 0 -> vdd in 10 us, EN high (it follows the ramping supply through 1 kohm), 200 nA
*   ramp_1m   VDD 0 -> vdd in 1 ms, EN high, 200 nA
*   in_step   steady supply, EN high with 0 A in (the 500 Mohm of the sensing path still
*             draws ~1.5 nA, so the ring crawls), then 200 nA
*   ramp_2u   VDD 0 -> vdd in 1 us, EN high, 2 uA: the three ramps start together from 0 V,
*             in phase, which only the PARK in-phase latch of ifc_core breaks up
* Each start-up case prints
*   started         1 when the reference current I_UNIT, averaged over each half of the
*                   measured window, is within 1 % of the EN-started case's and moved less
*                   than 0.5 % between the halves, and the CLK period, averaged over whole
*                   periods, is within 5 % of the EN-started one at the same current; else 0
*   i_ref_ua        I_UNIT over the second half of the window
*   period_dev_pct  (period - EN-started period) / EN-started period
* I_UNIT: the current of a PMOS unit w=2u l=2u, source and bulk at VDD, gate at PL, into a
* node held at 0.4 V (the PL convention); see the probe below.
* Time step: max step = C x 2 mV / I with C = 140 fF, 1.4 ns at 200 nA and 0.14 ns at 2 uA,
* except in ramp_1m: the ring runs through most of its 1 ms ramp (some 600 periods), and it
* runs at 14 ns (a 14 mV step on a ramp's ~0.4 V swing; the solver's own step control sets
* the edges). Every period figure is averaged over 10 whole periods; at 14 ns the averaged
* period moved by 0.06 % against 1.4 ns in a 20 us scratch run of a stand-in ring, far
* inside the 5 % test.
.include $ROOT/spice/ifc_core.spice
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Case parameters (the control block sets them):
* VDD ramps from vs x vdd to vdd in tr (vs = 1: steady supply)
.param tr=1n
.param vs=1
* ens = 1: EN high from t = 0 (follows VDD); ens = 0: EN low until ten, then rises in 1 ns
.param ens=0
.param ten=1u
* input current i0 until tin, then i1 in 1 ns (the sensing path's 2 pF smooths the step)
.param i0=200n
.param i1=200n
.param tin=2m

vdd vdd 0 pwl(0 {vs*vdd} {tr} {vdd})
ven en_src 0 pwl(0 {ens*vs*vdd} {tr} {ens*vdd} {ten} {ens*vdd} {ten+1n} {vdd})
ren en_src en 1k
* Sensing path: the sensed current, with the source's 500 Mohm and 2 pF. While VDD is
* still too low for the mirror to carry the current, the ideal sink pulls IIN below
* ground (on the 1 ms ramp, to about -100 V through the 500 Mohm). An N+ junction on IIN
* (kit dantenna, 2u x 2u) would hold it near -0.5 V, but with it the whole circuit's
* transient stalled on the 10 us ramp too (doc/notes/bias_start_ramp_1m_stall.md); the
* 10 us ramp runs without it, and the 1 ms case, which needs it, is left out.
isense iin 0 pwl(0 {i0} {tin} {i0} {tin+1n} {i1})
rsense iin 0 500meg
csense iin 0 2p
xdut vdd 0 iin en clk goolic
* CLK load: the counter's clock pin (a kit buffer, on its own supply) and 50 fF of wiring.
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f
* I_UNIT probe, apart from the IP: a PMOS unit on its own supply at vdd, its V_SG set by
* vgp, its drain held at 0.4 V. After each transient, vgp takes the V_SG that PL had
* (VDD - V(PL), averaged over each half of the measured window) and an operating point
* gives the unit's current. (A probe tied to the PL net itself, even a VCVS, changed the
* transient's path and stopped it with 'timestep too small'.)
vpv pv 0 {vdd}
vgp pv pg 0.5
xunit ounit pg pv pv sg13_lv_pmos w=2u l=2u
vunit ounit 0 0.4

.control
save v(clk) v(vdd) v(xdut.pl)
* k = 1, 2: EN-started references; 3 to 6: the start-up cases.
* Per case: tmeas (start of the window of 10 whole periods), tmax, tstop (room for periods
* 1.6 times the typical ones).
* Case 4 (ramp_1m) is left out of the run: the whole circuit's transient stalls near
* VDD = 0.48 V on the 1 ms ramp (doc/notes/bias_start_ramp_1m_stall.md), and the case
* stands open in signoff/pending. Its parameters stay below for the day it runs.
foreach k 1 2 3 5 6
  if $k = 1
    set case = ref_200n
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=0
    alterparam ten=1u
    alterparam i0=200n
    alterparam i1=200n
    alterparam tin=2m
    set tmeas = 3u
    set tmax = 1.4n
    set tstop = 19u
  end
  if $k = 2
    set case = ref_2u
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=0
    alterparam ten=0.2u
    alterparam i0=2u
    alterparam i1=2u
    alterparam tin=2m
    set tmeas = 0.5u
    set tmax = 0.14n
    set tstop = 2.1u
  end
  if $k = 3
    set case = ramp_10u
    alterparam tr=10u
    alterparam vs=0
    alterparam ens=1
    alterparam ten=11u
    alterparam i0=200n
    alterparam i1=200n
    alterparam tin=2m
    set tmeas = 18u
    set tmax = 1.4n
    set tstop = 34u
  end
  if $k = 4
    set case = ramp_1m
    alterparam tr=1m
    alterparam vs=0
    alterparam ens=1
    alterparam ten=1.001m
    alterparam i0=200n
    alterparam i1=200n
    alterparam tin=2m
    set tmeas = 1.008m
    set tmax = 14n
    set tstop = 1.024m
  end
  if $k = 5
    set case = in_step
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=0
    alterparam ten=1u
    alterparam i0=0
    alterparam i1=200n
    alterparam tin=6u
    set tmeas = 21u
    set tmax = 1.4n
    set tstop = 37u
  end
  if $k = 6
    set case = ramp_2u
    alterparam tr=1u
    alterparam vs=0
    alterparam ens=1
    alterparam ten=1.1u
    alterparam i0=2u
    alterparam i1=2u
    alterparam tin=2m
    set tmeas = 4.5u
    set tmax = 0.14n
    set tstop = 6.1u
  end
  reset
  tran $tmax $tstop 0 $tmax
  let vh = v(vdd)[length(v(vdd))-1] / 2
  let ta = -1
  let tm = -1
  let tb = -1
  meas tran ta when v(clk)=$&vh rise=1 td=$tmeas
  meas tran tm when v(clk)=$&vh rise=6 td=$tmeas
  meas tran tb when v(clk)=$&vh rise=11 td=$tmeas
  let tper = (tb - ta) / 10
  let vsg = v(vdd) - v(xdut.pl)
  let vsg_a = 0
  let vsg_b = 0
  if (ta > 0) & (tm > ta) & (tb > tm)
    meas tran vsg_a avg vsg from=$&ta to=$&tm
    meas tran vsg_b avg vsg from=$&tm to=$&tb
  end
  set vsga = "$&vsg_a"
  set vsgb = "$&vsg_b"
  set tperv = "$&tper"
  set tav = "$&ta"
  set tbv = "$&tb"
  alter vgp dc = $vsga
  op
  let iu = i(vunit)
  set iua = "$&iu"
  alter vgp dc = $vsgb
  op
  let iu = i(vunit)
  set iub = "$&iu"
  let tper = $tperv
  let ta = $tav
  let tb = $tbv
  let i_a = abs($iua)
  let i_b = abs($iub)
  if $k = 1
    set tref200 = "$&tper"
    set iref0 = "$&i_b"
    let period_200n_us = tper * 1e6
    print period_200n_us
  end
  if $k = 2
    set tref2u = "$&tper"
    let period_2u_ns = tper * 1e9
    print period_2u_ns
  end
  if $k > 2
    if $k = 6
      let tcmp = $tref2u
    else
      let tcmp = $tref200
    end
    let period_dev_pct = 100 * (tper - tcmp) / tcmp
    let iref_dev = abs(i_b - $iref0) / $iref0
    let iref_drift = abs(i_b - i_a) / (i_b + 1e-15)
    let started = 0
    if (ta > 0) & (tb > ta) & (abs(period_dev_pct) < 5) & (iref_dev < 0.01) & (iref_drift < 0.005)
      let started = 1
    end
    let i_ref_ua = i_b * 1e6
    echo "case $case"
    print started
    print i_ref_ua
    print period_dev_pct
  end
  destroy all
end
.endc
.end
