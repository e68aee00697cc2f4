import math

import pytest

from rxlane import loop


def test_reach_of_the_first_lane():
    # 2 x 3 uA x 5.47 kohm x 0.483 GHz/V
    assert loop.reach_hz(3e-6, 5.47e3, 0.483e9) == pytest.approx(15.85e6, rel=1e-3)


def test_reach_scales_with_each_factor():
    base = loop.reach_hz(10e-6, 10e3, 0.5e9)
    assert base == pytest.approx(100e6)
    assert loop.reach_hz(20e-6, 10e3, 0.5e9) == pytest.approx(2 * base)
    assert loop.reach_hz(10e-6, 20e3, 0.5e9) == pytest.approx(2 * base)


def test_detector_pull_uses_the_peak_of_a_sine():
    # 2 x 20 uS x (2 pi V/UI / 2 pi) x 10 kohm x 0.5 GHz/V
    assert loop.detector_pull_hz(2 * math.pi, 20e-6, 10e3, 0.5e9) == pytest.approx(200e6)
    assert loop.detector_pull_hz(math.pi, 20e-6, 10e3, 0.5e9) == pytest.approx(100e6)


def test_natural_frequency_and_damping():
    # K = 2 x 0.5 V/UI x 10 uS x 0.5 GHz/V = 5000 A/s, wn^2 = K / 5 pF = 1e15
    assert loop.loop_gain(0.5, 10e-6, 0.5e9) == pytest.approx(5000)
    wn = loop.natural_frequency_rad(0.5, 10e-6, 0.5e9, 5e-12)
    assert wn == pytest.approx(math.sqrt(1e15))
    assert loop.damping(0.5, 10e-6, 0.5e9, 10e3, 5e-12) == pytest.approx(wn * 10e3 * 5e-12 / 2)
    assert loop.damping(0.5, 10e-6, 0.5e9, 10e3, 5e-12) == pytest.approx(0.7906, rel=1e-3)


def test_damping_is_not_symmetric_in_r_and_c1():
    reference = loop.damping(0.5, 10e-6, 0.5e9, 10e3, 5e-12)
    assert loop.damping(0.5, 10e-6, 0.5e9, 20e3, 5e-12) == pytest.approx(2 * reference)
    assert loop.damping(0.5, 10e-6, 0.5e9, 10e3, 10e-12) == pytest.approx(math.sqrt(2) * reference)


def test_detector_gain_halved_lowers_damping_by_root_two():
    full = loop.damping(0.698, 20e-6, 0.49e9, 9.4e3, 3.3e-12)
    half = loop.damping(0.349, 20e-6, 0.49e9, 9.4e3, 3.3e-12)
    assert full / half == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("zeta, ratio", [(1 / math.sqrt(2), 2.0582), (1.0, 2.4823)])
def test_bandwidth_textbook_ratios(zeta, ratio):
    c1 = 5e-12
    wn = loop.natural_frequency_rad(0.5, 10e-6, 0.5e9, c1)
    resistance = 2 * zeta / (wn * c1)
    assert loop.bandwidth_hz(0.5, 10e-6, 0.5e9, resistance, c1) == pytest.approx(ratio * wn / (2 * math.pi), rel=1e-3)


def test_small_c2_meets_the_second_order_bandwidth():
    exact = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12)
    searched = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12, 1e-18)
    assert searched == pytest.approx(exact, rel=1e-4)


def test_c2_peaks_the_loop_a_little():
    # the pole of R and C2 costs phase, so the peaking and the -3 dB point rise
    without = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12)
    with_c2 = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12, 0.15e-12)
    assert without < with_c2 < 1.15 * without


def test_figures_of_one_setting():
    found = loop.figures(0.5, 10e-6, 0.5e9, 10e3, 5e-12)
    assert found["natural_hz"] == pytest.approx(math.sqrt(1e15) / (2 * math.pi))
    assert found["damping"] == pytest.approx(0.7906, rel=1e-3)
    assert found["bandwidth_hz"] > found["natural_hz"]


def test_resistance_for_a_time_constant():
    assert loop.resistance_for(31e-9, 3.3e-12) == pytest.approx(9394, rel=1e-3)


def test_detector_gain_in_radians():
    assert loop.kpd_per_ui(1.0) == pytest.approx(2 * math.pi)


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan"), float("inf"), None, "3u", True])
def test_garbled_inputs_fail(bad):
    with pytest.raises(ValueError):
        loop.reach_hz(bad, 9.4e3, 0.49e9)
    with pytest.raises(ValueError):
        loop.damping(0.5, bad, 0.49e9, 9.4e3, 3.3e-12)
    with pytest.raises(ValueError):
        loop.natural_frequency_rad(0.5, 10e-6, 0.49e9, bad)


def test_negative_c2_fails():
    with pytest.raises(ValueError):
        loop.bandwidth_hz(0.5, 10e-6, 0.5e9, 10e3, 5e-12, -1e-13)


def test_gain_code_from_the_band():
    assert [loop.gain_code(band) for band in (0, 39, 40, 99, 100, 127)] == [1, 1, 2, 2, 3, 3]
    for bad in (-1, 128, 69.0, True):
        with pytest.raises(ValueError):
            loop.gain_code(bad)
