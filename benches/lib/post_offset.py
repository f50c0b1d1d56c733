import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

RTL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rtl",
                   "goolic_counter.sv")
MIN_PERIODS = 10    # whole periods averaged at each current, after two start-up edges


def offset_current(i_low, f_zero, f_low):
    """The input current that a straight line through (0, f_zero) and (i_low, f_low) puts at
    f = 0, sign reversed: I_off = i_low x f_zero / (f_low - f_zero)."""
    if not f_low > f_zero >= 0.0:
        raise ifcmeas.MeasureError(f"f(0) = {f_zero:.6g} Hz and f({i_low:.3g} A) = {f_low:.6g} Hz "
                                   "give no offset")
    return i_low * f_zero / (f_low - f_zero)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    points = ifcmeas.read_points(os.path.join(folder, "run.log"), "offset_point", 2)
    if points[0][0] != 0.0 or not points[1][0] > 0.0:
        raise ifcmeas.MeasureError("point 0 must be at 0 A and point 1 above it")
    freqs = [ifcmeas.clock_frequency(os.path.join(folder, name), max_step,
                                     min_periods=MIN_PERIODS)
             for _, max_step, name in points]
    window = ifcmeas.window_cycles_from_rtl(RTL)
    f_zero, f_low = freqs
    i_low = points[1][0]
    print(f"f_0_khz = {f_zero / 1e3:.6g}")
    print(f"f_20n_khz = {f_low / 1e3:.6g}")
    print(f"i_off_na = {offset_current(i_low, f_zero, f_low) * 1e9:.4g}")
    print(f"code_0 = {ifcmeas.fs_counts(f_zero, window):.4g}")
    print(f"code_20n = {ifcmeas.fs_counts(f_low, window):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_offset: {err}", file=sys.stderr)
        sys.exit(1)
