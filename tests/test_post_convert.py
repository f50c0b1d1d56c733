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


WINDOW = 12           # the synthetic bench's window, in bench-clock cycles
RELEASE_CYCLES = 2.5  # the counter's reset is released mid-cycle, before edge 3


def write_case(folder, codes, f_clk=10.1e6, f_ref=4e6, valid_first=True, off_read=None,
               half_bit=False, dead_clk=False, window=WINDOW, logged="default",
               read_shift=0):
    """A convert.dat and run.log as the deck writes them; returns the bench window in s.

    The counter's reads follow its RTL timing for a window of `window` cycles (moved by
    read_shift cycles); run.log says `logged` (default: the same window, None: no line).
    """
    t_ref = 1.0 / f_ref
    gap, read_at, clear_at = post_convert.counter_timing(post_convert.RTL)
    period = window + gap
    first_edge = int(RELEASE_CYCLES) + 1
    first_read = (first_edge + 1 + (gap - clear_at) + window + read_at + read_shift) * t_ref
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
    rstn = steps([(5e-9, 0.0), (RELEASE_CYCLES * t_ref, VDD)], t_stop, start=VDD)
    signals = [clk, square(t_ref, t_stop), rstn,
               steps(code_changes, t_stop), steps(valid_changes, t_stop)]
    times = sorted({p[0] for s in signals for p in s})
    columns = [sample(s, times) for s in signals]
    with open(os.path.join(folder, "convert.dat"), "w") as handle:
        handle.write("time v(clk) v(clkref) v(rstn) v(code) v(valid)\n")
        for k, time in enumerate(times):
            handle.write(" ".join([f"{time:.15e}"] + [f"{c[k]:.9e}" for c in columns]) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: convert\n")
        if logged == "default":
            handle.write(f"convert_window {window}\n")
        elif logged is not None:
            handle.write(logged)
        handle.write("Doing analysis at TEMP = 27.000000\n")
    return window / f_ref


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return done.returncode, figures, done.stderr, done.stdout


def test_known_codes_give_known_errors(tmp_path):
    codes = [30, 31, 29, 32]                           # unequal errors, in no sorted order
    window_s = write_case(tmp_path, codes)
    status, figures, err, _ = run(tmp_path)
    assert status == 0, err
    expect_n = 10.1e6 * window_s                       # 30.3 counts
    assert expect_n == pytest.approx(30.3)
    assert figures["code_err"] == pytest.approx([0.3, 0.7, 1.3, 1.7], abs=2e-3)
    assert figures["fs_mhz"] == pytest.approx([10.1], rel=1e-5)
    # The product's window (96 cycles of 32.768 kHz), not the bench's 12 cycles.
    assert figures["fs_counts"] == pytest.approx([29589.8], abs=0.1)


def test_other_bench_window_is_judged_against_itself(tmp_path):
    window_s = write_case(tmp_path, [50, 51, 50], window=20)
    status, figures, err, _ = run(tmp_path)
    assert status == 0, err
    assert 10.1e6 * window_s == pytest.approx(50.5)
    assert figures["code_err"] == pytest.approx([0.5, 0.5, 0.5], abs=2e-3)
    assert figures["fs_counts"] == pytest.approx([29589.8], abs=0.1)


def test_codes_come_back_in_window_order(tmp_path):
    codes = [32, 29, 31]
    write_case(tmp_path, codes)
    t, (clk, clkref, rstn, code, valid) = ifcmeas.read_wrdata(os.path.join(tmp_path, "convert.dat"))
    timing = post_convert.counter_timing(post_convert.RTL)
    reads, f_ref = post_convert.window_codes(t, clkref, rstn, code, valid, WINDOW, timing)
    assert [c for _, c in reads] == codes
    assert f_ref == pytest.approx(4e6, rel=1e-6)


@pytest.mark.parametrize("logged", [
    None,                                              # no line
    "convert_window\n",                                # no value
    "convert_window twelve\n",                         # not a number
    "convert_window 12.5\n",                           # not a whole number of cycles
    "convert_window 0\n",
    "convert_window 12\nconvert_window 12\n",          # twice
])
def test_missing_or_garbled_window_fails(tmp_path, logged):
    write_case(tmp_path, [30, 31, 29], logged=logged)
    status, figures, err, _ = run(tmp_path)
    assert status != 0 and "convert_window" in err
    assert not figures


@pytest.mark.parametrize("logged,says", [
    ("convert_window 11\n", "not the deck's"),
    ("convert_window 13\n", "not the deck's"),
    ("convert_window 96\n", "fewer edges than one window period"),
])
def test_window_other_than_the_counters_fails(tmp_path, logged, says):
    write_case(tmp_path, [30, 31, 29], logged=logged)
    status, figures, err, _ = run(tmp_path)
    assert status != 0 and says in err
    assert not figures


@pytest.mark.parametrize("shift", [-1, 1])
def test_first_read_off_its_edge_fails(tmp_path, shift):
    write_case(tmp_path, [30, 31, 29], read_shift=shift)
    status, figures, err, _ = run(tmp_path)
    assert status != 0 and "not the deck's" in err
    assert not figures


def test_dead_clock_gives_no_frequency_and_prints_the_codes(tmp_path):
    write_case(tmp_path, [0, 0, 0], dead_clk=True)     # no input current: no CLK edge
    status, figures, err, out = run(tmp_path)
    assert status == 0, err
    assert not figures                                 # no fs_mhz, code_err or fs_counts
    assert "no whole period in the run" in out
    run_us = float(out.split("no whole period in the run (")[1].split(" us")[0])
    assert run_us == pytest.approx(16.25, abs=0.01)    # 65 cycles at 4 MHz
    assert out.count(": code 0") == 3


def test_one_edge_is_no_period_and_may_read_one(tmp_path):
    write_case(tmp_path, [0, 1, 0], f_clk=1.0 / 12e-6)   # leakage: one edge in the run
    status, figures, err, out = run(tmp_path)
    assert status == 0, err
    assert not figures
    assert "no whole period" in out and ": code 1" in out


def test_few_edges_but_not_enough_periods_fail(tmp_path):
    write_case(tmp_path, [1, 1, 1], f_clk=1.0 / 1e-6)    # about fifteen edges: too few periods
    status, figures, _, _ = run(tmp_path)
    assert status != 0
    assert "fs_mhz" not in figures


def test_dead_clock_with_a_count_fails(tmp_path):
    write_case(tmp_path, [0, 3, 0], dead_clk=True)
    status, figures, err, _ = run(tmp_path)
    assert status != 0 and "yet the counter reads more" in err
    assert not figures


def test_code_change_off_the_reads_fails(tmp_path):
    write_case(tmp_path, [30, 31, 29], off_read=5)
    status, figures, err, _ = run(tmp_path)
    assert status != 0 and "off the reads" in err
    assert "code_err" not in figures


def test_unknown_bit_fails(tmp_path):
    write_case(tmp_path, [30, 31, 29], half_bit=True)
    status, _, err, _ = run(tmp_path)
    assert status != 0 and "16-bit" in err


def test_valid_never_rising_fails(tmp_path):
    write_case(tmp_path, [30, 31, 29], valid_first=False)
    status, _, err, _ = run(tmp_path)
    assert status != 0 and "VALID" in err


def test_too_few_windows_fail(tmp_path):
    write_case(tmp_path, [30, 31])
    status, _, err, _ = run(tmp_path)
    assert status != 0 and "fewer than 3" in err


def test_missing_file_fails(tmp_path):
    status, figures, _, _ = run(tmp_path)
    assert status != 0 and not figures
