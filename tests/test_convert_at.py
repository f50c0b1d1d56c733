"""Tests of the main job's argument handling (benches/convert_at.py): a malformed or
out-of-range current stops before anything runs."""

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


def test_bench_clock_stays_below_the_converter():
    assert convert_at.bench_clock(2e-6) == pytest.approx(5e6)
    assert convert_at.bench_clock(4e-6) == pytest.approx(5e6)
    assert convert_at.bench_clock(200e-9) == pytest.approx(500e3)
    assert convert_at.bench_clock(0.0) == pytest.approx(5e6)


def test_malformed_current_exits_2_before_any_run():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convert_at.py"), "2 mA"],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 2
    assert "not a current" in done.stderr
