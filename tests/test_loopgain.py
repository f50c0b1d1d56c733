import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "lib"))
import loopgain  # noqa: E402
from loopgain import LoopError  # noqa: E402

REFERENCE = """\
* cells
.subckt ifc_other VDD VSS PL
XMQ OUT PL VDD VDD sg13_lv_pmos w=1u l=1u
.ends ifc_other
.subckt ifc_bias VDD VSS PL
XMP1 PL PL VDD VDD sg13_lv_pmos w=2u l=2u
XMNC PL VC NK VSS sg13_lv_nmos w=4u
+ l=1u
XMP2 VC PL VDD VDD sg13_lv_pmos w=2u l=2u
XMND VC VC NG VSS sg13_lv_nmos w=1u l=2u
XMS3 PL SU VSS VSS sg13_lv_nmos w=1u l=1u
XCPL PL VDD cap_cmim w=38.5u l=38.5u
.ends ifc_bias
"""


def subckt_lines(text, name):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start + 1:end]


def test_break_lands_on_the_copy_not_the_diode():
    text, device = loopgain.break_gate(REFERENCE, "ifc_bias", "PL")
    assert device == "XMP2"
    body = subckt_lines(text, "ifc_bias")
    assert "XMP2 VC loop_g VDD VDD sg13_lv_pmos w=2u l=2u" in body
    assert "XMP1 PL PL VDD VDD sg13_lv_pmos w=2u l=2u" in body          # the diode stays
    assert "XMP2_load loop_d PL VDD VDD sg13_lv_pmos w=2u l=2u" in body  # same device on PL
    assert "eXMP2_load loop_d 0 VC 0 1" in body                        # its drain follows VC
    assert "lXMP2_break PL loop_g 1e9" in body
    assert any(line.startswith("vXMP2_break loop_ac 0 dc 0 ac 1") for line in body)


def test_other_subcircuits_are_left_alone():
    text, _ = loopgain.break_gate(REFERENCE, "ifc_bias", "PL")
    assert subckt_lines(text, "ifc_other") == ["XMQ OUT PL VDD VDD sg13_lv_pmos w=1u l=1u"]


def test_continued_lines_are_read():
    text, _ = loopgain.break_gate(REFERENCE, "ifc_bias", "PL")
    assert "XMNC PL VC NK VSS sg13_lv_nmos w=4u l=1u" in subckt_lines(text, "ifc_bias")


@pytest.mark.parametrize("netlist,why", [
    (REFERENCE.replace("XMP2 VC PL", "XMP2 VC PX"), "no gate on PL"),
    (REFERENCE.replace("XMND VC VC NG", "XMP3 VD PL VDD VDD sg13_lv_pmos w=2u l=2u\nXMND VC VC NG"),
     "two gates on PL"),
    (REFERENCE.replace(".subckt ifc_bias", ".subckt ifc_bias_old"), "no such subcircuit"),
    (REFERENCE + REFERENCE[REFERENCE.index(".subckt ifc_bias"):], "defined twice"),
    (REFERENCE.replace(".ends ifc_bias\n", ""), "no .ends"),
    (REFERENCE.replace("XMND VC VC NG", "XMND loop_g VC NG"), "node name taken"),
])
def test_unbreakable_netlist_fails(netlist, why):
    with pytest.raises(LoopError):
        loopgain.break_gate(netlist, "ifc_bias", "PL")


def one_pole(dc, pole, peak=None):
    freqs = [10 ** (k / 10) for k in range(0, 101)]
    mags = [dc / math.sqrt(1 + (f / pole) ** 2) for f in freqs]
    if peak is not None:
        index, value = peak
        mags[index] = value
    return freqs, mags


def test_peak_of_a_one_pole_loop_is_its_dc_gain():
    peak_db, peak_hz, dc_db = loopgain.peak_gain_db(*one_pole(0.337, 1e6))
    assert peak_db == pytest.approx(20 * math.log10(0.337), abs=1e-9)   # -9.45 dB, not -4.7
    assert dc_db == pytest.approx(peak_db)
    assert peak_hz == 1.0


@pytest.mark.parametrize("where", [40, 90])
def test_a_resonance_above_dc_is_the_peak(where):
    freqs, mags = one_pole(0.3, 1e6, peak=(where, 0.8))
    peak_db, peak_hz, dc_db = loopgain.peak_gain_db(freqs, mags)
    assert peak_db == pytest.approx(20 * math.log10(0.8))
    assert peak_hz == pytest.approx(freqs[where])
    assert dc_db == pytest.approx(20 * math.log10(0.3))


@pytest.mark.parametrize("freqs,mags", [
    ([1.0], [0.3]),                          # too short
    ([1.0, 10.0], [0.3]),                    # unequal lengths
    ([10.0, 1.0], [0.3, 0.3]),               # frequency not rising
    ([1.0, 10.0], [0.3, float("nan")]),      # not a number
    ([1.0, 10.0], [0.3, 0.0]),               # no magnitude
])
def test_garbled_response_fails(freqs, mags):
    with pytest.raises(LoopError):
        loopgain.peak_gain_db(freqs, mags)


@pytest.mark.parametrize("netlist", [None, "* cells\n.subckt ifc_stage A B\n.ends ifc_stage\n"])
def test_bench_without_its_netlist_or_reference_fails(tmp_path, netlist):
    import subprocess
    root = os.path.dirname(HERE)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    path = tmp_path / "cells.spice"
    if netlist is not None:
        path.write_text(netlist)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(path), PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))
    done = subprocess.run([sys.executable, os.path.join(root, "benches", "bias_loop.py")],
                          cwd=root, env=env, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "peak_gain_db" not in done.stdout
