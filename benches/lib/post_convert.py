"""Post script of the convert bench: the counter's code of each window against f x window.

Reads convert.dat (time, v(clk), v(clkref), v(code), v(valid)) from the run folder.
- f_CLK: CLK's rising edges at mid-swing, averaged over every whole period after the
  first SKIP_EDGES edges (ring start-up).
- Bench clock: its frequency from the same kind of average; window = WINDOW_CYCLES /
  f_ref, with WINDOW_CYCLES read from the counter's RTL line.
- Reads: the counter reads once a period of WINDOW_CYCLES + GAP_CYCLES bench-clock
  cycles (both constants from the RTL). The first read is the bench-clock edge at which
  VALID first rises; the k-th follows k periods later. Each read's code and VALID are
  sampled half a bench-clock cycle after its edge. Every change of the code must fall
  on a read (else the read times are wrong and nothing is judged), every code must be a
  whole 16-bit number (an unknown bit reads 0.5 V), and VALID must be high.
Prints code_err for each window, fs_mhz, and fs_counts = f_CLK x WINDOW_CYCLES / 32768 Hz.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

RTL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rtl",
                   "goolic_counter.sv")
DATA = "convert.dat"
SKIP_EDGES = 10      # CLK edges after enable left out of the average
MIN_PERIODS = 20     # whole CLK periods the average needs (2 uA gives about 600)
DEAD_SWING = 0.1     # V: a CLK that swings less than this made no edge
MIN_WINDOWS = 3      # windows the bench must read

def gap_cycles_from_rtl(path):
    """The counter's gap in bench-clock cycles, read from its one RTL line."""
    return ifcmeas.rtl_localparam(path, "GAP_CYCLES")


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


def window_codes(t, clkref, code, valid, period_cycles):
    """[(read time, code)] of every whole window read after VALID first rises."""
    level = 0.5 * (min(clkref) + max(clkref))
    edges = ifcmeas.crossings(t, clkref, level, "rise")
    if len(edges) < period_cycles + 2:
        raise ifcmeas.MeasureError("the bench clock makes fewer edges than one window period")
    t_ref = (edges[-1] - edges[0]) / (len(edges) - 1)
    rises = ifcmeas.crossings(t, valid, 0.5, "rise")
    if not rises:
        raise ifcmeas.MeasureError("VALID never rises: no window was read with EN high")
    first = max(k for k, edge in enumerate(edges) if edge <= rises[0])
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
    t, values = ifcmeas.read_wrdata(os.path.join(folder, DATA))
    if len(values) != 4:
        raise ifcmeas.MeasureError(f"{DATA}: {len(values)} vectors, not clk, clkref, code, valid")
    clk, clkref, code, valid = values
    window_cycles = ifcmeas.window_cycles_from_rtl(RTL)
    period_cycles = window_cycles + gap_cycles_from_rtl(RTL)

    reads, f_ref = window_codes(t, clkref, code, valid, period_cycles)
    level = 0.5 * (min(clk) + max(clk))
    rising = ifcmeas.crossings(t, clk, level, "rise")
    if max(clk) - min(clk) < DEAD_SWING or len(rising) < 2:
        # No input current (or a ring that does not run): CLK makes no whole period in the
        # run, so its frequency is 0 within 1 / run length; the counter must read 0.
        if any(c != 0 for _, c in reads):
            raise ifcmeas.MeasureError("CLK makes no whole period, yet the counter reads a count")
        print(f"CLK makes no whole period in {t[-1] * 1e6:.4g} us")
        f_clk = 0.0
    else:
        f_clk = ifcmeas.mean_frequency(t, clk, level, "rise", SKIP_EDGES, MIN_PERIODS)
    if len(reads) < MIN_WINDOWS:
        raise ifcmeas.MeasureError(f"{len(reads)} windows read, fewer than {MIN_WINDOWS}")
    window_s = window_cycles / f_ref
    errors = ifcmeas.code_errors([c for _, c in reads], f_clk, window_s)

    print(f"bench clock {f_ref / 1e6:.6g} MHz, window {window_s * 1e6:.6g} us, "
          f"f_CLK x window {f_clk * window_s:.4f} counts")
    for (r, c), e in zip(reads, errors):
        print(f"window read at {r * 1e6:.4f} us: code {c}")
    for e in errors:
        print(f"code_err = {e:.4f}")
    print(f"fs_mhz = {f_clk / 1e6:.6g}")
    print(f"fs_counts = {ifcmeas.fs_counts(f_clk, window_cycles):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_convert: {err}", file=sys.stderr)
        sys.exit(1)
