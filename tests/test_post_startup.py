import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ifcmeas  # noqa: E402
from ifcmeas import MeasureError, RELEASE  # noqa: E402
import post_startup  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "lib", "post_startup.py")
VDD = 1.2
EDGE = 0.1e-9
PERIOD = 8.66e-6


def pulse_train(rises, high):
    """Breakpoints of a 0..VDD clock crossing mid-swing upwards at each time in rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + high - EDGE / 2, VDD), (rise + high + EDGE / 2, 0.0)]
    return points


def sample(points, grid):
    """Piecewise-linear value of breakpoints at each grid time (flat after the last)."""
    out, k = [], 0
    for time in grid:
        while k + 1 < len(points) and points[k + 1][0] <= time:
            k += 1
        if k + 1 < len(points):
            (t0, v0), (t1, v1) = points[k], points[k + 1]
            out.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
        else:
            out.append(points[-1][1])
    return out


def sequence(ratios, pulses=post_startup.PULSES, period=PERIOD, stop_after=None,
             release_delay=1.5e-9, edges_after=2):
    """(t, clk, en, done) of an ideal ring: each restart's first rise at (ratio - 1) T."""
    restart = 1e-6
    en_points = [(0.0, 0.0), (restart - EDGE / 2, 0.0), (restart + EDGE / 2, VDD)]
    rises = []
    case_edges = [restart + (ratios[0] - 1 + n) * period for n in range(6)]
    rises += case_edges
    done = None
    for k, (width, phase) in enumerate(pulses):
        ref = case_edges[-1]
        if phase == RELEASE:
            stop = ref + period / 3 + release_delay
        else:
            stop = ref + phase * period
        en_points += [(stop - EDGE / 2, VDD), (stop + EDGE / 2, 0.0),
                      (stop + width - EDGE / 2, 0.0), (stop + width + EDGE / 2, VDD)]
        restart = stop + width
        if stop_after is not None and k + 1 >= stop_after:
            case_edges = []
            break
        case_edges = [restart + (ratios[k + 1] - 1 + n) * period for n in range(edges_after)]
        rises += case_edges
    else:
        done = case_edges[-1] + 1e-9
    end = (done if done is not None else restart + 3 * period) + 10e-9
    done_points = [(0.0, 0.0)] if done is None else [(0.0, 0.0), (done, 0.0), (done + EDGE, VDD)]
    clk_points = pulse_train(rises, period / 3)
    times = sorted({p[0] for p in clk_points + en_points + done_points if p[0] <= end} | {end})
    grid = []
    for a, b in zip(times, times[1:]):
        grid += [a + (b - a) * j / 4 for j in range(4)]
    grid.append(end)
    return grid, sample(clk_points, grid), sample(en_points, grid), sample(done_points, grid)


RATIOS = [1.334 + 0.001 * k for k in range(29)]


def test_known_ratios_and_period():
    period, ratios = ifcmeas.first_period_ratios(*sequence(RATIOS), post_startup.PULSES, 20e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert ratios == pytest.approx(RATIOS, rel=1e-9)


def test_a_late_restart_shows_in_its_own_case_only():
    # one case at twice the normal first period, one at 5/3: neither hides the other
    ratios = list(RATIOS)
    ratios[3], ratios[17] = 2.668, 1.667
    _, got = ifcmeas.first_period_ratios(*sequence(ratios), post_startup.PULSES, 20e-9)
    assert got[3] == pytest.approx(2.668, rel=1e-9)
    assert got[17] == pytest.approx(1.667, rel=1e-9)
    assert got[4] == pytest.approx(ratios[4], rel=1e-9)


def test_ratio_counts_from_the_en_rise_to_the_second_clk_rise():
    # CLK high for T/3: a falling-edge count would add 1/3, the first rise would take 1
    _, got = ifcmeas.first_period_ratios(*sequence(RATIOS), post_startup.PULSES, 20e-9)
    assert not got[5] == pytest.approx(RATIOS[5] + 1 / 3, rel=1e-3)
    assert not got[5] == pytest.approx(RATIOS[5] - 1, rel=1e-3)
    assert got[5] == pytest.approx(RATIOS[5], rel=1e-9)


def test_ring_held_parked_after_a_pulse_fails():
    with pytest.raises(MeasureError):
        ifcmeas.first_period_ratios(*sequence(RATIOS, stop_after=9), post_startup.PULSES, 20e-9)


def test_one_rise_after_a_restart_fails():
    # each restart makes one CLK rise only: no second rise to end the first period
    with pytest.raises(MeasureError):
        ifcmeas.first_period_ratios(*sequence(RATIOS, edges_after=1), post_startup.PULSES, 20e-9)


def test_transient_that_stops_short_fails():
    t, clk, en, done = sequence(RATIOS)
    cut = len(t) * 2 // 3
    with pytest.raises(MeasureError):
        ifcmeas.first_period_ratios(t[:cut], clk[:cut], en[:cut], done[:cut], post_startup.PULSES, 20e-9)


def test_pulse_of_the_wrong_width_fails():
    played = list(post_startup.PULSES)
    played[6] = (2 * played[6][0], played[6][1])        # 10 ns played for 5 ns
    with pytest.raises(MeasureError):
        ifcmeas.first_period_ratios(*sequence(RATIOS, pulses=played), post_startup.PULSES, 20e-9)


def test_pulse_at_the_wrong_phase_fails():
    played = list(post_startup.PULSES)
    played[0], played[1] = played[1], played[0]        # T/2 played for T/6
    with pytest.raises(MeasureError):
        ifcmeas.first_period_ratios(*sequence(RATIOS, pulses=played), post_startup.PULSES, 20e-9)


def test_release_pulse_late_after_the_clk_fall_fails():
    with pytest.raises(MeasureError):
        ifcmeas.first_period_ratios(*sequence(RATIOS, release_delay=100e-9), post_startup.PULSES, 20e-9)


FULL_SCALE_PERIOD = 100e-9
SHORT = ifcmeas.played_pulses(post_startup.PULSES, FULL_SCALE_PERIOD, post_startup.LONGEST)


def test_pulses_longer_than_two_periods_are_skipped():
    assert len(ifcmeas.played_pulses(post_startup.PULSES, PERIOD, 2.0)) == 28
    assert len(ifcmeas.played_pulses(post_startup.PULSES, 1e-6, 2.0)) == 24
    assert len(SHORT) == 20
    assert max(width for width, _ in SHORT) == pytest.approx(100e-9)
    assert len(ifcmeas.played_pulses([(200e-9, 0.5), (201e-9, 0.5)], FULL_SCALE_PERIOD, 2.0)) == 1


def test_short_period_sequence_with_the_skipped_pulses():
    ratios = [1.33 + 0.002 * k for k in range(len(SHORT) + 1)]
    period, got = ifcmeas.first_period_ratios(
        *sequence(ratios, pulses=SHORT, period=FULL_SCALE_PERIOD), post_startup.PULSES, 20e-9,
        longest=post_startup.LONGEST)
    assert period == pytest.approx(FULL_SCALE_PERIOD, rel=1e-9)
    assert got == pytest.approx(ratios, rel=1e-9)


def test_long_pulse_played_at_a_short_period_fails():
    ratios = [1.33] * (len(post_startup.PULSES) + 1)
    with pytest.raises(MeasureError):
        ifcmeas.first_period_ratios(
            *sequence(ratios, period=FULL_SCALE_PERIOD), post_startup.PULSES, 20e-9,
            longest=post_startup.LONGEST)


def test_step_bound():
    t = [0.0, 10e-9, 24e-9, 30e-9]
    ifcmeas.check_step(t, 14e-9)
    with pytest.raises(MeasureError):
        ifcmeas.check_step(t, 7e-9)


# --- the post script on a made-up run folder --------------------------------------

def write_run(folder, t, clk, en, done, max_step=14e-9):
    with open(folder / "startup.dat", "w") as handle:
        handle.write("time v(clk) v(en) v(done)\n")
        for row in zip(t, clk, en, done):
            handle.write(" ".join(f"{x:.15e}" for x in row) + "\n")
    (folder / "run.log").write_text(f"chatter\nstartup_point 0 1e-3 {max_step:.6e} startup.dat\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True,
                          check=False)


def post_of_sequence(folder, ratios, **played):
    """The post script's output on an ideal ring's waveform; its ratios must be the ring's."""
    write_run(folder, *sequence(ratios, **played), max_step=1e-3)
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    printed = [float(line.split(" = ")[1]) for line in done.stdout.splitlines()
               if line.startswith("first_period_ratio = ")]
    assert printed == pytest.approx(ratios, rel=1e-4)
    return done.stdout


def test_post_startup_end_to_end(tmp_path):
    out = post_of_sequence(tmp_path, RATIOS)
    assert "cases = 29" in out
    assert "case pulse 5 us at RAMP2 release" in out


def test_post_startup_at_full_scale(tmp_path):
    ratios = [1.34 + 0.001 * k for k in range(len(SHORT) + 1)]
    out = post_of_sequence(tmp_path, ratios, pulses=SHORT, period=FULL_SCALE_PERIOD)
    assert "cases = 21" in out
    assert "case pulse 0.1 us at RAMP2 release" in out
    assert "pulse 1 us" not in out


@pytest.mark.parametrize("damage", ["no_log", "no_data", "garbled", "coarse"])
def test_post_startup_refuses_bad_input(tmp_path, damage):
    write_run(tmp_path, *sequence(RATIOS), max_step=1e-3 if damage != "coarse" else 1e-9)
    if damage == "no_log":
        (tmp_path / "run.log").unlink()
    elif damage == "no_data":
        (tmp_path / "startup.dat").unlink()
    elif damage == "garbled":
        lines = (tmp_path / "startup.dat").read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "first_period_ratio" not in done.stdout
