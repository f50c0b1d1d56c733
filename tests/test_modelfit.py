import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "lib"))
import modelfit  # noqa: E402
from ifcmeas import MeasureError  # noqa: E402

CURRENTS = [14e-9, 35.6e-9, 112e-9, 356e-9, 1.12e-6, 2.5e-6]
RING = {"c": 187e-15, "v_t": 0.35, "k": 0.012, "t_net": -1.1e-9, "i_off": 1.9e-9}


def ring_point(i, ring=RING):
    """(current, frequency, trip level, slope) of an ideal ring with the model's equations."""
    i_eff = i + ring["i_off"]
    level = ring["v_t"] + ring["k"] * math.sqrt(i_eff / 1e-6)
    third = ring["c"] * level / i_eff + ring["t_net"]
    return (i, 1.0 / (3.0 * third), level, i_eff / ring["c"])


def ring_waves(period, level, slope, start=0.05, cycles=9, step=None):
    """CLK, RAMP1 and the sense node X2 of an ideal ring: RAMP1 rises from `start` at `slope`
    for two thirds and is held at 0 for one; X2 falls when RAMP1 passes `level`, and CLK is
    high for the third after that."""
    step = step or period / 3000.0
    trip = (level - start) / slope
    t, clk, ramp, x = [], [], [], []
    for k in range(int(round(cycles * period / step)) + 1):
        time = k * step
        phase = time % period
        t.append(time)
        ramp.append(start + slope * phase if phase < 2 * period / 3 else 0.0)
        x.append(0.0 if trip <= phase < 2 * period / 3 else 1.2)
        clk.append(1.2 if trip <= phase < trip + period / 3 else 0.0)
    return t, clk, ramp, x


# --- the model's equation against a hand calculation --------------------------------------

PARAMS = {"c_vt_fc": 64.0, "q_overshoot_fc": 4.8, "t_delay_ns": -2.3, "i_offset_na": 1.7}


def test_period_by_hand():
    # 2 uA plus 1.7 nA: (64 + 4.8 sqrt(2.0017)) fC / 2001.7 nA = 35.36 ns, less 2.3 ns, x 3
    i_eff = 2001.7
    third = (64.0 + 4.8 * math.sqrt(i_eff / 1000.0)) * 1000.0 / i_eff - 2.3
    assert modelfit.period_ns(PARAMS, 2000.0) == pytest.approx(3.0 * third, rel=1e-12)
    assert modelfit.frequency_hz(PARAMS, 2e-6) == pytest.approx(1e9 / (3.0 * third), rel=1e-12)


def test_no_clock_below_the_offset():
    with pytest.raises(MeasureError):
        modelfit.period_ns(PARAMS, -2.0)


# --- a stage's figures from its waveforms -------------------------------------------------

@pytest.mark.parametrize("period, level, slope", [(100e-9, 0.36, 1.2e7), (200e-9, 0.30, 0.6e7)])
def test_stage_figures_of_a_known_ring(period, level, slope):
    f, trip, rise = modelfit.stage_figures(*ring_waves(period, level, slope))
    assert f == pytest.approx(1.0 / period, rel=1e-4)
    assert trip == pytest.approx(level, rel=1e-3)
    assert rise == pytest.approx(slope, rel=1e-3)


def test_stage_figures_read_the_falling_edge_of_the_sense_node():
    t, clk, ramp, x = ring_waves(100e-9, 0.36, 1.2e7)
    # X2 read upside down: its falls come at the ramp's reset, not at the trip
    _, trip, _ = modelfit.stage_figures(t, clk, ramp, [1.2 - v for v in x])
    assert abs(trip / 0.36 - 1.0) > 0.1


def test_stage_figures_need_whole_periods():
    t, clk, ramp, x = ring_waves(100e-9, 0.36, 1.2e7, cycles=5)
    with pytest.raises(MeasureError):
        modelfit.stage_figures(t, clk, ramp, x, min_periods=4)


@pytest.mark.parametrize("damage", ["short", "flat ramp", "flat clock"])
def test_stage_figures_refuse_garbled_waves(damage):
    t, clk, ramp, x = ring_waves(100e-9, 0.36, 1.2e7)
    if damage == "short":
        ramp = ramp[:-1]
    elif damage == "flat ramp":
        ramp = [0.2] * len(t)
    else:
        clk = [0.0] * len(t)
    with pytest.raises(MeasureError):
        modelfit.stage_figures(t, clk, ramp, x)


# --- the characterisation recovers a known ring -------------------------------------------

def test_characterise_recovers_a_known_ring():
    params, figures = modelfit.characterise([ring_point(i) for i in CURRENTS])
    assert params["c_vt_fc"] == pytest.approx(187.0 * 0.35, rel=1e-9)
    assert params["q_overshoot_fc"] == pytest.approx(187.0 * 0.012, rel=1e-9)
    assert params["t_delay_ns"] == pytest.approx(-1.1, rel=1e-9)
    assert params["i_offset_na"] == pytest.approx(1.9, rel=1e-9)
    assert figures["c_ff"] == pytest.approx(187.0, rel=1e-9)
    assert figures["v_t_mv"] == pytest.approx(350.0, rel=1e-9)
    assert figures["fit_err_pct"] < 1e-9
    for i in CURRENTS:
        assert modelfit.frequency_hz(params, i) == pytest.approx(ring_point(i)[1], rel=1e-9)


def test_characterise_of_twice_the_capacitance():
    ring = dict(RING, c=2 * RING["c"], t_net=2 * RING["t_net"])
    params, _ = modelfit.characterise([ring_point(i, ring) for i in CURRENTS])
    assert params["c_vt_fc"] == pytest.approx(2 * 187.0 * 0.35, rel=1e-9)
    assert params["i_offset_na"] == pytest.approx(1.9, rel=1e-9)


def test_characterise_ignores_the_order_of_its_points():
    points = [ring_point(i) for i in CURRENTS]
    forward, _ = modelfit.characterise(points)
    backward, _ = modelfit.characterise(points[::-1])
    for name in modelfit.NAMES:
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)


def test_characterise_does_not_follow_a_threshold_that_grows_as_log_current():
    # A load copied from the input: V_T moves by n U_T ln(I), 150 mV over two decades
    points = []
    for i in CURRENTS:
        current, _, _, slope = ring_point(i)
        level = 0.35 + 0.0325 * math.log(i / 200e-9)
        third = RING["c"] * level / (i + RING["i_off"]) + RING["t_net"]
        points.append((current, 1.0 / (3.0 * third), level, slope))
    _, figures = modelfit.characterise(points)
    assert figures["fit_err_pct"] > 2.0


@pytest.mark.parametrize("points", [
    [ring_point(i) for i in CURRENTS[:3]],
    [ring_point(i) for i in CURRENTS[:5]] + [ring_point(CURRENTS[0])],
    [ring_point(i) for i in CURRENTS[:5]] + [(2.5e-6, float("nan"), 0.36, 1e7)],
    [ring_point(i) for i in CURRENTS[:5]] + [(2.5e-6, 1e7, 0.0, 1e7)],
    [ring_point(i) for i in CURRENTS[:5]] + [(2.5e-6, 1e7, 0.36)],
    [ring_point(i) for i in CURRENTS[:5]] + [(2.5e-6, "1e7", 0.36, 1e7)],
])
def test_characterise_refuses_short_or_garbled_points(points):
    with pytest.raises(MeasureError):
        modelfit.characterise(points)


# --- the agreement figure -----------------------------------------------------------------

def test_err_pct_picks_the_worst_in_either_order():
    transistors = {20e-9: 1.0e5, 2e-6: 1.0e7}
    assert modelfit.err_pct({20e-9: 1.02e5, 2e-6: 1.001e7}, transistors) == pytest.approx(2.0)
    assert modelfit.err_pct({20e-9: 1.001e5, 2e-6: 0.98e7}, transistors) == pytest.approx(2.0)


def test_err_pct_is_relative_to_the_transistors():
    # 1.25 against 1.0: 25 % of the transistors' figure, not 20 % of the model's
    assert modelfit.err_pct({1e-6: 1.25e6}, {1e-6: 1.0e6}) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [
    ({}, {}),
    ({20e-9: 1e5}, {20e-9: 1e5, 2e-6: 1e7}),
    ({20e-9: 1e5, 2e-7: 1e6}, {20e-9: 1e5, 2e-6: 1e7}),
    ({20e-9: float("inf")}, {20e-9: 1e5}),
    ({20e-9: 1e5}, {20e-9: 0.0}),
])
def test_err_pct_refuses_mismatched_or_garbled_figures(model, transistors):
    with pytest.raises(MeasureError):
        modelfit.err_pct(model, transistors)
