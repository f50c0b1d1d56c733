"""The main job: the whole converter at the typical corner, at one input current.

    python3 benches/convert_at.py 200n      (make convert IIN=200n)

Checks that the current is a plain SPICE number (20n, 2u, 1.5e-6, 0; an 'A' may follow)
within 0 to 4 uA, then runs the convert bench (benches/convert.sp: transistors, the
counter RTL in d_cosim, three windows) at the typical corner through `signoff sim`,
then prints what the bench's post script measured: the clock frequency, each window's
code and code error, and the code that the product's 32.768 kHz window gives
(fs_counts). The rows that signoff prints beside it are judged at 2 uA; at another
current they only inform (full_scale then reads "missed"). The bench clock is
5 MHz, or half the expected converter clock below 2 uA (the counter needs its clock
faster than the bench clock; half leaves room for the corners), so every current costs
about the same simulated steps. Exits 2 on a malformed current, 1 when the simulation
or its measurement fails (the post script printed no frequency).
"""

import glob
import re
import subprocess
import sys

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)([fpnum]?)[aA]?$")
I_MAX = 4e-6            # twice full scale: over-range is shown, the transient stays short
F_REF_MAX = 5e6         # the bench's own bench clock
HZ_PER_AMP = 5e12       # about 10 MHz at 2 uA (the full_scale row)
POST_LOG = "build/signoff/goolic.sim.convert/spec/convert/*/post.log"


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
    """A bench clock half the expected converter clock, at most 5 MHz; 0 A keeps 5 MHz."""
    if amps == 0.0:
        return F_REF_MAX
    return min(F_REF_MAX, HZ_PER_AMP * amps / 2.0)


def main(argv):
    if len(argv) != 2:
        print("usage: convert_at.py CURRENT (for example 200n)", file=sys.stderr)
        return 2
    try:
        amps = parse_current(argv[1])
    except ValueError as err:
        print(f"convert: {err}", file=sys.stderr)
        return 2
    command = ["signoff", "sim", "signoff/goolic.toml", "convert", "--corner", "tt",
               "--at", f"iin={amps:.6g}", "--at", f"fref={bench_clock(amps):.6g}"]
    print(f"convert: {amps * 1e9:.4g} nA at the typical corner: {' '.join(command)}", flush=True)
    subprocess.run(command, check=False)
    logs = glob.glob(POST_LOG)
    if len(logs) != 1:
        print(f"convert: {len(logs)} post logs of the convert bench, not one", file=sys.stderr)
        return 1
    with open(logs[0]) as handle:
        measured = handle.read()
    print(f"convert: measured ({logs[0]}):")
    print(measured, end="")
    return 0 if "fs_mhz = " in measured else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
