import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ifcmeas  # noqa: E402
import post_inl  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
FIGSIZE = (6.0, 4.0)     # inches; at DPI a PNG of about 50 kB
DPI = 100


class PlotError(RuntimeError):
    """A run folder that cannot give the plot asked for."""


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such folder; give a signoff run's folder")
    return folder


def corner_label(corner, folder):
    """'slow (ss, 1.08 V, 0 C)' from the first line of the deck that signoff wrote."""
    with open(os.path.join(folder, "run.sp")) as handle:
        first = handle.readline()
    found = re.match(r"\*\s*run at\s+([^,]+),\s*([^,]+),\s*([^,]+?)\s*(,|$)", first)
    if not found:
        raise PlotError(f"{folder}/run.sp: no '* run at PROCESS, VDD, TEMP' line")
    process, vdd, temp = found.group(1), found.group(2), found.group(3)
    if process == corner:
        return f"{corner} ({vdd}, {temp})"
    return f"{corner} ({process}, {vdd}, {temp})"


def inl_points(run, corner):
    """(currents in A, frequencies in Hz) of the inl bench at one corner, as post_inl reads them."""
    folder = bench_folder(run, "inl", corner)
    points = ifcmeas.read_points(os.path.join(folder, "run.log"), "inl_point", post_inl.POINTS)
    currents, freqs, files = [], [], []
    for current, max_step, name in points:
        path = os.path.join(folder, name)
        currents.append(current)
        freqs.append(ifcmeas.clock_frequency(path, max_step, min_periods=post_inl.MIN_PERIODS))
        files.append(path)
    return currents, freqs, files


def stamp(run, files):
    """'commit C, YYYY-MM-DD' for the run: the commit noted in RUN/commit when the run began,
    else the one checked out where the run folder lies, and the date of its newest data file."""
    newest = max(os.path.getmtime(path) for path in files)
    date = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d")
    noted = os.path.join(run, "commit")
    if os.path.exists(noted):
        with open(noted) as handle:
            commit = handle.read().strip()
        if not commit:
            raise PlotError(f"{noted} is empty")
        return f"commit {commit}, {date}"
    try:
        commit = subprocess.run(["git", "-C", run, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", run, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise PlotError(f"{run}: no git commit to name the run by ({err})") from None
    if changed:
        commit += " with uncommitted changes"
    return f"commit {commit}, {date}"


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    size = os.path.getsize(path)
    if size > 100_000:
        raise PlotError(f"{path}: {size} bytes, over 100 kB")
    print(f"{path}: {size} bytes")


def main(draw):
    """Runs draw(run, png) on the command line's run folder and PNG, and fails loudly."""
    if len(sys.argv) != 3:
        print(f"usage: {os.path.basename(sys.argv[0])} RUN_FOLDER PNG", file=sys.stderr)
        sys.exit(2)
    try:
        draw(sys.argv[1], sys.argv[2])
    except (PlotError, ifcmeas.MeasureError, OSError) as err:
        print(f"{os.path.basename(sys.argv[0])}: {err}", file=sys.stderr)
        sys.exit(1)
