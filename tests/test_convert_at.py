import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import convert_at  # noqa: E402


@pytest.mark.parametrize("text,amps", [
    ("200n", 200e-9), ("2u", 2e-6), ("2uA", 2e-6), ("1.5e-6", 1.5e-6), ("0", 0.0),
    ("20n", 20e-9), ("4u", 4e-6),
])
def test_currents_read(text, amps):
    assert convert_at.parse_current(text) == pytest.approx(amps)


@pytest.mark.parametrize("text", ["", "abc", "-2u", "2 u", "2uu", "2x", "5u", "1e-3"])
def test_malformed_or_out_of_range_refused(text):
    with pytest.raises(ValueError):
        convert_at.parse_current(text)


@pytest.mark.parametrize("amps,f_ref,f_measured", [
    (2e-6, 7.5056e6, 10.017e6),     # f_measured: convert bench runs at tt
    (200e-9, 755.6e3, 1.059e6),
    (20e-9, 80.63e3, 115.46e3),
])
def test_bench_clock_stays_below_the_converter(amps, f_ref, f_measured):
    assert convert_at.bench_clock(amps) == pytest.approx(f_ref, rel=1e-3)
    assert 1.3 < f_measured / convert_at.bench_clock(amps) < 1.5


def test_bench_clock_at_0a_and_over_range():
    assert convert_at.bench_clock(0.0) == pytest.approx(convert_at.bench_clock(2e-6))
    assert convert_at.bench_clock(4e-6) == pytest.approx(15.0056e6, rel=1e-3)
    with pytest.raises(ValueError):
        convert_at.bench_clock(-1e-9)


def test_malformed_current_exits_2_before_any_run():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convert_at.py"), "2 mA"],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 2
    assert "not a current" in done.stderr


def test_a_run_counts_as_measured_only_with_a_frequency_or_no_period():
    assert convert_at.measured("code_err = 0.43\nfs_mhz = 10.03\nfs_counts = 29395.1\n")
    assert convert_at.measured("window 1 read at 3.93 us: code 0\n"
                               "CLK makes no whole period in the run (10.79 us): no frequency\n")
    assert not convert_at.measured("")
    assert not convert_at.measured("post_convert: VALID never rises\n")
