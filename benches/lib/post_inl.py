import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

POINTS = 7          # the bench's seven log-spaced currents, 20 nA to 2 uA
MIN_PERIODS = 16    # whole periods averaged at each current


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    points = ifcmeas.read_points(os.path.join(folder, "run.log"), "inl_point", POINTS)
    currents, freqs = [], []
    for index, (current, max_step, name) in enumerate(points):
        f_hz = ifcmeas.clock_frequency(os.path.join(folder, name), max_step,
                                       min_periods=MIN_PERIODS)
        currents.append(current)
        freqs.append(f_hz)
        print(f"f_mhz_{index} = {f_hz / 1e6:.6g}")
    print(f"inl_pct = {ifcmeas.inl_endpoint_pct(currents, freqs):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_inl: {err}", file=sys.stderr)
        sys.exit(1)
