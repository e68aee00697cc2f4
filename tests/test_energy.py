import numpy
import pytest

from rxlane import energy


def test_two_constant_supplies():
    time = numpy.linspace(0, 20e-9, 41)
    supplies = {"vcc": (2.5, numpy.full(41, 10e-3)), "vdd": (1.2, numpy.full(41, 5e-3))}
    # (25 mW + 6 mW) over 10 ns and 100 bits
    assert energy.energy_pj_per_bit(time, supplies, 5e-9, 15e-9, 100) == pytest.approx(3.1)


def test_each_supply_counts():
    time = numpy.linspace(0, 20e-9, 41)
    only_vcc = {"vcc": (2.5, numpy.full(41, 10e-3))}
    assert energy.energy_pj_per_bit(time, only_vcc, 5e-9, 15e-9, 100) == pytest.approx(2.5)


def test_window_edges_between_samples_and_waveform_voltage():
    time = numpy.array([0.0, 1e-9, 3e-9, 4e-9])
    current = numpy.array([0.0, 1e-3, 3e-3, 4e-3])
    voltage = numpy.full(4, 2.0)
    # 2 V times a current rising 1 mA/ns, from 0.5 to 3.5 ns: 2 * (3.5^2 - 0.5^2) / 2 pJ
    assert energy.energy_pj_per_bit(time, {"vcc": (voltage, current)}, 0.5e-9, 3.5e-9, 1) == pytest.approx(12.0)


def test_source_current_of_the_wrong_sign_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="sign"):
        energy.energy_pj_per_bit(time, {"vcc": (2.5, numpy.full(11, -10e-3))}, 0, 10e-9, 100)


def test_garbled_input_fails():
    time = numpy.linspace(0, 10e-9, 11)
    good = {"vcc": (2.5, numpy.full(11, 1e-3))}
    cases = [
        (time, good, 0, 20e-9, 10),
        (time, good, 5e-9, 5e-9, 10),
        (time, good, 0, 10e-9, 0),
        (time, good, 0, 10e-9, 2.5),
        (time, {}, 0, 10e-9, 10),
        (time, {"vcc": (2.5, numpy.full(10, 1e-3))}, 0, 10e-9, 10),
        (time, {"vcc": (numpy.full(5, 2.5), numpy.full(11, 1e-3))}, 0, 10e-9, 10),
        (time, {"vcc": (2.5, numpy.full(11, numpy.nan))}, 0, 10e-9, 10),
        (time[::-1], good, 0, 10e-9, 10),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            energy.energy_pj_per_bit(*case)
