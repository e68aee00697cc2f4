import numpy
import pytest

from rxlane import energy, spice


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
        (time, good, "start", 10e-9, 10),
        (time, good, 0, None, 10),
        (time, {"vcc": 2.5}, 0, 10e-9, 10),
    ]
    for case in cases:
        with pytest.raises(spice.SimulationError):
            energy.energy_pj_per_bit(*case)


def test_a_supply_of_the_wrong_sign_fails_beside_a_larger_one():
    time = numpy.linspace(0, 10e-9, 11)
    supplies = {"vcc": (2.5, numpy.full(11, 10e-3)), "vdd": (1.2, numpy.full(11, -5e-3))}
    with pytest.raises(spice.SimulationError, match="vdd"):
        energy.energy_pj_per_bit(time, supplies, 0, 10e-9, 100)
    supplies = {"vcc": (2.5, numpy.full(11, -10e-3)), "vdd": (1.2, numpy.full(11, 50e-3))}
    with pytest.raises(spice.SimulationError, match="vcc"):
        energy.energy_pj_per_bit(time, supplies, 0, 10e-9, 100)


def run(after_pulse=None, stop=20e-9, step=10e-12):
    """ngspice vectors of a run: vvcc and vvdd feed 10 mA and 5 mA (read negative), and vdd
    gives a 2 mA, 1 ns pulse at after_pulse."""
    time = numpy.arange(0, stop + step / 2, step)
    vdd = numpy.full(time.size, -5e-3)
    if after_pulse is not None:
        inside = (time > after_pulse + step / 2) & (time < after_pulse + 1e-9 + step / 2)
        vdd -= numpy.where(inside, 2e-3, 0.0)
    return {"time": time, "i(vvcc)": numpy.full(time.size, -10e-3), "i(vvdd)": vdd}


def test_run_energy_takes_the_source_currents_with_their_sign():
    # (2.5 V x 10 mA + 1.2 V x 5 mA) x 100 ps
    found = energy.run_pj_per_bit(run(), {"vvcc": 2.5, "vvdd": 1.2}, 5e-9)
    assert found == pytest.approx(3.1)
    assert energy.run_pj_per_bit(run(), {"vvdd": 1.2}, 5e-9) == pytest.approx(0.6)


def test_run_energy_counts_the_whole_bits_at_the_end():
    # 150 whole bits from 4.95 ns to 20 ns; the pulse adds 1.2 V x 2 mA x 1 ns = 2.4 pJ to them
    found = energy.run_pj_per_bit(run(after_pulse=12e-9), {"vvdd": 1.2}, 4.95e-9)
    assert found == pytest.approx(0.6 + 2.4 / 150, rel=1e-6)
    # a pulse before the last whole bits is left out
    found = energy.run_pj_per_bit(run(after_pulse=3e-9), {"vvdd": 1.2}, 4.95e-9)
    assert found == pytest.approx(0.6, rel=1e-6)


def test_run_energy_with_missing_or_garbled_vectors_fails():
    good = run()
    cases = [
        ({"time": good["time"], "i(vvcc)": good["i(vvcc)"]}, {"vvcc": 2.5, "vvdd": 1.2}, 5e-9),
        ({"i(vvcc)": good["i(vvcc)"]}, {"vvcc": 2.5}, 5e-9),
        (good | {"i(vvcc)": good["i(vvcc)"][:-1]}, {"vvcc": 2.5}, 5e-9),
        (good | {"i(vvcc)": numpy.where(good["time"] > 9e-9, numpy.nan, -1e-3)}, {"vvcc": 2.5}, 5e-9),
        (good | {"i(vvcc)": "none"}, {"vvcc": 2.5}, 5e-9),
        (good, {}, 5e-9),
        (good, {"vvcc": 2.5}, 19.95e-9),
        (good, {"vvcc": 2.5}, -1e-9),
        (good, {"vvcc": 2.5}, float("nan")),
    ]
    for case in cases:
        with pytest.raises(spice.SimulationError):
            energy.run_pj_per_bit(*case)
