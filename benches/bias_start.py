import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import cmddeck  # noqa: E402

DECK = os.path.join(cmddeck.ROOT, "benches", "bias_start.sp")
LOOP = "foreach k 1 2 3 4 5 6 7 8 9"
GROUPS = {      # each start-up case with its own reference
    "g200n": ("1 4 6", ["ramp_10u", "in_step"]),
    "g2u": ("2 7 8", ["ramp_2u", "inphase_2u"]),
    "g20n": ("3 5", ["ramp_1m"]),
    "g2u_set": ("2 9", ["tripped_2u"]),
}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TIMEOUT_S = 40 * 60


def write_group(folder, name, cases, header, netlist, body):
    work = os.path.join(folder, name)
    body = [f"foreach k {cases}" if line.strip() == LOOP else line for line in body]
    cmddeck.write_deck(work, f"GOOLIC bias_start, cases {cases}", header, netlist, body)
    return work


def figures_of(work, expected):
    """The run's 'case NAME' lines and 'name = value' figures, in order; checks the cases."""
    log = cmddeck.read_log(work)
    out, cases = [], []
    for line in log:
        if line.startswith("case "):
            cases.append(line.split()[1])
            out.append(line)
        elif FIGURE.match(line):
            out.append(" = ".join(FIGURE.match(line).groups()))
    if cases != expected:
        raise RuntimeError(f"cases {cases} in {work}/run.log, not {expected}")
    return out


def main():
    folder, netlist, header = cmddeck.signoff_inputs()
    body = cmddeck.deck_body(DECK, [LOOP])
    works = {name: write_group(folder, name, cases, header, netlist, body)
             for name, (cases, _) in GROUPS.items()}
    cmddeck.run_at_once(works, TIMEOUT_S)
    for name, work in works.items():
        print(f"group {name}: {work}")
        for line in figures_of(work, GROUPS[name][1]):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError) as err:
        print(f"bias_start: {err}", file=sys.stderr)
        sys.exit(1)
