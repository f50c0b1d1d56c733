import os

import matplotlib.pyplot as plt

import plotrun

PARKED_SHOWN_S = 1e-6


# Generates doc/startup.png
def draw(run, png):
    folder = plotrun.bench_folder(run, "startup_wave", "tt")
    ((_, max_step, name),) = plotrun.ifcmeas.read_points(os.path.join(folder, "run.log"),
                                                          "startup_wave_point", 1)
    path = os.path.join(folder, name)
    t, values = plotrun.ifcmeas.read_wrdata(path)
    if len(values) != 5:
        raise plotrun.PlotError(f"{path}: {len(values)} vectors, not en, clk and three ramps")
    plotrun.ifcmeas.check_step(t, max_step)
    en, clk, ramps = values[0], values[1], values[2:]
    rises = plotrun.ifcmeas.crossings(t, en, 0.5 * (min(en) + max(en)), "rise")
    if len(rises) != 1:
        raise plotrun.PlotError(f"{path}: EN rises {len(rises)} times, not once")
    shown = [k for k, time in enumerate(t) if time >= rises[0] - PARKED_SHOWN_S]
    micro = [(t[k] - rises[0]) * 1e6 for k in shown]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=plotrun.FIGSIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for number, ramp in enumerate(ramps, start=1):
        top.plot(micro, [ramp[k] for k in shown], linewidth=1, label=f"RAMP{number}")
    top.set_ylabel("ramp (V)")
    top.legend(fontsize=8, loc="upper right", ncol=3)
    top.grid(True, linewidth=0.4, alpha=0.6)
    top.set_title(f"Start-up at 20 nA, {plotrun.corner_label('tt', folder)}, extracted core")
    bottom.plot(micro, [en[k] for k in shown], color="0.5", linewidth=1, label="EN")
    bottom.plot(micro, [clk[k] for k in shown], color="black", linewidth=1, label="CLK")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after EN rises (us)")
    bottom.legend(fontsize=8, loc="upper right", ncol=2)
    bottom.grid(True, linewidth=0.4, alpha=0.6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plotrun.footnote(figure, f"startup_wave bench, signoff sim of {plotrun.stamp(run, [path])}")
    plotrun.save(figure, png)


if __name__ == "__main__":
    plotrun.main(draw)
