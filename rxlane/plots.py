"""Plots for the notes: python3 -m rxlane.plots channel OUT.png"""
import argparse
import sys
from pathlib import Path

import numpy


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise RuntimeError("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def insertion_loss_png(frequency, loss_db, path, marker_hz=5e9):
    """Draw the differential insertion loss against frequency into a small PNG."""
    frequency = numpy.asarray(frequency, dtype=float)
    loss_db = numpy.asarray(loss_db, dtype=float)
    if frequency.shape != loss_db.shape or frequency.size < 2 or not numpy.all(numpy.isfinite(loss_db)):
        raise ValueError("frequency and loss must be finite curves of equal length")
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency / 1e9, loss_db)
    axes.axvline(marker_hz / 1e9, linestyle=":", color="grey")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 loss (dB)")
    axes.set_xlim(0, frequency[-1] / 1e9)
    axes.invert_yaxis()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["channel"])
    parser.add_argument("output")
    parser.add_argument("--dir", default="build/work/plots", help="run folder")
    args = parser.parse_args(argv)

    from rxlane import channel
    try:
        _pyplot()
        frequency, forward, _ = channel.run_ac(args.dir)
        insertion_loss_png(frequency, channel.loss_db(forward), args.output)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
