import numpy
import pytest

from rxlane import eye, prbs, spice

MAIN = 0.1
H1 = 0.05
AT_H1 = (H1, -H1)
AT_ZERO = (0.0, 0.0)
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
    assert eye.eye_height_mv(time, voltage, instants, bits, AT_H1) == pytest.approx(200.0)


def test_without_h1_the_eye_loses_twice_h1():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits)
    assert eye.eye_height_mv(time, voltage, instants, bits, AT_ZERO) == pytest.approx(100.0)


def test_threshold_follows_the_previous_bit():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits, main=0.1, h1=-0.05)
    # post-cursor of the opposite sign: the eye closes to 2 (main - 2 h1)
    assert eye.eye_height_mv(time, voltage, instants, bits, AT_H1) == pytest.approx(0.0, abs=1e-9)


def test_closed_eye_is_negative():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits, main=0.04, h1=0.0)
    assert eye.eye_height_mv(time, voltage, instants, bits, (0.06, -0.06)) == pytest.approx(-40.0)


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_one_and_worst_zero_in_either_order(where):
    bits = prbs.prbs7(128)
    ones = [k for k in range(127) if bits[k + 1] == 1]
    zeros = [k for k in range(127) if bits[k + 1] == 0]
    pick = 0 if where == "first" else -1
    bumps = {ones[pick]: -0.02, ones[pick + 1 if pick == 0 else pick - 1]: -0.005, zeros[pick]: 0.03}
    time, voltage, instants = waveform(bits, bumps=bumps)
    assert eye.eye_height_mv(time, voltage, instants, bits, AT_H1) == pytest.approx(150.0)


def test_samples_between_points_are_interpolated():
    time = numpy.array([0.0, 100e-12, 200e-12, 300e-12])
    voltage = numpy.array([-0.2, 0.2, -0.2, 0.2])
    instants = numpy.array([75e-12, 225e-12])
    assert eye.eye_height_mv(time, voltage, instants, [0, 1, 0], AT_ZERO) == pytest.approx(200.0)


def test_garbled_input_fails():
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits)
    cases = [
        (time, voltage, instants, bits[:-1], AT_H1),
        (time, voltage, instants, [2] + bits[1:], AT_H1),
        (time, voltage, instants[:3], [0, 1, 1, 1], AT_H1),
        (time, voltage, instants + 1e-6, bits, AT_H1),
        (time, numpy.where(numpy.arange(voltage.size) == 5, numpy.nan, voltage), instants, bits, AT_H1),
        (time[::-1], voltage, instants, bits, AT_H1),
        (time, voltage[:-1], instants, bits, AT_H1),
        (time, voltage, instants, bits, H1),
        (time, voltage, instants, bits, (H1,)),
        (time, voltage, instants, bits, (H1, -H1, 0.0)),
        (time, voltage, instants, bits, (H1, numpy.nan)),
        (time, voltage, instants, bits, (numpy.inf, -H1)),
        (time, voltage, instants, bits, "h1"),
        (time, voltage, instants, bits, None),
        (time, voltage, [], [1], AT_H1),
    ]
    for case in cases:
        with pytest.raises(spice.SimulationError):
            eye.eye_height_mv(*case)


def test_repeated_time_points_are_accepted():
    time = numpy.array([0.0, 100e-12, 100e-12, 200e-12, 300e-12])
    voltage = numpy.array([-0.2, 0.2, 0.2, -0.2, 0.2])
    assert eye.eye_height_mv(time, voltage, [100e-12, 200e-12], [0, 1, 0], AT_ZERO) == pytest.approx(400.0)


def test_negative_cursor_is_judged_against_each_latch():
    # a channel that the ctle over-equalises: h1 of -30 mV, latch A (after a 1) at -30 mV
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits, main=0.1, h1=-0.03)
    assert eye.eye_height_mv(time, voltage, instants, bits, (-0.03, 0.03)) == pytest.approx(200.0)
    # the positive thresholds of the bench channel close it to 2 (main - 2 |h1|)
    assert eye.eye_height_mv(time, voltage, instants, bits, (0.03, -0.03)) == pytest.approx(80.0)


@pytest.mark.parametrize("zero", [0.004, -0.004])
def test_latch_thresholds_off_the_cursor_in_either_sign(zero):
    # a threshold left at code 0 moves A and B apart in opposite directions, which takes
    # its size off each side of the eye; one moved in common takes nothing
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits, main=0.1, h1=-0.03)
    apart = (-0.03 + zero, 0.03 - zero)
    assert eye.eye_height_mv(time, voltage, instants, bits, apart) == pytest.approx(200.0 - 2e3 * abs(zero))
    common = (-0.03 + zero, 0.03 + zero)
    assert eye.eye_height_mv(time, voltage, instants, bits, common) == pytest.approx(200.0)


def test_latch_a_decides_after_a_one_and_b_after_a_zero():
    # A's threshold swapped with B's gives another answer, so the latches are not mixed up
    bits = prbs.prbs7(128)
    time, voltage, instants = waveform(bits, main=0.1, h1=0.02)
    assert eye.eye_height_mv(time, voltage, instants, bits, (0.02, -0.01)) == pytest.approx(190.0)
    assert eye.eye_height_mv(time, voltage, instants, bits, (-0.01, 0.02)) == pytest.approx(130.0)
