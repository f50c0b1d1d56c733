import os
import subprocess

ROOT = os.getcwd()
LEVELS = ["spice/goolic.spice"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ABORTED = ("simulation(s) aborted", "timestep too small")   # a transient that stopped short


def signoff_inputs():
    """SIGNOFF_DIR, SIGNOFF_NETLIST and the text of SIGNOFF_HEADER."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"], header


def deck_body(path, single_lines):
    """The deck at path without its title line and its own includes, which the runs replace;
    each of single_lines, which the runs rewrite, must stand in it exactly once."""
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    body = [line for line in lines if not line.lower().startswith(".include")]
    for single in single_lines:
        if sum(line.strip() == single for line in body) != 1:
            raise RuntimeError(f"{path}: no single '{single}' line")
    return body


def stdcells():
    return os.path.join(os.environ["PDK_ROOT"], STDCELLS)


def write_deck(work, title, header, netlist, body, with_stdcells=True):
    """Title, the corner's header, the cells, the levels above them and the body, in work/run.sp,
    with an .spiceinit of one thread and the kit's compiled models."""
    os.makedirs(work, exist_ok=True)
    lines = [title, header, f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, level)}" for level in LEVELS]
    if with_stdcells:
        lines.append(f".include {stdcells()}")
    lines += body if isinstance(body, list) else [body]
    path = os.path.join(work, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset numdgt=10\n")
        for model in OSDI:
            handle.write(f"osdi {osdi}/{model}\n")
    return path


def read_log(work):
    """The lines of work/run.log; a line of ngspice that starts with 'error', or that says a
    transient stopped short, is a failure."""
    with open(os.path.join(work, "run.log")) as handle:
        log = handle.read().splitlines()
    errors = [line for line in log if line.lower().startswith("error")
              or any(text in line.lower() for text in ABORTED)]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0]}; see {work}/run.log")
    return log


def run_at_once(works, timeout_s):
    """ngspice on run.sp in each named folder, all at once, each logging to run.log; fails
    on a run that exits non-zero or outlasts timeout_s."""
    runs = {}
    for name, work in works.items():
        log = open(os.path.join(work, "run.log"), "w")
        runs[name] = (work, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work,
                                                  stdout=log, stderr=subprocess.STDOUT))
    failed = []
    for name, (work, log, process) in runs.items():
        try:
            code = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = "time-out"
        log.close()
        if code != 0:
            failed.append(f"ngspice failed on {name} (exit {code}); see {work}/run.log")
    if failed:
        raise RuntimeError("; ".join(failed))
