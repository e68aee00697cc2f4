import numpy
import pytest

from rxlane import channel, spice


def test_sdd21_through_and_attenuator():
    assert channel.sdd21(0.25, -0.25, 0.5, -0.5) == pytest.approx(1.0)
    assert channel.sdd21(-0.25, 0.25, 0.5, -0.5) == pytest.approx(-1.0)
    assert channel.loss_db(channel.sdd21(0.125, -0.125, 0.5, -0.5)) == pytest.approx(6.0206, abs=1e-4)


def test_sdd11_match_open_and_short():
    assert channel.sdd11(0.25, -0.25, 0.5, -0.5) == pytest.approx(0.0)
    assert channel.sdd11(0.5, -0.5, 0.5, -0.5) == pytest.approx(1.0)
    assert channel.sdd11(0.0, 0.0, 0.5, -0.5) == pytest.approx(-1.0)


def test_unbalanced_or_garbled_data_fails():
    with pytest.raises(ValueError):
        channel.sdd21(0.25, -0.25, 0.5, 0.0)
    with pytest.raises(ValueError):
        channel.sdd21(0.25, -0.25, 0.0, 0.0)
    with pytest.raises(ValueError):
        channel.sdd21([0.25, numpy.nan], [-0.25, -0.25], 0.5, -0.5)
    with pytest.raises(ValueError):
        channel.sdd21([0.25, 0.2], [-0.25], 0.5, -0.5)
    with pytest.raises(ValueError):
        channel.sdd21([], [], 0.5, -0.5)
    with pytest.raises(ValueError):
        channel.loss_db(0.0)


def test_at_frequency():
    frequency = numpy.array([0.0, 1e9, 2e9])
    assert channel.at_frequency(frequency, [0.0, 2.0, 6.0], 1.5e9) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        channel.at_frequency(frequency, [0.0, 2.0, 6.0], 3e9)
    with pytest.raises(ValueError):
        channel.at_frequency(frequency[::-1], [0.0, 2.0, 6.0], 1e9)


def test_predicted_pulse_through_a_delay():
    frequency = numpy.arange(0, 200e9 + 1, 10e6)
    delay = 1e-9
    for gain in (1.0, 0.5):
        forward = gain * numpy.exp(-2j * numpy.pi * frequency * delay)
        time, voltage = channel.predicted_pulse(frequency, forward, 0.5, width_ps=100, edge_ps=25, start_ps=100)
        # flat top of the trapezoid from 115.6 to 184.4 ps, centred at 150 ps, delayed
        top = (time > 1.13e-9) & (time < 1.17e-9)
        assert voltage[top] == pytest.approx(0.5 * gain, abs=2e-3)
        assert numpy.interp(1.1e-9, time, voltage) == pytest.approx(0.25 * gain, abs=2e-3)
        assert numpy.interp(1.2e-9, time, voltage) == pytest.approx(0.25 * gain, abs=2e-3)
        assert abs(numpy.interp(1.0e-9, time, voltage)) < 2e-3


def test_predicted_pulse_needs_a_uniform_grid_from_dc():
    frequency = numpy.arange(1, 101) * 10e6
    with pytest.raises(ValueError):
        channel.predicted_pulse(frequency, numpy.ones(100), 0.5)
    frequency = numpy.concatenate(([0.0], numpy.geomspace(1e6, 1e9, 99)))
    with pytest.raises(ValueError):
        channel.predicted_pulse(frequency, numpy.ones(100), 0.5)


def gaussian(time, height, centre):
    return height * numpy.exp(-0.5 * ((time - centre) / 40e-12) ** 2)


def test_compare_pulses_signs_in_both_orders():
    time = numpy.arange(0, 2e-9, 1e-12)
    reference = (time, gaussian(time, 0.2, 1.0e-9))
    other = (time, gaussian(time, 0.204, 1.003e-9))
    forward = channel.compare_pulses(other, reference)
    assert forward["peak_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert forward["time_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert forward["peak_simulated_mv"] == pytest.approx(204.0, abs=0.05)
    backward = channel.compare_pulses(reference, other)
    assert backward["peak_error_pct"] == pytest.approx(-100 * 0.004 / 0.204, abs=1e-3)
    assert backward["time_error_ps"] == pytest.approx(-3.0, abs=0.01)


def test_compare_pulses_rejects_garbled_input():
    time = numpy.arange(0, 2e-9, 1e-12)
    good = (time, gaussian(time, 0.2, 1e-9))
    with pytest.raises(ValueError):
        channel.compare_pulses((time, numpy.full(time.size, numpy.nan)), good)
    with pytest.raises(ValueError):
        channel.compare_pulses((time[::-1], good[1]), good)
    with pytest.raises(ValueError):
        channel.compare_pulses((time[:-1], good[1]), good)
    with pytest.raises(ValueError):
        channel.compare_pulses(good, (time, -good[1]))


ATTENUATOR = """.subckt attenuator in_p in_n out_p out_n gnd
rseries_p in_p out_p 100
rseries_n in_n out_n 100
.ends attenuator
"""


def test_ac_run_of_a_known_attenuator(tmp_path):
    include = tmp_path / "attenuator.sp"
    include.write_text(ATTENUATOR)
    frequency, forward, reflected = channel.run_ac(tmp_path / "run", 1e9, 10e9, "attenuator", include)
    assert frequency[0] == 0 and frequency[-1] == pytest.approx(10e9)
    # 50 ohm through 100 ohm into 50 ohm: a quarter of the source, Sdd21 = 0.5
    assert channel.loss_db(forward) == pytest.approx(numpy.full(11, 6.0206), abs=1e-3)
    assert reflected.real == pytest.approx(numpy.full(11, 0.5), abs=1e-6)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        channel.run_ac(tmp_path / "run", 1e9, 10e9, "channel", tmp_path / "missing.sp")


def test_channel_loss_and_pulse_check(tmp_path):
    frequency, forward, _ = channel.run_ac(tmp_path / "ac", 10e6, 10e9)
    loss = channel.loss_db(forward)
    assert 14.0 <= channel.at_frequency(frequency, loss, 5e9) <= 14.5
    assert numpy.all(numpy.diff(loss[frequency >= 100e6]) > 0)

    check = channel.pulse_check(tmp_path / "pulse", stop_ns=6.0)
    assert abs(check["peak_error_pct"]) < 2.0
    assert abs(check["time_error_ps"]) < 2.0
    assert check["rms_error_pct"] < 2.0
    assert 100 < check["peak_simulated_mv"] < 300


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        channel.read_table(tmp_path / "none.txt", 3)
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(a) v(b)\n0 1 2\n1e6 1 x\n")
    with pytest.raises(spice.SimulationError):
        channel.read_table(path, 3)
    path.write_text("frequency v(a) v(b)\n0 1 2\n1e6 1 nan\n")
    with pytest.raises(spice.SimulationError):
        channel.read_table(path, 3)
    path.write_text("frequency v(a) v(b)\n0 1 2\n1e6 1 3\n")
    with pytest.raises(spice.SimulationError):
        channel.read_table(path, 4)


def test_a_case_deck_includes_the_bench_channel_first():
    deck = channel.ac_deck(subckt="channel_short", include=[channel.CHANNEL, spice.ROOT / "tests/cases/channel_short.sp"])
    lines = deck.split("\n")
    assert lines[1] == f".include {channel.CHANNEL}"
    assert lines[2].endswith("tests/cases/channel_short.sp")
    assert "0 channel_short" in deck
    with pytest.raises(spice.SimulationError):
        channel.ac_deck(include=[])


def test_an_unknown_case_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        channel.case_loss("shrot", tmp_path)
