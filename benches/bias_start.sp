GOOLIC bias_start: start-up of the sense-load reference and of the ring with EN high
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CASE PARAMETERS
* supply ramp from vs x vdd
.param tr=1n
.param vs=1
* EN high from the start, or rising at ten
.param ens=0
.param ten=1u
* input i0, then i1 from tin
.param i0=200n
.param i1=200n
.param tin=2m
* ramps at r0, X1 to X3 at x0 x the supply
.param r0=0
.param x0=1

* SUPPLY AND EN
* The dc values of 0 serve only the probe's operating points, which then need not solve
* a running ring. A transient starts from the pwl's value at 0.
vdd vdd 0 dc 0 pwl(0 {vs*vdd} {tr} {vdd})
ven en_src 0 dc 0 pwl(0 {ens*vs*vdd} {tr} {ens*vdd} {ten} {ens*vdd} {ten+1n} {vdd})
ren en_src en 1k

* SENSING PATH
* The sink saturates like a subthreshold NMOS, so that no junction has to hold IIN up
* while VDD is too low for the mirror. The kit's N+ junction stalled the 1 ms ramp.
iset 0 iset pwl(0 {i0} {tin} {i0} {tin+1n} {i1})
rset iset 0 1meg
bsense iin 0 i = 1e-6 * v(iset) * (v(iin) > 0 ? 1 - exp(-v(iin) / 25m) : v(iin) / 25m)
rsense iin 0 500meg
csense iin 0 2p

xdut vdd 0 iin en clk goolic

* CLK LOAD
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

* INITIAL STATE
* QN at the supply: the park memory clear
.ic v(xdut.xcore.ramp1)={r0} v(xdut.xcore.ramp2)={r0} v(xdut.xcore.ramp3)={r0}
+ v(xdut.xcore.x1)={x0*vs*vdd} v(xdut.xcore.x2)={x0*vs*vdd} v(xdut.xcore.x3)={x0*vs*vdd}
+ v(xdut.xcore.qn)={vs*vdd}

* I_UNIT PROBE
* The probe copies PL's V_SG after the transient, because a probe on the PL net itself
* changed the transient's path.
vpv pv 0 {vdd}
vgp pv pg 0.5
xunit ounit pg pv pv sg13_lv_pmos w=2u l=2u
vunit ounit 0 0.4

.control
save v(clk) v(vdd) v(xdut.pl) v(xdut.xcore.qn)

* CASES
foreach k 1 2 3 4 5 6 7 8 9
  if $k = 1
    set case = ref_200n
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=0
    alterparam ten=1u
    alterparam i0=200n
    alterparam i1=200n
    alterparam tin=2m
    alterparam r0=0
    alterparam x0=1
    set tmeas = 3u
    set nmid = 4
    set nend = 7
    set tmax = 2.1n
    set tstop = 13u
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
    alterparam r0=0
    alterparam x0=1
    set tmeas = 0.5u
    set nmid = 4
    set nend = 7
    set tmax = 0.21n
    set tstop = 1.5u
  end
  if $k = 3
    set case = ref_20n
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=0
    alterparam ten=1u
    alterparam i0=20n
    alterparam i1=20n
    alterparam tin=2m
    alterparam r0=0
    alterparam x0=1
    set tmeas = 16u
    set nmid = 3
    set nend = 5
    set tmax = 14n
    set tstop = 80u
  end
  if $k = 4
    set case = ramp_10u
    alterparam tr=10u
    alterparam vs=0
    alterparam ens=1
    alterparam ten=11u
    alterparam i0=200n
    alterparam i1=200n
    alterparam tin=2m
    alterparam r0=0
    alterparam x0=1
    set tmeas = 16u
    set nmid = 4
    set nend = 7
    set tmax = 2.1n
    set tref = "$tref200"
    set iref = "$iref200"
  end
  if $k = 5
    * The input idles through the ramp and steps to 20 nA at its end: with 20 nA the
    * ring's trips over the ramp doubled the case's cost, the tail of the whole run.
    set case = ramp_1m
    alterparam tr=1m
    alterparam vs=0
    alterparam ens=1
    alterparam ten=1.001m
    alterparam i0=0
    alterparam i1=20n
    alterparam tin=1.001m
    alterparam r0=0
    alterparam x0=1
    set tmeas = 1.045m
    set nmid = 3
    set nend = 5
    set tmax = 14n
    set tref = "$tref20"
    set iref = "$iref20"
  end
  if $k = 6
    set case = in_step
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=0
    alterparam ten=1u
    alterparam i0=0
    alterparam i1=200n
    alterparam tin=6u
    alterparam r0=0
    alterparam x0=1
    set tmeas = 18u
    set nmid = 4
    set nend = 7
    set tmax = 2.1n
    set tref = "$tref200"
    set iref = "$iref200"
  end
  if $k = 7
    set case = ramp_2u
    alterparam tr=1u
    alterparam vs=0
    alterparam ens=1
    alterparam ten=1.1u
    alterparam i0=2u
    alterparam i1=2u
    alterparam tin=2m
    alterparam r0=0
    alterparam x0=1
    set tmeas = 3.5u
    set nmid = 4
    set nend = 7
    set tmax = 0.21n
    set tref = "$tref2u"
    set iref = "$iref2u"
  end
  if $k = 8
    set case = inphase_2u
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=1
    alterparam ten=2n
    alterparam i0=2u
    alterparam i1=2u
    alterparam tin=2m
    alterparam r0=0
    alterparam x0=1
    set tmeas = 0.5u
    set nmid = 4
    set nend = 7
    set tmax = 0.21n
    set tref = "$tref2u"
    set iref = "$iref2u"
  end
  if $k = 9
    * The three stages tripped together, the pattern that the set decode reads, with the
    * memory clear: the decode must set it. The in-phase start of case 8 breaks up on
    * the extracted core before the decode fires.
    set case = tripped_2u
    alterparam tr=1n
    alterparam vs=1
    alterparam ens=1
    alterparam ten=2n
    alterparam i0=2u
    alterparam i1=2u
    alterparam tin=2m
    alterparam r0=0.6
    alterparam x0=0
    set tmeas = 0.5u
    set nmid = 4
    set nend = 7
    set tmax = 0.21n
    set tref = "$tref2u"
    set iref = "$iref2u"
  end
  * stop 1.3 nend reference periods after tmeas
  if $k > 3
    let tstopv = $tmeas + 1.3 * $nend * $tref
    set tstop = "$&tstopv"
  end
  reset
  tran $tmax $tstop 0 $tmax

  * MEASURED WINDOW
  * Reset every measured value first, because a failed meas keeps its old one.
  let vh = v(vdd)[length(v(vdd))-1] / 2
  let tlast = time[length(time)-1]
  let ta = -1
  let tm = -1
  let tb = -1
  meas tran ta when v(clk)=$&vh rise=1 td=$tmeas
  meas tran tm when v(clk)=$&vh rise=$nmid td=$tmeas
  meas tran tb when v(clk)=$&vh rise=$nend td=$tmeas
  let tper = (tb - ta) / ($nend - 1)

  * SET DECODE
  * Printed for cases 8 and 9, asked of case 9 only: on the extracted core the in-phase
  * start of case 8 breaks up before the decode fires.
  let decode_ok = 1
  if $k > 7
    let qn_min = 10
    meas tran qn_min min v(xdut.xcore.qn) from=0 to=$tmeas
    let decode_set = qn_min lt vh
    print qn_min decode_set
    if $k = 9
      let decode_ok = decode_set
    end
  end

  * V_SG of PL over each half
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
  set tlastv = "$&tlast"
  set decodeokv = "$&decode_ok"

  * I_UNIT AT EACH HALF'S V_SG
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
  let reached = $tlastv >= $tstop * 0.999999
  let decode_ok = $decodeokv

  * REFERENCES
  if $k = 1
    set tref200 = "$&tper"
    set iref200 = "$&i_b"
    let period_200n_us = tper * 1e6
    print period_200n_us
  end
  if $k = 2
    set tref2u = "$&tper"
    set iref2u = "$&i_b"
    let period_2u_ns = tper * 1e9
    print period_2u_ns
  end
  if $k = 3
    set tref20 = "$&tper"
    set iref20 = "$&i_b"
    let period_20n_us = tper * 1e6
    print period_20n_us
  end

  * START-UP VERDICT
  if $k > 3
    let period_dev_pct = 100 * (tper - $tref) / $tref
    let iref_dev = abs(i_b - $iref) / $iref
    let iref_drift = abs(i_b - i_a) / (i_b + 1e-15)
    let started = 0
    if reached & decode_ok & (ta > 0) & (tb > ta) & (abs(period_dev_pct) < 5) & (iref_dev < 0.01) & (iref_drift < 0.005)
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
