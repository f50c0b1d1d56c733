import math
import re

F_REF_PRODUCT = 32768.0  # Hz, the product's bench clock
STEP_SLACK = 1e-3        # ngspice may end a run on a step a few ppm over its bound


class MeasureError(ValueError):
    """A waveform or value list that cannot give the figure asked for."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not finite: {text!r}")
    return value


def read_wrdata(path):
    """(t, [v1, v2, ...]) from an ngspice wrdata file, single-scale or in (t, v) pairs."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from None
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]  # vector names
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    width = len(lines[0])
    if width < 2:
        raise MeasureError(f"{path}: a row needs a time and a value")
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width:
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, not {width}")
        rows.append([_number(text, f"{path}: row {number}") for text in fields])
    columns = list(zip(*rows))
    paired = width % 2 == 0 and width > 2 and all(
        columns[k] == columns[0] for k in range(2, width, 2))
    t = list(columns[0])
    values = [list(columns[k]) for k in (range(1, width, 2) if paired else range(1, width))]
    for k in range(1, len(t)):
        if not t[k] > t[k - 1]:
            raise MeasureError(f"{path}: time does not rise at row {k + 1}")
    return t, values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("time and value lists differ in length or are too short")
    sign = 1.0 if edge == "rise" else -1.0
    found = []
    for k in range(1, len(t)):
        before = sign * (v[k - 1] - level)
        after = sign * (v[k] - level)
        if before < 0.0 <= after:
            share = before / (before - after)
            found.append(t[k - 1] + share * (t[k] - t[k - 1]))
    return found


def mean_frequency(t, v, level, edge="rise", skip=2, min_periods=20, max_step=None):
    """Frequency over the whole periods after the first skip crossings."""
    if min_periods < 1:
        raise MeasureError("min_periods must be at least 1")
    # A step over the bench's bound leaves the edges unresolved.
    if max_step is not None:
        widest = max(t[k] - t[k - 1] for k in range(1, len(t)))
        if widest > max_step * (1.0 + STEP_SLACK):
            raise MeasureError(f"time step {widest:.3e} s exceeds the bound {max_step:.3e} s")
    edges = crossings(t, v, level, edge)[skip:]
    periods = len(edges) - 1
    if periods < min_periods:
        raise MeasureError(f"{periods} whole periods after skipping {skip} edges, "
                           f"fewer than {min_periods}")
    return periods / (edges[-1] - edges[0])


def mean_over(t, y, t0, t1):
    """Time average of y from t0 to t1 (trapezoids, ends interpolated)."""
    if len(t) != len(y) or len(t) < 2:
        raise MeasureError("time and value lists differ in length or are too short")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"averaging span {t0:.4e}..{t1:.4e} s lies outside the waveform")

    def at(time):
        for k in range(1, len(t)):
            if t[k] >= time:
                share = (time - t[k - 1]) / (t[k] - t[k - 1])
                return y[k - 1] + share * (y[k] - y[k - 1])
        return y[-1]

    knots = [(t0, at(t0))] + [(t[k], y[k]) for k in range(len(t)) if t0 < t[k] < t1] + [(t1, at(t1))]
    area = sum(0.5 * (knots[k][1] + knots[k - 1][1]) * (knots[k][0] - knots[k - 1][0])
               for k in range(1, len(knots)))
    return area / (t1 - t0)


def inl_endpoint_pct(currents, freqs):
    """INL after an end-point fit, in % of full scale (the frequency at the largest current)."""
    return max(abs(error) for error in endpoint_errors_pct(currents, freqs))


def endpoint_errors_pct(currents, freqs):
    """Each point's error from the line through the end points, in % of full scale, in the
    order given."""
    if len(currents) != len(freqs):
        raise MeasureError("currents and frequencies differ in number")
    if len(currents) < 3:
        raise MeasureError("an end-point fit needs at least three points")
    for value in list(currents) + list(freqs):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0.0):
            raise MeasureError(f"not a finite non-negative value: {value!r}")
    points = sorted(zip(currents, freqs))
    if any(points[k][0] == points[k - 1][0] for k in range(1, len(points))):
        raise MeasureError("two points at the same current")
    (i_lo, f_lo), (i_hi, f_hi) = points[0], points[-1]
    if not f_hi > 0.0:
        raise MeasureError("full-scale frequency is not positive")
    slope = (f_hi - f_lo) / (i_hi - i_lo)
    return [100.0 * (f - (f_lo + (i - i_lo) * slope)) / f_hi for i, f in zip(currents, freqs)]


def fs_counts(f_hz, window_cycles, f_ref=F_REF_PRODUCT):
    """Code that the product's window gives at frequency f_hz."""
    if not (f_hz >= 0.0 and math.isfinite(f_hz)):
        raise MeasureError(f"frequency not finite and non-negative: {f_hz!r}")
    if not (isinstance(window_cycles, int) and window_cycles > 0):
        raise MeasureError(f"window cycles must be a positive integer: {window_cycles!r}")
    if not f_ref > 0.0:
        raise MeasureError("reference frequency must be positive")
    return f_hz * window_cycles / f_ref


def _rtl_constant(path, name, keyword, end):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from None
    line = re.compile(r"\b" + keyword + r"\s+int\s+unsigned\s+" + re.escape(name)
                      + r"\s*=\s*(\d+)\s*" + end)
    found = line.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} {keyword} {name} lines, not one")
    return int(found[0])


def rtl_localparam(path, name):
    """The value of `localparam int unsigned NAME = N;`, which must stand once in the RTL."""
    return _rtl_constant(path, name, "localparam", ";")


def rtl_parameter(path, name):
    """The default of a module parameter `parameter int unsigned NAME = N`, given once."""
    return _rtl_constant(path, name, "parameter", r"(?:[,)]|//|$)")


def window_cycles_from_rtl(path):
    """The product's window in bench-clock cycles: the default of the RTL's WINDOW_CYCLES."""
    cycles = rtl_parameter(path, "WINDOW_CYCLES")
    if cycles < 1:
        raise MeasureError(f"{path}: WINDOW_CYCLES is {cycles}")
    return cycles


def read_value(log_path, tag):
    """The number on the one 'TAG VALUE' line that a deck echoes into its log."""
    try:
        with open(log_path) as handle:
            lines = handle.readlines()
    except OSError as err:
        raise MeasureError(f"{log_path}: {err.strerror}") from None
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != 2:
            raise MeasureError(f"garbled {tag} line: {line.strip()!r}")
        found.append(_number(fields[1], tag))
    if len(found) != 1:
        raise MeasureError(f"{log_path}: {len(found)} {tag} lines, not one")
    return found[0]


def code_errors(codes, f_hz, window_s):
    """|code - f x window| for each window's code."""
    if not codes:
        raise MeasureError("no window codes")
    if not (f_hz >= 0.0 and math.isfinite(f_hz)) or not (window_s > 0.0 and math.isfinite(window_s)):
        raise MeasureError("frequency and window must be finite, the window positive")
    errors = []
    for code in codes:
        if not (isinstance(code, int) and 0 <= code <= 65535):
            raise MeasureError(f"not a 16-bit code: {code!r}")
        errors.append(abs(code - f_hz * window_s))
    return errors


def log_points(lo, hi, count):
    """count log-spaced values from lo to hi, both ends included."""
    if count < 2 or not 0.0 < lo < hi:
        raise MeasureError("log_points needs 0 < lo < hi and at least two points")
    ratio = (hi / lo) ** (1.0 / (count - 1))
    return [lo * ratio ** k for k in range(count)]


def read_points(log_path, tag, count, first=0):
    """[(value, max_step, file)] from the 'TAG INDEX VALUE MAX_STEP FILE' lines of a log,
    indices first to first + count - 1."""
    points = {}
    try:
        with open(log_path) as handle:
            lines = handle.readlines()
    except OSError as err:
        raise MeasureError(f"{log_path}: {err.strerror}") from None
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != 5:
            raise MeasureError(f"garbled {tag} line: {line.strip()!r}")
        index = int(_number(fields[1], tag))
        if index in points:
            raise MeasureError(f"{tag} {index} given twice")
        points[index] = (_number(fields[2], tag), _number(fields[3], tag), fields[4])
    indices = list(range(first, first + count))
    if sorted(points) != indices:
        raise MeasureError(f"{tag} points {sorted(points)} in {log_path}, not {first}..{first + count - 1}")
    return [points[k] for k in indices]


def clock_frequency(path, max_step, skip=2, min_periods=20):
    """Frequency of a rail-to-rail clock written by wrdata, at mid-swing, whole periods."""
    t, values = read_wrdata(path)
    clk = values[0]
    low, high = min(clk), max(clk)
    if not high - low > 0.0:
        raise MeasureError(f"{path}: the clock never moves")
    return mean_frequency(t, clk, 0.5 * (low + high), "rise", skip, min_periods, max_step)


def shift_pct(values, nominal_key):
    """(largest - smallest) / value at the nominal key x 100, over a dict of values."""
    if len(values) < 2:
        raise MeasureError("a shift needs at least two values")
    matches = [key for key in values if abs(key - nominal_key) < 1e-9]
    if len(matches) != 1:
        raise MeasureError(f"no single value at {nominal_key}")
    nominal = values[matches[0]]
    if not nominal > 0.0:
        raise MeasureError("the nominal value is not positive")
    return 100.0 * (max(values.values()) - min(values.values())) / nominal


def parked_span(t, en):
    """(start, end) from half-way to 90 % of the time before EN first rises through mid-swing."""
    if len(t) != len(en) or len(t) < 2:
        raise MeasureError("time and EN lists differ in length or are too short")
    low, high = min(en), max(en)
    if not high - low > 0.0:
        raise MeasureError("EN never moves")
    level = 0.5 * (low + high)
    if en[0] >= level:
        raise MeasureError("EN starts high: the waveform has no parked span")
    rises = crossings(t, en, level, "rise")
    if not rises:
        raise MeasureError("EN never rises")
    return t[0] + 0.5 * (rises[0] - t[0]), t[0] + 0.9 * (rises[0] - t[0])


RELEASE = "release"      # a pulse phase: just after a CLK fall, not a share of the period


def check_step(t, max_step):
    """The waveform's largest time step must not exceed the bench's bound."""
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    widest = max(t[k] - t[k - 1] for k in range(1, len(t)))
    if widest > max_step * (1.0 + STEP_SLACK):
        raise MeasureError(f"time step {widest:.3e} s exceeds the bound {max_step:.3e} s")


def played_pulses(pulses, period, longest):
    """The (width, phase) pulses of a sequence that skips those longer than longest periods."""
    return [pulse for pulse in pulses if pulse[0] <= longest * period]


def first_period_ratios(t, clk, en, done, pulses, release_max, settle_edges=6, longest=None):
    """(settled period, first-period ratios) of a long park and the EN-low pulses after it.
    With longest, the sequence played only the pulses of played_pulses()."""
    if not len(t) == len(clk) == len(en) == len(done):
        raise MeasureError("time, CLK, EN and DONE differ in length")
    swing = max(clk) - min(clk)
    if not swing > 0.0 or not max(en) - min(en) > 0.0:
        raise MeasureError("CLK or EN never moves")
    clk_level = 0.5 * (max(clk) + min(clk))
    en_level = 0.5 * (max(en) + min(en))
    rises = crossings(t, clk, clk_level, "rise")
    falls = crossings(t, clk, clk_level, "fall")
    starts = crossings(t, en, en_level, "rise")
    stops = crossings(t, en, en_level, "fall")
    finish = crossings(t, done, 0.5 * (max(done) + min(done)), "rise") if max(done) > min(done) else []
    if not starts:
        raise MeasureError("EN never rises")

    def rises_between(a, b):
        return [edge for edge in rises if a < edge < b]

    settle = rises_between(starts[0], (stops + finish + [t[-1]])[0])
    if len(settle) < settle_edges:
        raise MeasureError(f"{len(settle)} CLK rises after the first enable, fewer than {settle_edges}")
    period = (settle[settle_edges - 1] - settle[1]) / (settle_edges - 2)
    if longest is not None:
        pulses = played_pulses(pulses, period, longest)
    if len(stops) != len(pulses) or len(starts) != len(pulses) + 1:
        raise MeasureError(f"EN rises {len(starts)} and falls {len(stops)} times, "
                           f"not {len(pulses) + 1} and {len(pulses)} (the transient ends at {t[-1]:.4e} s)")
    for k, stop in enumerate(stops):
        if not starts[k] < stop < starts[k + 1]:
            raise MeasureError(f"EN pulse {k + 1} is out of order with its restarts")
    if len(finish) != 1 or not starts[-1] < finish[0] <= t[-1]:
        raise MeasureError(f"DONE does not rise once after the last restart: the sequence did not "
                           f"finish (the transient ends at {t[-1]:.4e} s)")

    ends = stops + [finish[0]]
    ratios = []
    for k, start in enumerate(starts):
        edges = rises_between(start, ends[k])
        if len(edges) < 2:
            raise MeasureError(f"case {k}: {len(edges)} CLK rises between its restart at "
                               f"{start:.4e} s and the next pulse or the end")
        ratios.append((edges[1] - start) / period)
        if k == 0:
            continue
        width, phase = pulses[k - 1]
        stop = stops[k - 1]
        before = rises_between(starts[k - 1], stop)
        wanted = settle_edges if k == 1 else 2
        if len(before) != wanted:
            raise MeasureError(f"pulse {k} follows CLK rise {len(before)} of its restart, not {wanted}")
        if abs((start - stop) - width) > 0.1 * width + 0.2e-9:
            raise MeasureError(f"pulse {k} lasts {start - stop:.4e} s, not {width:.4e} s")
        if phase == RELEASE:
            fall = [edge for edge in falls if before[-1] < edge < stop]
            if len(fall) != 1 or not 0.0 < stop - fall[0] <= release_max:
                raise MeasureError(f"pulse {k} does not start just after a CLK fall")
        elif abs((stop - before[-1]) / period - phase) > 0.02:
            raise MeasureError(f"pulse {k} starts {(stop - before[-1]) / period:.3f} of a period "
                               f"after a CLK rise, not {phase:.3f}")
    return period, ratios
