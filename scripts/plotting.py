# Figure set-up and PNG output shared by the plot scripts

from pathlib import Path

import waves

WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.0
DPI = 100


def pyplot():
    """matplotlib's pyplot on the Agg backend, or a WaveError when it is missing."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as module
    except ImportError as error:
        raise waves.WaveError(f"matplotlib is needed for the plot ({error})") from None
    return module


def new_figure(plot):
    return plot.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)


def finish(plot, figure, axes, title, out, tool):
    """Grid, title and layout, then write the PNG and report it."""
    axes.grid(True, which="both", linewidth=0.5, alpha=0.6)
    if title:
        axes.set_title(title)
    figure.tight_layout()

    # Write the PNG
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plot.close(figure)
    waves.note(tool, f"wrote {out}")
