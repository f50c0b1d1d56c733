import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ifcmeas  # noqa: E402
from ifcmeas import MeasureError  # noqa: E402
from postrun import figure, run_post  # noqa: E402

STEP = 1e-9
PERIOD = 100e-9
T_ON = 1e-6
I_IN = 2.01e-6


def run_folder(folder, parked_a, running_a, en_rises=True, columns=4):
    rows = []
    for k in range(int(4.5e-6 / STEP) + 1):
        t = k * STEP
        on = en_rises and t >= T_ON
        en = 1.2 if on else 0.0
        phase = ((t - T_ON) % PERIOD) / PERIOD if on else 0.0
        clk = 1.2 if on and phase < 1 / 3 else 0.0
        ripple = 5e-6 * math.sin(2 * math.pi * phase) if on else 0.0
        supply = -(running_a + ripple) if on else -parked_a
        rows.append([t, clk, en, supply, I_IN][:columns + 1])
    with open(folder / "power.dat", "w") as handle:
        handle.write("time v(clk) v(en) i(vdd) i(vmeas)\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    (folder / "run.log").write_text(f"chatter\npower_point 0 2e-6 {STEP * 1.001:.6e} power.dat\n")


@pytest.mark.parametrize("parked,running", [(16e-6, 24e-6), (24e-6, 16e-6)])
def test_running_and_parked_currents_each_from_its_own_span(tmp_path, parked, running):
    run_folder(tmp_path, parked, running)
    done = run_post("post_power.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "idd_ua") == pytest.approx((running - I_IN) * 1e6, rel=1e-3)
    assert figure(done.stdout, "idd_parked_ua") == pytest.approx((parked - I_IN) * 1e6, rel=1e-3)
    assert figure(done.stdout, "f_mhz") == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["en_never_rises", "short_column", "no_log"])
def test_post_power_refuses_bad_input(tmp_path, damage):
    run_folder(tmp_path, 16e-6, 24e-6, en_rises=damage != "en_never_rises",
               columns=3 if damage == "short_column" else 4)
    if damage == "no_log":
        (tmp_path / "run.log").unlink()
    done = run_post("post_power.py", tmp_path)
    assert done.returncode != 0
    assert "idd_parked_ua" not in done.stdout


def test_parked_span_known_answer():
    t = [k * 1e-9 for k in range(2001)]
    en = [0.0 if k < 1000 else 1.2 for k in range(2001)]
    start, end = ifcmeas.parked_span(t, en)
    assert start == pytest.approx(0.5 * 999.5e-9)
    assert end == pytest.approx(0.9 * 999.5e-9)


def test_parked_span_needs_en_low_first_and_a_rise():
    t = [k * 1e-9 for k in range(100)]
    with pytest.raises(MeasureError):
        ifcmeas.parked_span(t, [1.2 if k < 50 else 0.0 for k in range(100)])   # starts high
    with pytest.raises(MeasureError):
        ifcmeas.parked_span(t, [0.0] * 100)                                    # never moves
