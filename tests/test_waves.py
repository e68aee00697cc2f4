import numpy as np
import pytest

from rxlane import waves


def test_crossings_of_a_sine_by_edge():
    time = np.linspace(10e-12, 1e-9, 19801)
    value = np.sin(2 * np.pi * 5e9 * time)
    rise = waves.crossings(time, value, 0.0, "rise")
    fall = waves.crossings(time, value, 0.0, "fall")
    assert rise[:2] == pytest.approx([200e-12, 400e-12], abs=1e-14)
    assert fall[:2] == pytest.approx([100e-12, 300e-12], abs=1e-14)
    assert len(waves.crossings(time, value, 0.0)) == len(rise) + len(fall)


def test_crossing_level_moves_the_time():
    time = np.array([0.0, 1.0])
    assert waves.crossings(time, np.array([0.0, 2.0]), 0.5)[0] == pytest.approx(0.25)
    assert waves.crossings(time, np.array([2.0, 0.0]), 0.5, "fall")[0] == pytest.approx(0.75)
    assert len(waves.crossings(time, np.array([2.0, 0.0]), 0.5, "rise")) == 0


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 10.0, 0.0])
    assert waves.sample(time, value, [0.5, 1.5]).tolist() == [5.0, 5.0]
    with pytest.raises(waves.WaveError):
        waves.sample(time, value, [2.5])


def test_settled_finds_the_end_of_a_decay():
    time = np.linspace(0, 100e-9, 100001)
    value = 0.2 * np.exp(-time / 10e-9)
    found = waves.settled(time, value, 5e-9, 2e-3)
    # means of 5 ns windows step by 62 mV exp(-t/10 ns), so the 35-40 ns and 40-45 ns pair is
    # the first under 2 mV
    assert found == pytest.approx(45e-9)


def test_settled_is_none_for_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    assert waves.settled(time, time * 1e6, 5e-9, 1e-3) is None


def test_phase_error_sign_and_wrap():
    period = 100e-12
    times = np.arange(10) * period + 30e-12
    assert waves.phase_error(times, 0.0, period) == pytest.approx(30e-12)
    assert waves.phase_error(times, 40e-12, period) == pytest.approx(-10e-12)
    straddle = np.array([99e-12, 201e-12, 299e-12, 401e-12])
    assert waves.phase_error(straddle, 0.0, period) == pytest.approx(0.0, abs=1e-13)


def test_garbled_waveforms_fail():
    with pytest.raises(waves.WaveError):
        waves.crossings([0.0, 1.0], [0.0, float("nan")])
    with pytest.raises(waves.WaveError):
        waves.crossings([1.0, 0.0], [0.0, 1.0])
    with pytest.raises(waves.WaveError):
        waves.crossings([0.0], [0.0])
    with pytest.raises(waves.WaveError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], edge="up")
