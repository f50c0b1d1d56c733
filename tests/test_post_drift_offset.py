import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ifcmeas  # noqa: E402
import post_drift  # noqa: E402
import post_offset  # noqa: E402
from ifcmeas import MeasureError  # noqa: E402
from postrun import figure, run_post  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "goolic_counter.sv")


def fake_run(folder, tag, currents, freqs, periods=25):
    """A run folder as the deck leaves it: one clock file a point and its echoed line."""
    lines = ["ngspice chatter"]
    for k, (current, f_hz) in enumerate(zip(currents, freqs)):
        period = 1.0 / f_hz
        step = period / 300
        with open(folder / f"{tag}_{k}.dat", "w") as handle:
            handle.write("time v(clk)\n")
            for n in range(int(periods * 300) + 1):
                high = (n * step) % period < period / 3
                handle.write(f"{n * step:.12e} {1.2 if high else 0.0:.3e}\n")
        lines.append(f"{tag} {k} {current:.6e} {step * 1.001:.6e} {tag}_{k}.dat")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


# DRIFT

def test_gain_known_answer():
    assert post_drift.gain_hz_per_a([2e-6, 20e-9], [10e6, 0.111e6]) == pytest.approx(
        (10e6 - 0.111e6) / (2e-6 - 20e-9))


def test_gain_refuses_one_point_or_equal_currents():
    with pytest.raises(MeasureError):
        post_drift.gain_hz_per_a([2e-6], [10e6])
    with pytest.raises(MeasureError):
        post_drift.gain_hz_per_a([2e-6, 2e-6], [10e6, 9e6])


def test_post_drift_end_to_end(tmp_path):
    fake_run(tmp_path, "drift_point", [20e-9, 2e-6], [111e3, 10e6])
    done = run_post("post_drift.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "f_20n_khz") == pytest.approx(111.0, rel=1e-4)
    assert figure(done.stdout, "f_2u_mhz") == pytest.approx(10.0, rel=1e-4)
    assert figure(done.stdout, "gain_mhz_per_ua") == pytest.approx(
        (10e6 - 111e3) / (2e-6 - 20e-9) * 1e-12, rel=1e-4)


def test_post_drift_with_too_few_periods_fails(tmp_path):
    fake_run(tmp_path, "drift_point", [20e-9, 2e-6], [111e3, 10e6], periods=15)
    done = run_post("post_drift.py", tmp_path)
    assert done.returncode != 0
    assert "gain_mhz_per_ua" not in done.stdout


# OFFSET

def test_offset_current_known_answer():
    # a line through 9.74 kHz at 0 A and 111 kHz at 20 nA crosses f = 0 at -1.924 nA
    assert post_offset.offset_current(20e-9, 9.74e3, 111e3) == pytest.approx(
        20e-9 * 9.74e3 / (111e3 - 9.74e3))


@pytest.mark.parametrize("f_zero,f_low", [(111e3, 111e3), (120e3, 111e3), (-1.0, 111e3)])
def test_offset_current_refuses_no_slope(f_zero, f_low):
    with pytest.raises(MeasureError):
        post_offset.offset_current(20e-9, f_zero, f_low)


def test_post_offset_end_to_end(tmp_path):
    fake_run(tmp_path, "offset_point", [0.0, 20e-9], [9.74e3, 111e3])
    done = run_post("post_offset.py", tmp_path)
    assert done.returncode == 0, done.stderr
    window = ifcmeas.window_cycles_from_rtl(RTL)
    assert figure(done.stdout, "f_0_khz") == pytest.approx(9.74, rel=1e-4)
    assert figure(done.stdout, "i_off_na") == pytest.approx(
        20 * 9.74e3 / (111e3 - 9.74e3), rel=1e-3)
    assert figure(done.stdout, "code_0") == pytest.approx(9.74e3 * window / 32768, rel=1e-3)


def test_post_offset_needs_its_zero_point_first(tmp_path):
    fake_run(tmp_path, "offset_point", [20e-9, 0.0], [111e3, 9.74e3])
    done = run_post("post_offset.py", tmp_path)
    assert done.returncode != 0
    assert "i_off_na" not in done.stdout
