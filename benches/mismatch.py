import fcntl
import hashlib
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import cmddeck  # noqa: E402
import ifcmeas  # noqa: E402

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
    deck = write_deck(folder, name, header, netlist)
    work = os.path.dirname(deck)
    cmddeck.run_at_once({f"the {name} deck": work}, 1800)
    cmddeck.read_log(work)
    ((_, max_step, data),) = ifcmeas.read_points(os.path.join(work, "run.log"), "mismatch_point", 1)
    try:
        return ifcmeas.clock_frequency(os.path.join(work, data), max_step, min_periods=MIN_PERIODS)
    except ifcmeas.MeasureError as err:
        print(f"{name}: no frequency: {err}", file=sys.stderr)
        return None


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
            f_hz = run(cache, "nominal", header, netlist)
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
    f_sample = run(folder, "sample", header, netlist)
    f_nominal = nominal_frequency(folder, nominal_of(header), netlist)
    print(f"f_nominal_mhz = {f_nominal / 1e6:.6g}")
    print(f"oscillates = {0 if f_sample is None else 1}")
    if f_sample is not None:
        print(f"f_mhz = {f_sample / 1e6:.6g}")
        print(f"dev_pct = {100.0 * abs(f_sample - f_nominal) / f_nominal:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ifcmeas.MeasureError) as err:
        print(f"mismatch: {err}", file=sys.stderr)
        sys.exit(1)
