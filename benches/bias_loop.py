import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import cmddeck  # noqa: E402
import ifcmeas  # noqa: E402
import loopgain  # noqa: E402

MIN_VSG = 0.3            # V: below this the reference sits in its zero-current state

BODY = """\
vdd vdd 0 {vdd}
isense iin 0 20n
rsense iin 0 500meg
csense iin 0 2p
ven en 0 0
xdut vdd 0 iin en clk goolic
cwire clk 0 50f
.control
op
let pl_vsg = v(vdd) - v(xdut.pl)
echo "loop_op $&pl_vsg"
ac dec 50 1 10g
let gain = mag(v(xdut.pl) / v(xdut.xbias.%(gate)s))
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain
.endc
.end
"""


def main():
    folder, netlist_path, header = cmddeck.signoff_inputs()
    with open(netlist_path) as handle:
        netlist, device = loopgain.break_gate(handle.read(), "ifc_bias", "PL")
    work = os.path.join(folder, "loop")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "cells.spice"), "w") as handle:
        handle.write(netlist)
    cmddeck.write_deck(work, f"GOOLIC bias_loop, ifc_bias broken at the gate of {device}",
                       header, "cells.spice", BODY % {"gate": loopgain.GATE},
                       with_stdcells=False)

    cmddeck.run_at_once({"the loop deck": work}, 600)
    log = cmddeck.read_log(work)
    op = [line.split() for line in log if line.startswith("loop_op ")]
    if len(op) != 1 or len(op[0]) != 2:
        raise RuntimeError(f"no operating point line in {work}/run.log")
    vsg = float(op[0][1])
    if not vsg > MIN_VSG:
        raise RuntimeError(f"the reference has not started: VDD - PL = {vsg:.3f} V")
    freqs, (mags,) = ifcmeas.read_wrdata(os.path.join(work, "loop.dat"))
    peak_db, peak_hz, dc_db = loopgain.peak_gain_db(freqs, mags)
    print(f"broken at {device}")
    print(f"pl_vsg_v = {vsg:.4g}")
    print(f"dc_gain_db = {dc_db:.4g}")
    print(f"peak_freq_hz = {peak_hz:.4g}")
    print(f"peak_gain_db = {peak_db:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError) as err:
        print(f"bias_loop: {err}", file=sys.stderr)
        sys.exit(1)
