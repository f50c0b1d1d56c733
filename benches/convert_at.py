import glob
import os
import re
import resource
import shutil
import subprocess
import sys
import time

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)([fpnum]?)[aA]?$")
I_MAX = 4e-6            # twice full scale: over-range is shown
I_ZERO_REF = 2e-6       # the current whose bench clock 0 A borrows
HZ_PER_AMP = 5e12       # about 10 MHz at 2 uA (the full_scale row)
I_SENSE = 1.5e-9        # fed through the 500 Mohm of the sensing path (1.8 nA at 20 nA)
REF_SHARE = 0.75        # bench clock over the expected converter clock
OUT = "build/convert/iin_{amps:.6g}"      # one folder for each current
MEASURED = ("fs_mhz = ", "no whole period in the run")


def parse_current(text):
    """The current in amperes, or ValueError with the reason."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"IIN={text!r} is not a current such as 200n, 2u or 1.5e-6")
    amps = float(match.group(1)) * SUFFIX[match.group(2)]
    if amps > I_MAX:
        raise ValueError(f"IIN={text!r} is above {I_MAX * 1e6:g} uA, twice the full scale")
    return amps


def bench_clock(amps):
    """The bench clock for a current: REF_SHARE of the expected converter clock."""
    if amps < 0.0:
        raise ValueError("a negative current has no bench clock")
    return REF_SHARE * HZ_PER_AMP * ((amps if amps > 0.0 else I_ZERO_REF) + I_SENSE)


def measured(post_log):
    """True when the post script measured: a frequency, or a ring with no whole period."""
    return any(mark in post_log for mark in MEASURED)


def main(argv):
    if len(argv) != 2:
        print("usage: convert_at.py CURRENT (for example 200n)", file=sys.stderr)
        return 2
    try:
        amps = parse_current(argv[1])
    except ValueError as err:
        print(f"convert: {err}", file=sys.stderr)
        return 2
    out = OUT.format(amps=amps)
    command = ["signoff", "sim", "signoff/goolic.toml", "convert", "--corner", "tt",
               "--at", f"iin={amps:.6g}", "--at", f"fref={bench_clock(amps):.6g}",
               "--out", out]
    print(f"convert: {amps * 1e9:.4g} nA at the typical corner: {' '.join(command)}", flush=True)
    shutil.rmtree(out, ignore_errors=True)      # no stale log can stand in for this run
    start = time.monotonic()
    subprocess.run(command, check=False)
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    logs = glob.glob(os.path.join(out, "spec", "convert", "*", "post.log"))
    if len(logs) != 1:
        print(f"convert: {len(logs)} post logs of the convert bench, not one", file=sys.stderr)
        return 1
    with open(logs[0]) as handle:
        text = handle.read()
    print(f"convert: measured ({logs[0]}):")
    print(text, end="")
    print(f"convert: {(used.ru_utime + used.ru_stime) / 60.0:.2f} CPU minutes, "
          f"{wall / 60.0:.2f} minutes of wall time")
    return 0 if measured(text) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
