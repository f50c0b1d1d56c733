import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import cmddeck  # noqa: E402
import ifcmeas  # noqa: E402
import modelfit  # noqa: E402

ROOT = cmddeck.ROOT
DECK = os.path.join(ROOT, "benches", "model.sp")
CURRENT_LINE = "let c = 2u"
MODEL = os.path.join(ROOT, "model", "goolic_model.sv")
HARNESS = os.path.join(ROOT, "benches", "model_freq.sv")

# The five compared currents are log-spaced over the range; the fit's lie between them and
# just outside its ends. A fifth fit current at 356 nA moved no corner's figure by more
# than 0.11 %.
COMPARED = ifcmeas.log_points(20e-9, 2e-6, 5)
FITTED = [14e-9, 112e-9, 1.12e-6, 2.5e-6]
MIN_PERIODS = 3
R_SENSE = 500e6      # the sensing path's resistor, as the deck has it
TIMEOUT_S = 25 * 60
PARAMETERS = {"c_vt_fc": "C_VT", "q_overshoot_fc": "Q_OVERSHOOT", "t_delay_ns": "T_DELAY",
              "i_offset_na": "I_OFFSET"}


def transistor_runs(folder, header, netlist):
    """The whole circuit at every fitted and compared current, all at once: the fitted
    points' (current, frequency, trip level, ramp slope), and the compared frequencies."""
    body = cmddeck.deck_body(DECK, [CURRENT_LINE])
    works = {}
    for kind, currents in (("fit", FITTED), ("compare", COMPARED)):
        for k, current in enumerate(currents):
            line = f"let c = {current:.6e}"
            work = os.path.join(folder, f"{kind}{k}")
            cmddeck.write_deck(work, f"GOOLIC model, {kind} point {k}", header, netlist,
                               [line if text.strip() == CURRENT_LINE else text for text in body])
            works[(kind, current)] = work
    cmddeck.run_at_once({f"{kind} {current:.4g} A": work for (kind, current), work in works.items()},
                        TIMEOUT_S)
    fitted, compared, sense = [], {}, {}
    for (kind, current), work in works.items():
        cmddeck.read_log(work)
        ((at, max_step, data),) = ifcmeas.read_points(os.path.join(work, "run.log"), "model_point", 1)
        if abs(at / current - 1.0) > 1e-5:
            raise RuntimeError(f"{work}: the run is at {at} A, not {current} A")
        t, (clk, ramp, x, iin) = ifcmeas.read_wrdata(os.path.join(work, data))
        ifcmeas.check_step(t, max_step)
        f_hz, level, slope = modelfit.stage_figures(t, clk, ramp, x, min_periods=MIN_PERIODS)
        if kind == "fit":
            fitted.append((current, f_hz, level, slope))
        else:
            compared[current] = f_hz
            sense[current] = iin[0] / R_SENSE
    return fitted, compared, sense


def model_runs(folder, params):
    """Frequency of the model in Icarus at each compared current, with the fitted parameters."""
    vvp = os.path.join(folder, "model_freq.vvp")
    overrides = [f"-Pmodel_freq.{PARAMETERS[name]}={params[name]:.10g}" for name in PARAMETERS]
    subprocess.run(["iverilog", "-g2012", "-o", vvp] + overrides + [MODEL, HARNESS], check=True,
                   timeout=120)
    freqs = {}
    for current in COMPARED:
        run = subprocess.run(["vvp", "-n", vvp, f"+iin={current:.6e}"], capture_output=True,
                             text=True, timeout=120)
        found = re.findall(r"^model_freq (\S+) (\S+)$", run.stdout, flags=re.M)
        if run.returncode != 0 or len(found) != 1:
            raise RuntimeError(f"the model at {current:.4g} A: exit {run.returncode}, "
                               f"output {run.stdout.strip()!r}")
        freqs[current] = float(found[0][1])
    return freqs


def main():
    folder, netlist, header = cmddeck.signoff_inputs()
    fitted, transistors, sense = transistor_runs(folder, header, netlist)

    params, figures = modelfit.characterise(fitted)
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"i_r_sense_na = {sense[COMPARED[0]] * 1e9:.4g}")

    model = model_runs(folder, params)
    for k, current in enumerate(COMPARED):
        print(f"i_na_{k} = {current * 1e9:.4g}")
        print(f"f_transistors_mhz_{k} = {transistors[current] / 1e6:.6g}")
        print(f"f_model_mhz_{k} = {model[current] / 1e6:.6g}")
    print(f"err_pct = {modelfit.err_pct(model, transistors):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, subprocess.SubprocessError, ifcmeas.MeasureError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
