import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import cmddeck  # noqa: E402
import ifcmeas  # noqa: E402

DECK = os.path.join(cmddeck.ROOT, "benches", "supply.sp")
POINTS = 3          # 1.08, 1.20 and 1.32 V, one ngspice run each, all at once
FIRST, LOOP = "let k = 0", "while k < 3"
NOMINAL_VDD = 1.20
MIN_PERIODS = 8     # whole periods after the first two rises
TIMEOUT_S = 20 * 60


def point_body(body, k):
    """The body with its supply loop narrowed to point k."""
    narrowed = {FIRST: f"let k = {k}", LOOP: f"while k < {k + 1}"}
    return [narrowed.get(line.strip(), line) for line in body]


def figures(works):
    """f_mhz_k and shift_pct lines from the point runs' logs and waveforms."""
    freqs, lines = {}, []
    for k, work in enumerate(works):
        cmddeck.read_log(work)
        ((vdd, max_step, name),) = ifcmeas.read_points(os.path.join(work, "run.log"),
                                                       "supply_point", 1, first=k)
        freqs[vdd] = ifcmeas.clock_frequency(os.path.join(work, name), max_step,
                                             min_periods=MIN_PERIODS)
        lines.append(f"f_mhz_{k} = {freqs[vdd] / 1e6:.6g}")
    lines.append(f"shift_pct = {ifcmeas.shift_pct(freqs, NOMINAL_VDD):.4g}")
    return lines


def main():
    folder, netlist, header = cmddeck.signoff_inputs()
    body = cmddeck.deck_body(DECK, [FIRST, LOOP])
    works = {}
    for k in range(POINTS):
        work = os.path.join(folder, f"point{k}")
        cmddeck.write_deck(work, f"GOOLIC supply, point {k}", header, netlist, point_body(body, k))
        works[f"point {k}"] = work
    cmddeck.run_at_once(works, TIMEOUT_S)
    for line in figures(list(works.values())):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, ifcmeas.MeasureError) as err:
        print(f"supply: {err}", file=sys.stderr)
        sys.exit(1)
