import matplotlib.pyplot as plt

import plotrun


# Generates doc/frequency.png
def draw(run, png):
    figure, axes = plt.subplots(figsize=plotrun.FIGSIZE)
    files = []
    for corner in plotrun.CORNERS:
        currents, freqs, paths = plotrun.inl_points(run, corner)
        files += paths
        label = plotrun.corner_label(corner, plotrun.bench_folder(run, "inl", corner))
        axes.loglog([i * 1e9 for i in currents], [f / 1e6 for f in freqs], "o-",
                    color=plotrun.COLORS[corner], markersize=4, label=label)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("CLK frequency (MHz)")
    axes.set_title("Frequency against input current, extracted core")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plotrun.footnote(figure, f"inl bench, whole signoff run of {plotrun.stamp(run, files)}")
    plotrun.save(figure, png)


if __name__ == "__main__":
    plotrun.main(draw)
