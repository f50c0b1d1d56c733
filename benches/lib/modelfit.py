import bisect
import math

from ifcmeas import MeasureError, crossings

# The model's period, as model/goolic_model.sv computes it at a steady current:
#   T = 3 ((C_VT + Q_OVERSHOOT sqrt(I_e / 1 uA)) / I_e + T_DELAY),  I_e = I + I_OFFSET
# with charge in fC, current in nA and time in ns. The characterisation measures each
# term on the transistors: the sense threshold and its overshoot from the ramp's level at
# the trip, the offset from the ramp's slope against the input, and the capacitance and
# net loop delay from the periods.
NAMES = ("c_vt_fc", "q_overshoot_fc", "t_delay_ns", "i_offset_na")
MIN_POINTS = 4      # two terms from each of three fits, and points to spare
SLOPE_LEVELS = (0.45, 0.85)    # of the trip level: the ramp's straight part, clear of its start


def period_ns(params, i_na):
    """The model's steady period at input current i_na."""
    i_eff = i_na + params["i_offset_na"]
    if not i_eff > 0.0:
        raise MeasureError(f"no clock: {i_na} nA with an offset of {params['i_offset_na']} nA")
    charge = params["c_vt_fc"] + params["q_overshoot_fc"] * math.sqrt(i_eff / 1000.0)
    return 3.0 * (charge * 1000.0 / i_eff + params["t_delay_ns"])


def frequency_hz(params, i_a):
    return 1.0e9 / period_ns(params, i_a * 1.0e9)


def _value_at(t, v, time):
    k = bisect.bisect_left(t, time)
    if k == 0 or k >= len(t):
        raise MeasureError(f"{time:.4e} s lies outside the waveform")
    share = (time - t[k - 1]) / (t[k] - t[k - 1])
    return v[k - 1] + share * (v[k] - v[k - 1])


def stage_figures(t, clk, ramp, x, skip=2, min_periods=4):
    """(frequency, trip level, ramp slope) over the whole periods after skip CLK rises: the
    trip level is the ramp's value when the next stage's sense node x falls through
    mid-swing, the slope the ramp's rise between SLOPE_LEVELS of that level."""
    if not len(t) == len(clk) == len(ramp) == len(x):
        raise MeasureError("time, CLK, ramp and sense node differ in length")
    for name, wave in (("CLK", clk), ("the ramp", ramp), ("the sense node", x)):
        if not max(wave) - min(wave) > 0.0:
            raise MeasureError(f"{name} never moves")
    rises = crossings(t, clk, 0.5 * (max(clk) + min(clk)), "rise")[skip:]
    if len(rises) - 1 < min_periods:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole periods after skipping {skip} rises, "
                           f"fewer than {min_periods}")
    start, end = rises[0], rises[-1]
    frequency = (len(rises) - 1) / (end - start)

    def inside(times):
        return [time for time in times if start <= time < end]

    trips = inside(crossings(t, x, 0.5 * (max(x) + min(x)), "fall"))
    if len(trips) != len(rises) - 1:
        raise MeasureError(f"{len(trips)} trips of the sense node in {len(rises) - 1} periods")
    level = sum(_value_at(t, ramp, time) for time in trips) / len(trips)
    if not level > 0.0:
        raise MeasureError(f"trip level {level:.4g} V is not positive")

    low, high = (share * level for share in SLOPE_LEVELS)
    slopes = []
    for trip in trips:
        below = [time for time in crossings(t, ramp, low, "rise") if time < trip]
        above = [time for time in crossings(t, ramp, high, "rise") if time < trip]
        if not below or not above or not below[-1] < above[-1]:
            raise MeasureError(f"no rise of the ramp through {low:.3f} and {high:.3f} V "
                               f"before the trip at {trip:.4e} s")
        slopes.append((high - low) / (above[-1] - below[-1]))
    return frequency, level, sum(slopes) / len(slopes)


def _least_squares(rows, targets):
    """Two-parameter linear least squares."""
    s11 = sum(r[0] * r[0] for r in rows)
    s12 = sum(r[0] * r[1] for r in rows)
    s22 = sum(r[1] * r[1] for r in rows)
    b1 = sum(r[0] * y for r, y in zip(rows, targets))
    b2 = sum(r[1] * y for r, y in zip(rows, targets))
    det = s11 * s22 - s12 * s12
    if not abs(det) > 1e-12 * max(s11 * s22, 1e-300):
        raise MeasureError("the fit's equations are singular")
    return (b1 * s22 - b2 * s12) / det, (s11 * b2 - s12 * b1) / det


def characterise(points):
    """The model's parameters from (current A, frequency Hz, trip level V, ramp slope V/s) at
    four or more currents, with the figures they come from."""
    if len(points) < MIN_POINTS:
        raise MeasureError(f"{len(points)} points, fewer than {MIN_POINTS}")
    for point in points:
        if len(point) != 4:
            raise MeasureError(f"a point needs current, frequency, trip level and slope: {point!r}")
        for value in point:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0):
                raise MeasureError(f"not a finite positive value: {value!r}")
    if len({point[0] for point in points}) != len(points):
        raise MeasureError("two points at the same current")

    # Offset: the slope is (I + I_off) / C at every current
    inverse_c, offset_over_c = _least_squares([[i / s, 1.0 / s] for i, _, _, s in points],
                                              [1.0] * len(points))
    if not inverse_c > 0.0:
        raise MeasureError("the ramp's slope does not rise with the current")
    offset = offset_over_c / inverse_c
    if not all(i + offset > 0.0 for i, _, _, _ in points):
        raise MeasureError(f"the offset {offset * 1e9:.4g} nA stops the clock at a fitted current")

    # Trip level: V_T plus an overshoot that grows as sqrt(I)
    v_t, overshoot = _least_squares([[1.0, math.sqrt((i + offset) / 1e-6)] for i, _, _, _ in points],
                                    [level for _, _, level, _ in points])
    if not v_t > 0.0:
        raise MeasureError(f"sense threshold {v_t:.4g} V is not positive")

    # Capacitance and net loop delay from the periods, in relative error
    rows = []
    for i, f, _, _ in points:
        third = 1.0 / (3.0 * f)
        i_eff = i + offset
        rows.append([(v_t + overshoot * math.sqrt(i_eff / 1e-6)) / i_eff / third, 1.0 / third])
    capacitance, delay = _least_squares(rows, [1.0] * len(points))
    if not capacitance > 0.0:
        raise MeasureError(f"ramp capacitance {capacitance:.4g} F is not positive")

    params = {"c_vt_fc": capacitance * v_t * 1e15, "q_overshoot_fc": capacitance * overshoot * 1e15,
              "t_delay_ns": delay * 1e9, "i_offset_na": offset * 1e9}
    worst = max(abs(frequency_hz(params, i) / f - 1.0) for i, f, _, _ in points)
    figures = {"c_ff": capacitance * 1e15, "c_slope_ff": 1e15 / inverse_c, "v_t_mv": v_t * 1e3,
               "overshoot_mv_1u": overshoot * 1e3, "fit_err_pct": 100.0 * worst}
    return params, figures


def err_pct(model, transistors):
    """Largest |f_model - f_transistors| / f_transistors x 100 over dicts keyed by current;
    both must hold the same currents."""
    if not model or set(model) != set(transistors):
        raise MeasureError(f"model currents {sorted(model)} differ from the transistors' "
                           f"{sorted(transistors)}")
    for value in list(model.values()) + list(transistors.values()):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0):
            raise MeasureError(f"not a finite positive frequency: {value!r}")
    return 100.0 * max(abs(model[i] - transistors[i]) / transistors[i] for i in transistors)
