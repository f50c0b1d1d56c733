import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifcmeas  # noqa: E402

# Must match the sequence that benches/startup_enable.sv plays.
WIDTHS = (2e-9, 5e-9, 10e-9, 20e-9, 0.1e-6, 1e-6, 5e-6)
PHASES = (1 / 6, 1 / 2, 5 / 6, ifcmeas.RELEASE)
PULSES = [(width, phase) for width in WIDTHS for phase in PHASES]
LONGEST = 2.0            # periods: the sequence skips longer pulses
RELEASE_MAX = 30e-9      # a release-phase pulse starts this soon after CLK falls
PHASE_NAMES = {1 / 6: "T/6", 1 / 2: "T/2", 5 / 6: "5T/6", ifcmeas.RELEASE: "RAMP2 release"}


def describe(width, phase):
    amount = f"{width * 1e9:g} ns" if width < 0.1e-6 else f"{width * 1e6:g} us"
    return f"pulse {amount} at {PHASE_NAMES[phase]}"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    ((_, max_step, name),) = ifcmeas.read_points(os.path.join(folder, "run.log"), "startup_point", 1)
    t, values = ifcmeas.read_wrdata(os.path.join(folder, name))
    if len(values) != 3:
        raise ifcmeas.MeasureError(f"{name}: {len(values)} vectors, not clk, en, done")
    ifcmeas.check_step(t, max_step)
    period, ratios = ifcmeas.first_period_ratios(t, *values, PULSES, RELEASE_MAX, longest=LONGEST)
    played = ifcmeas.played_pulses(PULSES, period, LONGEST)
    print(f"period_us = {period * 1e6:.6g}")
    for label, ratio in zip(["long park"] + [describe(*pulse) for pulse in played], ratios):
        print(f"case {label}")
        print(f"first_period_ratio = {ratio:.5g}")
    print(f"cases = {len(ratios)}")


if __name__ == "__main__":
    try:
        main()
    except (ifcmeas.MeasureError, OSError, ValueError) as err:
        print(f"post_startup: {err}", file=sys.stderr)
        sys.exit(1)
