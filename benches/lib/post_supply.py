import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

POINTS = 3          # 1.08, 1.20 and 1.32 V
NOMINAL_VDD = 1.20
MIN_PERIODS = 8    # 14 periods of 1.3 us run: about 16 averaged at tt, 12 at slow, 21 at fast


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    points = ifcmeas.read_points(os.path.join(folder, "run.log"), "supply_point", POINTS)
    freqs = {}
    for index, (vdd, max_step, name) in enumerate(points):
        freqs[vdd] = ifcmeas.clock_frequency(os.path.join(folder, name), max_step,
                                             min_periods=MIN_PERIODS)
        print(f"f_mhz_{index} = {freqs[vdd] / 1e6:.6g}")
    print(f"shift_pct = {ifcmeas.shift_pct(freqs, NOMINAL_VDD):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_supply: {err}", file=sys.stderr)
        sys.exit(1)
