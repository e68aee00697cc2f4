import numpy
import pytest

from rxlane import eye, prbs, spice

MAIN = 0.1
H1 = 0.05
UI = 100e-12


def waveform(bits, main=MAIN, h1=H1, bumps=None):
    """One flat sample per bit: main cursor plus first post-cursor ISI."""
    levels = [main * (2 * bits[k] - 1) + h1 * (2 * bits[k - 1] - 1) for k in range(1, len(bits))]
    for index, shift in (bumps or {}).items():
        levels[index] += shift
    instants = (numpy.arange(len(levels)) + 0.5) * UI
    time = numpy.concatenate(([0.0], instants, [len(levels) * UI]))
    voltage = numpy.concatenate(([levels[0]], levels, [levels[-1]]))
    return time, voltage, instants


def test_h1_applied_leaves_twice_the_main_cursor():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits)
    assert eye.eye_height_mv(time, voltage, instants, bits, H1) == pytest.approx(200.0)


def test_without_h1_the_eye_loses_twice_h1():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits)
    assert eye.eye_height_mv(time, voltage, instants, bits, 0.0) == pytest.approx(100.0)


def test_threshold_follows_the_previous_bit():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits, main=0.1, h1=-0.05)
    # post-cursor of the opposite sign: the eye closes to 2 (main - 2 h1)
    assert eye.eye_height_mv(time, voltage, instants, bits, H1) == pytest.approx(0.0, abs=1e-9)


def test_closed_eye_is_negative():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits, main=0.04, h1=0.0)
    assert eye.eye_height_mv(time, voltage, instants, bits, 0.06) == pytest.approx(-40.0)


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_one_and_worst_zero_in_either_order(where):
    bits = prbs.prbs7(128)
    ones = [k for k in range(127) if bits[k + 1] == 1]
    zeros = [k for k in range(127) if bits[k + 1] == 0]
    pick = 0 if where == "first" else -1
    bumps = {ones[pick]: -0.02, ones[pick + 1 if pick == 0 else pick - 1]: -0.005, zeros[pick]: 0.03}
    time, voltage, instants = waveform(bits, bumps=bumps)
    assert eye.eye_height_mv(time, voltage, instants, bits, H1) == pytest.approx(150.0)


def test_samples_between_points_are_interpolated():
    time = numpy.array([0.0, 100e-12, 200e-12, 300e-12])
    voltage = numpy.array([-0.2, 0.2, -0.2, 0.2])
    instants = numpy.array([75e-12, 225e-12])
    assert eye.eye_height_mv(time, voltage, instants, [0, 1, 0], 0.0) == pytest.approx(200.0)


def test_garbled_input_fails():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits)
    cases = [
        (time, voltage, instants, bits[:-1], H1),
        (time, voltage, instants, [2] + bits[1:], H1),
        (time, voltage, instants[:3], [0, 1, 1, 1], H1),
        (time, voltage, instants + 1e-6, bits, H1),
        (time, numpy.where(numpy.arange(voltage.size) == 5, numpy.nan, voltage), instants, bits, H1),
        (time[::-1], voltage, instants, bits, H1),
        (time, voltage[:-1], instants, bits, H1),
        (time, voltage, instants, bits, -H1),
        (time, voltage, instants, bits, "h1"),
        (time, voltage, [], [1], H1),
    ]
    for case in cases:
        with pytest.raises(spice.SimulationError):
            eye.eye_height_mv(*case)


def test_repeated_time_points_are_accepted():
    time = numpy.array([0.0, 100e-12, 100e-12, 200e-12, 300e-12])
    voltage = numpy.array([-0.2, 0.2, 0.2, -0.2, 0.2])
    assert eye.eye_height_mv(time, voltage, [100e-12, 200e-12], [0, 1, 0], 0.0) == pytest.approx(400.0)
