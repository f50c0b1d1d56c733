import fcntl
import hashlib
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import cmddeck  # noqa: E402
import ifcmeas  # noqa: E402
import modelfit  # noqa: E402

MIN_PERIODS = 5
ROOT = cmddeck.ROOT
BODY = os.path.join(ROOT, "benches", "mismatch_body.sp")


def nominal_of(header):
    """The header with the kit's mismatch sections replaced by their nominal twins."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\b", r"\1", header, flags=re.M | re.I)


def write_deck(folder, name, header, netlist):
    with open(BODY) as handle:
        body = handle.read()
    return cmddeck.write_deck(os.path.join(folder, name), f"GOOLIC mismatch, {name}", header,
                              netlist, body)


def run(folder, name, header, netlist):
    """The ring's frequency (None if it gives none) and the path of its waveforms."""
    deck = write_deck(folder, name, header, netlist)
    work = os.path.dirname(deck)
    cmddeck.run_at_once({f"the {name} deck": work}, 1800)
    cmddeck.read_log(work)
    ((_, max_step, data),) = ifcmeas.read_points(os.path.join(work, "run.log"), "mismatch_point", 1)
    path = os.path.join(work, data)
    try:
        return ifcmeas.clock_frequency(path, max_step, min_periods=MIN_PERIODS), path
    except ifcmeas.MeasureError as err:
        print(f"{name}: no frequency: {err}", file=sys.stderr)
        return None, path


def stage_spread(path):
    """Each stage's trip level, in mV, and each ramp's slope, in V/us. Stage k senses ramp
    k - 1 (stage 1 senses ramp 3)."""
    t, (clk, *nodes) = ifcmeas.read_wrdata(path)
    if len(nodes) != 6:
        raise ifcmeas.MeasureError(f"{path}: {len(nodes) + 1} waveforms, not CLK, three ramps "
                                   f"and three sense nodes")
    ramps, senses = nodes[:3], nodes[3:]
    trips, slopes = [0.0] * 3, [0.0] * 3
    for k in range(3):
        _, trips[k], slopes[k - 1] = modelfit.stage_figures(t, clk, ramps[k - 1], senses[k],
                                                            min_periods=MIN_PERIODS)
    return [1e3 * v for v in trips], [1e-6 * s for s in slopes]


def nominal_key(header, netlist):
    """Hash of the nominal deck without its seed and comments, and of the files it includes."""
    digest = hashlib.sha256()
    for line in header.splitlines():
        if line.startswith("*"):
            continue
        digest.update(re.sub(r"\bseed=\S+", "", line, flags=re.I).encode() + b"\n")
    files = [netlist, BODY, __file__, cmddeck.__file__, cmddeck.stdcells()]
    files += [os.path.join(ROOT, level) for level in cmddeck.LEVELS]
    for path in files:
        with open(path, "rb") as handle:
            digest.update(handle.read())
    return digest.hexdigest()[:16]


def nominal_frequency(folder, header, netlist):
    """The corner's nominal frequency, simulated by the first sample that asks for it."""
    # Beside the samples' folders, which signoff empties at the start of every run.
    cache = os.path.join(os.path.dirname(os.path.abspath(folder)),
                         "nominal_" + nominal_key(header, netlist))
    os.makedirs(cache, exist_ok=True)
    result = os.path.join(cache, "f_hz")
    with open(os.path.join(cache, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.exists(result):
            f_hz, _ = run(cache, "nominal", header, netlist)
            if f_hz is None:
                raise RuntimeError(f"the corner's nominal ring gives no frequency; see {cache}")
            with open(result + ".part", "w") as handle:
                handle.write(f"{f_hz!r}\n")
            os.replace(result + ".part", result)
        with open(result) as handle:
            f_hz = float(handle.read())
    print(f"nominal_folder: {os.path.join(cache, 'nominal')}")
    return f_hz


def main():
    folder, netlist, header = cmddeck.signoff_inputs()
    f_sample, waves = run(folder, "sample", header, netlist)
    f_nominal = nominal_frequency(folder, nominal_of(header), netlist)
    print(f"f_nominal_mhz = {f_nominal / 1e6:.6g}")
    print(f"oscillates = {0 if f_sample is None else 1}")
    if f_sample is not None:
        print(f"f_mhz = {f_sample / 1e6:.6g}")
        print(f"dev_pct = {100.0 * abs(f_sample - f_nominal) / f_nominal:.4g}")
        trips, slopes = stage_spread(waves)
        for k in range(3):
            print(f"trip_mv_{k + 1} = {trips[k]:.6g}")
            print(f"slope_v_us_{k + 1} = {slopes[k]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ifcmeas.MeasureError) as err:
        print(f"mismatch: {err}", file=sys.stderr)
        sys.exit(1)
