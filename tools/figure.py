"""The finish shared by the project's plots: grid, title, the run that made the data, and the file."""


def finish(figure, axes, title, label, script, out):
    """Grid every axis, title the figure, print the run and the plotting script at its foot, save it."""
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.005, f"{label}; plotted by {script}", fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=110)
