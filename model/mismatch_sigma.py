import glob
import math
import os
import re
import statistics
import sys

# cap_cmim's matching in the kit's mismatch models: 1 % over sqrt(area / um2); each
# stage's capacitor is 10 um x 9.8 um.
CAP_SIGMA = 0.01 / math.sqrt(10.0 * 9.8)
FIGURES = ["f_mhz"] + [f"{name}_{k}" for k in (1, 2, 3) for name in ("trip_mv", "slope_v_us")]


def read_samples(folder):
    """The figures of every mismatch sample's log under folder/spec/mismatch."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "mismatch", "*_sample_*", "command.log")))
    if len(logs) < 10:
        raise ValueError(f"{len(logs)} sample logs under {folder}, fewer than 10")
    samples = []
    for log in logs:
        with open(log) as handle:
            text = handle.read()
        sample = {}
        for name in FIGURES:
            found = re.findall(rf"^{name} = (\S+)$", text, flags=re.M)
            if len(found) != 1:
                raise ValueError(f"{log}: {len(found)} '{name} = ' lines, not one")
            sample[name] = float(found[0])
        samples.append(sample)
    return samples


def spread(samples, name):
    """(each stage's own sigma, rms over the stages; the part apart from the three's common
    shift, from their differences), both relative to the mean."""
    values = [[sample[f"{name}_{k}"] for k in (1, 2, 3)] for sample in samples]
    mean = statistics.mean(v for row in values for v in row)
    own = math.sqrt(statistics.mean(statistics.variance([row[k] for row in values]) for k in range(3)))
    apart = math.sqrt(statistics.mean(statistics.variance([row[j] - row[k] for row in values])
                                      for j, k in ((0, 1), (1, 2), (0, 2))) / 2.0)
    return own / mean, apart / mean


def main():
    samples = read_samples(sys.argv[1])
    trip_own, trip_apart = spread(samples, "trip_mv")
    slope_own, slope_apart = spread(samples, "slope_v_us")
    # A ramp's slope is I (1 + copy - diode) / (C (1 + cap)): the differences between stages
    # carry the copies and the capacitors, and the diode is common to the three.
    unit = math.sqrt(max(slope_apart ** 2 - CAP_SIGMA ** 2, 0.0))
    freqs = [sample["f_mhz"] for sample in samples]
    print(f"samples = {len(samples)}")
    print(f"trip_sigma_pct = {100 * trip_own:.4g}")
    print(f"trip_sigma_apart_pct = {100 * trip_apart:.4g}")
    print(f"slope_sigma_pct = {100 * slope_own:.4g}")
    print(f"slope_sigma_apart_pct = {100 * slope_apart:.4g}")
    print(f"cap_sigma_pct = {100 * CAP_SIGMA:.4g}")
    print(f"sigma_vt = {math.sqrt(trip_own ** 2 + CAP_SIGMA ** 2):.4g}")
    print(f"sigma_copy = {unit:.4g}")
    print(f"f_sigma_pct = {100 * statistics.stdev(freqs) / statistics.mean(freqs):.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 model/mismatch_sigma.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        main()
    except (ValueError, OSError) as err:
        print(f"mismatch_sigma: {err}", file=sys.stderr)
        sys.exit(1)
