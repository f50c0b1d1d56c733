import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

MIN_PERIODS = 20    # whole periods averaged at each current, after two start-up edges


def gain_hz_per_a(currents, freqs):
    """(f_high - f_low) / (I_high - I_low) between the two points."""
    if len(currents) != 2 or len(freqs) != 2:
        raise ifcmeas.MeasureError("the gain needs exactly two points")
    (i_lo, f_lo), (i_hi, f_hi) = sorted(zip(currents, freqs))
    if not i_hi > i_lo:
        raise ifcmeas.MeasureError("the two points have the same current")
    return (f_hi - f_lo) / (i_hi - i_lo)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    points = ifcmeas.read_points(os.path.join(folder, "run.log"), "drift_point", 2)
    currents, freqs = [], []
    for current, max_step, name in points:
        currents.append(current)
        freqs.append(ifcmeas.clock_frequency(os.path.join(folder, name), max_step,
                                             min_periods=MIN_PERIODS))
    f_low, f_high = freqs
    print(f"f_20n_khz = {f_low / 1e3:.7g}")
    print(f"f_2u_mhz = {f_high / 1e6:.7g}")
    print(f"gain_mhz_per_ua = {gain_hz_per_a(currents, freqs) * 1e-12:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_drift: {err}", file=sys.stderr)
        sys.exit(1)
