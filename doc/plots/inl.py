import matplotlib.pyplot as plt

import plotrun
import ifcmeas  # noqa: E402, on the path that plotrun sets


# Generates doc/inl.png
def draw(run, png):
    figure, axes = plt.subplots(figsize=plotrun.FIGSIZE)
    files = []
    for corner in plotrun.CORNERS:
        currents, freqs, paths = plotrun.inl_points(run, corner)
        files += paths
        errors = ifcmeas.endpoint_errors_pct(currents, freqs)
        worst = max(abs(error) for error in errors)
        label = plotrun.corner_label(corner, plotrun.bench_folder(run, "inl", corner))
        axes.semilogx([i * 1e9 for i in currents], errors, "o-", color=plotrun.COLORS[corner],
                      markersize=4, label=f"{label}, INL {worst:.2f} %")
    axes.axhline(0.0, color="0.5", linewidth=0.6)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("error from end-point line (% of full scale)")
    axes.set_title("Linearity after an end-point fit, extracted core")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plotrun.footnote(figure, f"inl bench, whole signoff run of {plotrun.stamp(run, files)}")
    plotrun.save(figure, png)


if __name__ == "__main__":
    plotrun.main(draw)
