GOOLIC bias_start: start-up of the sense-load reference and of the ring with EN high
* Whole converter as transistors. The EN-started references (EN rises on a steady supply
* from a long park) and the start-up cases:
*   ref_200n    200 nA, the EN-started period for ramp_10u and in_step
*   ref_2u      2 uA, for ramp_2u and inphase_2u
*   ref_20n     20 nA, for ramp_1m
*   ramp_10u    VDD 0 -> vdd in 10 us, EN high (it follows VDD through 1 kohm), 200 nA
*   ramp_1m     VDD 0 -> vdd in 1 ms, EN high, 20 nA
*   in_step     EN high with 0 A in (the 500 Mohm still feeds the mirror ~1.5 nA), then
*               200 nA
*   ramp_2u     VDD 0 -> vdd in 1 us, EN high, 2 uA (the park memory starts set)
*   inphase_2u  steady supply, EN high, 2 uA, from the in-phase state with the park
*               memory clear (the .ic below). The ring would fall into its normal
*               sequence within a cycle even without the set decode
*               (doc/notes/bias_start_inphase_decode.md), so this case also asks that
*               the decode set the memory (QN below mid-supply before the window)
* Each start-up case prints
*   started         1 when the reference current I_UNIT, averaged over each half of the
*                   measured window, is within 1 % of its EN-started reference's and moved
*                   less than 0.5 % between the halves, and the CLK period, averaged over
*                   whole periods, is within 5 % of the EN-started one, and the transient
*                   reached its stop time; else 0
*   i_ref_ua        I_UNIT over the second half of the window
*   period_dev_pct  (period - EN-started period) / EN-started period
* I_UNIT is the current of a PMOS unit w=2u l=2u, source and bulk at VDD, gate at PL,
* drain held at 0.4 V (the probe below).
* Max step C x 2 mV / I with C = 140 fF: 14 ns at 20 nA, 1.4 ns at 200 nA, 0.14 ns at
* 2 uA. The 1 ms ramp runs at 20 nA, where that bound allows 14 ns steps over its 1 ms
* (at 200 nA the case alone took about 15 CPU minutes). The deck takes 9-12 CPU minutes
* a corner, ramp_1m 4.5 of them; the bench (benches/bias_start.py) runs it as three
* groups of cases at once, each with its reference.
.include $ROOT/spice/goolic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CASE PARAMETERS (the control block sets them)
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

* The dc values (0) serve only the probe's operating points after each transient, which
* then need not solve a running ring; a transient starts from the pwl's value at 0.
vdd vdd 0 dc 0 pwl(0 {vs*vdd} {tr} {vdd})
ven en_src 0 dc 0 pwl(0 {ens*vs*vdd} {tr} {ens*vdd} {ten} {ens*vdd} {ten+1n} {vdd})
ren en_src en 1k

* Sensing path: the sensed current, with the source's 500 Mohm and 2 pF. The sink
* saturates as a subthreshold NMOS does, I (1 - exp(-V / 25 mV)), so it carries the set
* current above ~0.1 V and none at ground; below ground it continues as the resistor of
* its slope at 0 V, so no junction has to hold IIN up while VDD is too low for the mirror
* (the kit's N+ junction stalled the 1 ms ramp, doc/notes/bias_start_ramp_1m_stall.md).
* The set current is the voltage on iset / 1 Mohm.
iset 0 iset pwl(0 {i0} {tin} {i0} {tin+1n} {i1})
rset iset 0 1meg
bsense iin 0 i = 1e-6 * v(iset) * (v(iin) > 0 ? 1 - exp(-v(iin) / 25m) : v(iin) / 25m)
rsense iin 0 500meg
csense iin 0 2p

xdut vdd 0 iin en clk goolic

* CLK load: the counter's clock pin (a kit buffer, on its own supply) and 50 fF of wiring
vddl vddl 0 {vdd}
xload clk_pin clk vddl 0 sg13g2_buf_2
cwire clk 0 50f

* Initial state of every transient: the three ramps at 0, X1..X3 and the memory node QN at
* the supply (at 0 on a supply ramp, vs = 0). With EN high on a steady supply (inphase_2u)
* this is the in-phase state with the memory clear; with EN low the ring parks from it
* within ~30 ns, long before EN rises.
.ic v(xdut.xcore.ramp1)=0 v(xdut.xcore.ramp2)=0 v(xdut.xcore.ramp3)=0
+ v(xdut.xcore.x1)={vs*vdd} v(xdut.xcore.x2)={vs*vdd} v(xdut.xcore.x3)={vs*vdd}
+ v(xdut.xcore.qn)={vs*vdd}

* I_UNIT probe, apart from the IP: a PMOS unit on its own supply, its V_SG set by vgp, its
* drain held at 0.4 V. After each transient, vgp takes the V_SG that PL had (VDD - V(PL),
* averaged over each half of the measured window) and an operating point gives the
* unit's current. (A probe on the PL net itself changed the transient's path,
* doc/notes/bias_start_pl_probe.md.)
vpv pv 0 {vdd}
vgp pv pg 0.5
xunit ounit pg pv pv sg13_lv_pmos w=2u l=2u
vunit ounit 0 0.4

.control
save v(clk) v(vdd) v(xdut.pl) v(xdut.xcore.qn)
* Per case: tmeas (start of the measured window), nmid and nend (the CLK rises after
* tmeas that end each half of the window, which starts at the first), tmax, and for a
* reference tstop. A start-up case stops at tmeas + 1.3 nend times its reference's period.
foreach k 1 2 3 4 5 6 7 8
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
    set nmid = 4
    set nend = 7
    set tmax = 1.4n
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
    set tmeas = 0.5u
    set nmid = 4
    set nend = 7
    set tmax = 0.14n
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
    set tmeas = 16u
    set nmid = 4
    set nend = 7
    set tmax = 1.4n
    set tref = "$tref200"
    set iref = "$iref200"
  end
  if $k = 5
    set case = ramp_1m
    alterparam tr=1m
    alterparam vs=0
    alterparam ens=1
    alterparam ten=1.001m
    alterparam i0=20n
    alterparam i1=20n
    alterparam tin=2m
    set tmeas = 1.02m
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
    set tmeas = 18u
    set nmid = 4
    set nend = 7
    set tmax = 1.4n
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
    set tmeas = 3.5u
    set nmid = 4
    set nend = 7
    set tmax = 0.14n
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
    set tmeas = 0.5u
    set nmid = 4
    set nend = 7
    set tmax = 0.14n
    set tref = "$tref2u"
    set iref = "$iref2u"
  end
  if $k > 3
    let tstopv = $tmeas + 1.3 * $nend * $tref
    set tstop = "$&tstopv"
  end
  reset
  tran $tmax $tstop 0 $tmax

  * window of whole periods; a failed meas keeps its old value, hence the resets
  let vh = v(vdd)[length(v(vdd))-1] / 2
  let tlast = time[length(time)-1]
  let ta = -1
  let tm = -1
  let tb = -1
  meas tran ta when v(clk)=$&vh rise=1 td=$tmeas
  meas tran tm when v(clk)=$&vh rise=$nmid td=$tmeas
  meas tran tb when v(clk)=$&vh rise=$nend td=$tmeas
  let tper = (tb - ta) / ($nend - 1)
  set decoded = 1
  if $k = 8
    let qn_min = 10
    meas tran qn_min min v(xdut.xcore.qn) from=0 to=$tmeas
    let decode_set = qn_min lt vh
    print qn_min decode_set
    set decoded = "$&decode_set"
  end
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

  * I_UNIT at each half's V_SG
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
  if $k > 3
    let period_dev_pct = 100 * (tper - $tref) / $tref
    let iref_dev = abs(i_b - $iref) / $iref
    let iref_drift = abs(i_b - i_a) / (i_b + 1e-15)
    let started = 0
    if reached & (ta > 0) & (tb > ta) & (abs(period_dev_pct) < 5) & (iref_dev < 0.01) & (iref_drift < 0.005) & $decoded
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
