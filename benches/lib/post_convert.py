import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

RTL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rtl",
                   "goolic_counter.sv")
DATA = "convert.dat"
LOG = "run.log"
WINDOW_TAG = "convert_window"
SKIP_EDGES = 10      # CLK edges after enable left out of the average
MIN_PERIODS = 20     # whole CLK periods the average needs (2 uA gives about 100)
DEAD_SWING = 0.1     # V: a CLK that swings less than this made no edge
MIN_WINDOWS = 3      # windows the bench must read
EDGE_MARGIN = 0.1    # bench-clock cycles between the reset's release and the nearest edge


def gap_cycles_from_rtl(path):
    """The counter's gap in bench-clock cycles, read from its one RTL line."""
    return ifcmeas.rtl_localparam(path, "GAP_CYCLES")


def counter_timing(path):
    """(gap, read, clear) in bench-clock cycles after a window closes, from the RTL."""
    gap = gap_cycles_from_rtl(path)
    read = ifcmeas.rtl_localparam(path, "READ_AT")
    clear = ifcmeas.rtl_localparam(path, "CLEAR_AT")
    if not 0 < read < clear < gap:
        raise ifcmeas.MeasureError(f"{path}: read {read}, clear {clear} and gap {gap} "
                                   "are out of order")
    return gap, read, clear


def bench_window(log_path):
    """The window length, in bench-clock cycles, that the deck compiled the counter with."""
    value = ifcmeas.read_value(log_path, WINDOW_TAG)
    if value != int(value) or value < 1:
        raise ifcmeas.MeasureError(f"{WINDOW_TAG} {value!r} is not a whole number of cycles")
    return int(value)


def value_at(t, y, time):
    """The last sample of a stepped waveform at or before time."""
    lo, hi = 0, len(t) - 1
    if time < t[0] or time > t[-1]:
        raise ifcmeas.MeasureError(f"{time:.4e} s lies outside the waveform")
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if t[mid] <= time:
            lo = mid
        else:
            hi = mid - 1
    return y[lo]


def first_read_edge(edges, t_ref, t_release, window, timing):
    """Index of the bench-clock edge that makes the counter's first read."""
    gap, read, clear = timing
    after = [k for k, edge in enumerate(edges) if edge > t_release]
    if not after:
        raise ifcmeas.MeasureError("no bench-clock edge after the counter's reset")
    first = after[0]
    nearest = min(abs(edge - t_release) for edge in edges)
    if nearest < EDGE_MARGIN * t_ref:
        raise ifcmeas.MeasureError("the counter's reset is released on a bench-clock edge")
    # The sequencer starts on the second edge after the release, in its clear phase. The
    # window opens gap - clear edges later and is read window + read edges after that.
    return first + 1 + (gap - clear) + window + read


def window_codes(t, clkref, rstn, code, valid, window, timing):
    """([(read time, code)] of every whole window read, bench-clock frequency)."""
    level = 0.5 * (min(clkref) + max(clkref))
    edges = ifcmeas.crossings(t, clkref, level, "rise")
    period_cycles = window + timing[0]
    if len(edges) < period_cycles + 2:
        raise ifcmeas.MeasureError("the bench clock makes fewer edges than one window period")
    t_ref = (edges[-1] - edges[0]) / (len(edges) - 1)
    releases = ifcmeas.crossings(t, rstn, 0.5 * (min(rstn) + max(rstn)), "rise")
    if len(releases) != 1:
        raise ifcmeas.MeasureError(f"the counter's reset is released {len(releases)} times, "
                                   "not once")
    first = first_read_edge(edges, t_ref, releases[0], window, timing)
    if first >= len(edges):
        raise ifcmeas.MeasureError("the run ends before the first read")
    rises = ifcmeas.crossings(t, valid, 0.5, "rise")
    if not rises:
        raise ifcmeas.MeasureError("VALID never rises: no window was read with EN high")
    if not 0.0 <= rises[0] - edges[first] < 0.25 * t_ref:
        raise ifcmeas.MeasureError(
            f"VALID first rises at {rises[0]:.6e} s, not at the first read of a {window}-cycle "
            f"window ({edges[first]:.6e} s): the counter's window is not the deck's")
    reads = []
    k = first
    while k < len(edges) and edges[k] + 0.5 * t_ref <= t[-1]:
        reads.append(edges[k])
        k += period_cycles
    # Every change of the code must come within a quarter cycle after a read.
    for j in range(1, len(t)):
        if abs(code[j] - code[j - 1]) > 0.25 and t[j] > reads[0] - 0.5 * t_ref:
            if not any(0.0 <= t[j] - r < 0.25 * t_ref for r in reads):
                raise ifcmeas.MeasureError(f"the code changes at {t[j]:.6e} s, off the reads")
    result = []
    for r in reads:
        sample = r + 0.5 * t_ref
        c = value_at(t, code, sample)
        v = value_at(t, valid, sample)
        whole = round(c)
        if abs(c - whole) > 1e-3 or not 0 <= whole <= 65535:
            raise ifcmeas.MeasureError(f"code {c!r} read at {r:.6e} s is not a 16-bit number")
        if abs(v - 1.0) > 1e-3:
            raise ifcmeas.MeasureError(f"VALID is {v!r} at the read at {r:.6e} s")
        result.append((r, int(whole)))
    return result, 1.0 / t_ref


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    window = bench_window(os.path.join(folder, LOG))
    t, values = ifcmeas.read_wrdata(os.path.join(folder, DATA))
    if len(values) != 5:
        raise ifcmeas.MeasureError(f"{DATA}: {len(values)} vectors, not clk, clkref, rstn, "
                                   "code, valid")
    clk, clkref, rstn, code, valid = values
    product_window = ifcmeas.window_cycles_from_rtl(RTL)
    timing = counter_timing(RTL)

    reads, f_ref = window_codes(t, clkref, rstn, code, valid, window, timing)
    if len(reads) < MIN_WINDOWS:
        raise ifcmeas.MeasureError(f"{len(reads)} windows read, fewer than {MIN_WINDOWS}")
    window_s = window / f_ref
    print(f"bench clock {f_ref / 1e6:.6g} MHz, bench window {window} cycles "
          f"({window_s * 1e6:.6g} us), product window {product_window} cycles")
    for k, (r, c) in enumerate(reads):
        print(f"window {k + 1} read at {r * 1e6:.4f} us: code {c}")

    level = 0.5 * (min(clk) + max(clk))
    rising = ifcmeas.crossings(t, clk, level, "rise")
    if max(clk) - min(clk) < DEAD_SWING:
        rising = []
    if len(rising) < 2:
        # A window can hold no more edges than the whole run made.
        if any(c > len(rising) for _, c in reads):
            raise ifcmeas.MeasureError(f"CLK rises {len(rising)} times in the run, yet the "
                                       "counter reads more")
        print(f"CLK makes no whole period in the run ({t[-1] * 1e6:.4g} us): no frequency "
              "is measured and no code is judged")
        return

    f_clk = ifcmeas.mean_frequency(t, clk, level, "rise", SKIP_EDGES, MIN_PERIODS)
    if f_clk <= f_ref:
        print(f"note: CLK ({f_clk / 1e6:.6g} MHz) is no faster than the bench clock, "
              "which the counter needs")
    errors = ifcmeas.code_errors([c for _, c in reads], f_clk, window_s)
    print(f"f_CLK x bench window {f_clk * window_s:.4f} counts")
    for e in errors:
        print(f"code_err = {e:.4f}")
    print(f"fs_mhz = {f_clk / 1e6:.6g}")
    print(f"fs_counts = {ifcmeas.fs_counts(f_clk, product_window):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_convert: {err}", file=sys.stderr)
        sys.exit(1)
