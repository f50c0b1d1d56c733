import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

SKIP_EDGES = 4      # start-up edges after enable
PERIODS = 20        # whole periods averaged


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    ((_, max_step, name),) = ifcmeas.read_points(os.path.join(folder, "run.log"), "power_point", 1)
    t, values = ifcmeas.read_wrdata(os.path.join(folder, name))
    if len(values) != 4:
        raise ifcmeas.MeasureError(f"{name}: {len(values)} vectors, not clk, en, i(vdd), i(vmeas)")
    clk, en, i_vdd, i_in = values
    f_hz = ifcmeas.clock_frequency(os.path.join(folder, name), max_step, SKIP_EDGES, PERIODS)
    level = 0.5 * (min(clk) + max(clk))
    edges = ifcmeas.crossings(t, clk, level, "rise")[SKIP_EDGES:SKIP_EDGES + PERIODS + 1]
    supply = -ifcmeas.mean_over(t, i_vdd, edges[0], edges[-1])   # a source delivering reads negative
    sensed = ifcmeas.mean_over(t, i_in, edges[0], edges[-1])
    park_start, park_end = ifcmeas.parked_span(t, en)
    parked = (-ifcmeas.mean_over(t, i_vdd, park_start, park_end)
              - ifcmeas.mean_over(t, i_in, park_start, park_end))
    print(f"f_mhz = {f_hz / 1e6:.6g}")
    print(f"idd_ua = {(supply - sensed) * 1e6:.4g}")
    print(f"idd_parked_ua = {parked * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_power: {err}", file=sys.stderr)
        sys.exit(1)
