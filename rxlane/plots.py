"""Plots for the datasheet: python3 -m rxlane.plots channel OUT.png, or eye OUT.png --raw LANE.raw"""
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


def eye_png(time, voltage, edges, path, window_ps=200.0, title=None):
    """Fold the latch input about each latch clock edge and draw the traces into a small PNG,
    titled with the run and the window it was folded over."""
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if time.shape != voltage.shape or edges.size < 4:
        raise ValueError("need a waveform and four or more clock edges")
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    offsets = numpy.arange(-window_ps / 2, window_ps / 2 + 0.5, 1.0) * 1e-12
    for edge in edges[1:-1]:
        instants = edge + offsets
        if instants[0] < time[0] or instants[-1] > time[-1]:
            continue
        axes.plot(offsets * 1e12, numpy.interp(instants, time, voltage) * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axvline(0, linestyle=":", color="grey")
    axes.set_xlabel("time from the latch clock edge (ps)")
    axes.set_ylabel("latch input (mV differential)")
    axes.grid(True, alpha=0.3)
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["channel", "eye"])
    parser.add_argument("output")
    parser.add_argument("--dir", default="build/work/plots", help="run folder")
    parser.add_argument("--raw", help="raw file of a lane run, for the eye")
    parser.add_argument("--after-ns", type=float, default=20.0, help="start of the folded part of the run")
    parser.add_argument("--prefix", default="xlane.xcore", help="instance path of lane_core in the run")
    parser.add_argument("--title", help="title of the eye: the run and the window it is folded over")
    args = parser.parse_args(argv)

    from rxlane import channel, lanerun, raw
    try:
        _pyplot()
        if args.plot == "channel":
            frequency, forward, _ = channel.run_ac(args.dir)
            insertion_loss_png(frequency, channel.loss_db(forward), args.output)
        else:
            if not args.raw:
                raise ValueError("the eye needs --raw, the raw file of a lane run")
            time, data, edges = lanerun.sampling(raw.read(args.raw), args.prefix, args.after_ns * 1e-9)
            eye_png(time, data, edges, args.output, title=args.title)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
