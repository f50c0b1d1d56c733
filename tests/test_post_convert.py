"""Tests of the convert bench's post script (benches/lib/post_convert.py).

A synthetic convert.dat with a known CLK frequency, a known bench clock and known codes
at the counter's read times: the script must find each window's code, print code_err,
fs_mhz and fs_counts with the known values, and refuse a code that changes off the
reads, a code with an unknown bit, a VALID that never rises, and a missing file.
"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ifcmeas  # noqa: E402
import post_convert  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "lib", "post_convert.py")
EDGE = 0.1e-9
VDD = 1.2


def square(period, t_stop, delay=0.0):
    """Breakpoints of a 0..VDD square wave, rising at delay + k period."""
    points, k = [(0.0, 0.0)], 0
    while delay + k * period + period / 2 + EDGE < t_stop:
        rise = delay + k * period
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
        k += 1
    return [p for p in points if p[0] > 0.0 or p == (0.0, 0.0)]


def steps(changes, t_stop, start=0.0):
    """Breakpoints of a stepped level: changes = [(time, new value)]."""
    points, level = [(0.0, start)], start
    for time, value in changes:
        points += [(time, level), (time + 1e-12, value)]
        level = value
    points.append((t_stop, level))
    return points


def sample(points, times):
    """Linear interpolation of breakpoints at the given rising times."""
    out, j = [], 0
    for time in times:
        while j + 1 < len(points) and points[j + 1][0] <= time:
            j += 1
        if j + 1 == len(points):
            out.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[j], points[j + 1]
        out.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return out


def write_case(folder, codes, f_clk=10.1e6, f_ref=4e6, valid_first=True, off_read=None,
               half_bit=False, dead_clk=False):
    t_ref = 1.0 / f_ref
    window = ifcmeas.window_cycles_from_rtl(post_convert.RTL)
    period = window + post_convert.gap_cycles_from_rtl(post_convert.RTL)
    first_read = 3 * t_ref + (window + 4) * t_ref       # a read lies on a bench-clock edge
    t_stop = first_read + (len(codes) - 1) * period * t_ref + 2 * t_ref
    reads = [first_read + k * period * t_ref + 1e-9 for k in range(len(codes))]
    code_changes = list(zip(reads, codes))
    if off_read is not None:
        code_changes.append((reads[0] + off_read * t_ref, codes[0] + 5))
        code_changes.sort()
    if half_bit:
        code_changes[1] = (code_changes[1][0], codes[1] + 0.5)
    valid_changes = [(reads[0], 1.0)] if valid_first else []
    clk = steps([], t_stop) if dead_clk else square(1.0 / f_clk, t_stop, 0.3e-6)
    signals = [clk, square(t_ref, t_stop),
               steps(code_changes, t_stop), steps(valid_changes, t_stop)]
    times = sorted({p[0] for s in signals for p in s})
    columns = [sample(s, times) for s in signals]
    with open(os.path.join(folder, "convert.dat"), "w") as handle:
        handle.write("time v(clk) v(clkref) v(code) v(valid)\n")
        for k, time in enumerate(times):
            handle.write(" ".join([f"{time:.15e}"] + [f"{c[k]:.9e}" for c in columns]) + "\n")
    return window / f_ref


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return done.returncode, figures, done.stderr


def test_known_codes_give_known_errors(tmp_path):
    codes = [242, 243, 241, 244]                       # unequal errors, in no sorted order
    window_s = write_case(tmp_path, codes)
    status, figures, err = run(tmp_path)
    assert status == 0, err
    expect_n = 10.1e6 * window_s                       # 242.4 counts
    assert figures["code_err"] == pytest.approx([abs(c - expect_n) for c in codes], abs=2e-3)
    assert figures["fs_mhz"] == pytest.approx([10.1], rel=1e-5)
    assert figures["fs_counts"] == pytest.approx([10.1e6 * 96 / 32768.0], abs=0.1)


def test_codes_come_back_in_window_order(tmp_path):
    codes = [244, 241, 243]
    write_case(tmp_path, codes)
    t, (clk, clkref, code, valid) = ifcmeas.read_wrdata(os.path.join(tmp_path, "convert.dat"))
    window = ifcmeas.window_cycles_from_rtl(post_convert.RTL)
    period = window + post_convert.gap_cycles_from_rtl(post_convert.RTL)
    reads, f_ref = post_convert.window_codes(t, clkref, code, valid, period)
    assert [c for _, c in reads] == codes
    assert f_ref == pytest.approx(4e6, rel=1e-6)


def test_dead_clock_reads_zero(tmp_path):
    write_case(tmp_path, [0, 0, 0], dead_clk=True)     # no input current: no CLK edge
    status, figures, err = run(tmp_path)
    assert status == 0, err
    assert figures["code_err"] == [0.0, 0.0, 0.0]
    assert figures["fs_mhz"] == [0.0]


def test_one_edge_is_no_period_and_reads_zero(tmp_path):
    write_case(tmp_path, [0, 0, 0], f_clk=1.0 / 400e-6)  # leakage: one edge in the run
    status, figures, err = run(tmp_path)
    assert status == 0, err
    assert figures["fs_mhz"] == [0.0]


def test_few_edges_but_not_enough_periods_fail(tmp_path):
    write_case(tmp_path, [1, 1, 1], f_clk=1.0 / 8e-6)    # about ten edges: too few periods
    status, figures, _ = run(tmp_path)
    assert status != 0
    assert "fs_mhz" not in figures


def test_dead_clock_with_a_count_fails(tmp_path):
    write_case(tmp_path, [0, 3, 0], dead_clk=True)
    status, figures, _ = run(tmp_path)
    assert status != 0
    assert "code_err" not in figures


def test_code_change_off_the_reads_fails(tmp_path):
    write_case(tmp_path, [242, 243, 241], off_read=50)
    status, figures, err = run(tmp_path)
    assert status != 0 and "off the reads" in err
    assert "code_err" not in figures


def test_unknown_bit_fails(tmp_path):
    write_case(tmp_path, [242, 243, 241], half_bit=True)
    status, _, err = run(tmp_path)
    assert status != 0 and "16-bit" in err


def test_valid_never_rising_fails(tmp_path):
    write_case(tmp_path, [242, 243, 241], valid_first=False)
    status, _, err = run(tmp_path)
    assert status != 0 and "VALID" in err


def test_too_few_windows_fail(tmp_path):
    write_case(tmp_path, [242, 243])
    status, _, err = run(tmp_path)
    assert status != 0 and "fewer than 3" in err


def test_missing_file_fails(tmp_path):
    status, figures, _ = run(tmp_path)
    assert status != 0 and not figures
