import sys

import numpy
import pytest

from rxlane import plots


def test_missing_matplotlib_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(RuntimeError, match="matplotlib"):
        plots.insertion_loss_png([0, 1e9], [0, 3], tmp_path / "loss.png")


def test_insertion_loss_png(tmp_path):
    frequency = numpy.linspace(0, 10e9, 11)
    path = tmp_path / "loss.png"
    plots.insertion_loss_png(frequency, frequency / 1e9, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_curve_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.insertion_loss_png([0, 1e9], [0, numpy.nan], tmp_path / "loss.png")
    with pytest.raises(ValueError):
        plots.insertion_loss_png([0, 1e9, 2e9], [0, 1], tmp_path / "loss.png")


def test_eye_png(tmp_path):
    time = numpy.arange(0, 5e-9, 1e-12)
    voltage = 0.1 * numpy.sign(numpy.sin(2 * numpy.pi * time / 200e-12))
    path = plots.eye_png(time, voltage, numpy.arange(1, 40) * 100e-12, tmp_path / "eye.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_eye_png_needs_edges(tmp_path):
    with pytest.raises(ValueError):
        plots.eye_png([0.0, 1e-9], [0.0, 0.1], [0.5e-9], tmp_path / "eye.png")


def test_eye_png_with_its_window_as_title(tmp_path):
    time = numpy.arange(0, 4e-9, 1e-12)
    voltage = 0.1 * numpy.sign(numpy.sin(2 * numpy.pi * time / 200e-12))
    path = plots.eye_png(time, voltage, numpy.arange(1, 40) * 100e-12, tmp_path / "eye.png",
                         title="run x, tt, 1.0 to 4.0 ns")
    assert path.stat().st_size > 1000
