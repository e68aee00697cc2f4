import numpy as np
import pytest

from rxlane import blocks, lanerun, prbs, spice

UI = 100e-12


def nrz(bits, delay, amplitude=0.1, step=1e-12, edge=20):
    """A smooth NRZ waveform whose bit k is centred at delay + (k + 0.5) UI, with edges of
    `edge` ps."""
    time = np.arange(0, (len(bits) + 2) * UI, step)
    levels = np.array([2 * bit - 1 for bit in bits], float)
    index = np.clip(((time - delay) // UI).astype(int), 0, len(bits) - 1)
    wave = amplitude * levels[index]
    kernel = np.ones(edge) / edge
    return time, np.convolve(wave, kernel, mode="same")


def test_sent_alignment_finds_the_latency():
    bits = prbs.prbs7(200)
    time, wave = nrz(bits, 0.0)
    instants = (np.arange(30, 150) + 0.5) * UI
    assert lanerun.sent_alignment(time, wave, instants, bits, 0.0) == 30
    late_time, late_wave = nrz([0] * 7 + bits[:-7], 0.0)
    assert lanerun.sent_alignment(late_time, late_wave, instants, bits, 0.0) == 23


def test_sent_alignment_refuses_noise():
    bits = prbs.prbs7(200)
    time = np.arange(0, 202 * UI, 1e-12)
    wave = np.sin(2 * np.pi * time / (3.7 * UI))
    with pytest.raises(spice.SimulationError):
        lanerun.sent_alignment(time, wave, (np.arange(30, 150) + 0.5) * UI, bits, 0.0)


def test_eye_centre_is_the_middle_of_the_open_phases():
    offsets = np.arange(-100, 101) * 1e-12
    heights = np.where((offsets > -10e-12) & (offsets < 30e-12), 50.0, -5.0)
    assert lanerun.eye_centre(offsets, heights) == pytest.approx(10e-12)
    # of two open runs, the one nearer zero
    two = np.where(((offsets > 20e-12) & (offsets < 60e-12)) | (offsets < -70e-12), 50.0, -5.0)
    assert lanerun.eye_centre(offsets, two) == pytest.approx(40e-12)
    assert lanerun.eye_centre(offsets, np.where(offsets < -70e-12, 50.0, -5.0)) == pytest.approx(-85.5e-12)
    closed = -np.abs(offsets - 7e-12) * 1e12
    assert lanerun.eye_centre(offsets, closed) == pytest.approx(7e-12)


def test_eye_scan_centre_of_a_clean_eye():
    bits = prbs.prbs7(200)
    time, wave = nrz(bits, 0.0, edge=60)
    for late in (20e-12, -35e-12):
        instants = (np.arange(30, 150) + 0.5) * UI + late
        offsets, heights = lanerun.eye_scan(time, wave, instants, bits, 30, 0.0)
        assert lanerun.eye_centre(offsets, heights) == pytest.approx(-late, abs=2e-12)


def test_phase_codes_picks_the_nearest_change_either_way():
    table = {(0, 0): 10.0, (1, 0): 35.0, (2, 0): 60.0, (3, 0): 85.0, (0, 1): 12.0, (0, 2): 14.0}
    assert lanerun.phase_codes(59.0, table) == ((2, 0), pytest.approx(1.0))
    assert lanerun.phase_codes(13.5, table)[0] == (0, 2)
    # a change of -10 ps is the same as 90 ps modulo one UI
    assert lanerun.phase_codes(-10.0, table)[0] == (3, 0)


def test_compare_bus_counts_errors_after_the_time():
    bits = prbs.prbs7(32 * 10, 0x55)
    words = [sum(bit << index for index, bit in enumerate(bits[32 * k:32 * k + 32])) for k in range(10)]
    instants = np.arange(10) * 3.2e-9
    clean = lanerun.compare_bus(instants, words, list(range(32)), 2e-9)
    assert (clean.errors, clean.compared) == (0, 32 * 9)
    words[6] ^= 1 << 5
    assert lanerun.compare_bus(instants, words, list(range(32)), 2e-9).errors == 1
    assert lanerun.compare_bus(instants, words, list(range(32)), 25e-9) is None


def test_h1_code_rounds_and_clamps():
    assert blocks.h1_code(10.0, 2.5) == 4
    assert blocks.h1_code(11.4, 2.5) == 5
    assert blocks.h1_code(500.0, 2.5) == 63
    assert blocks.h1_code(-3.0, 2.5) == 0
    with pytest.raises(ValueError):
        blocks.h1_code(10.0, 0.0)


def test_filter_voltage_moves_the_ring_onto_the_bit_rate():
    # 25 MHz slow at 0.5 GHz/V needs +50 mV; fast needs the opposite sign
    assert lanerun.filter_voltage(9.975e9, 0.5e9) == pytest.approx(0.05, rel=1e-6)
    assert lanerun.filter_voltage(10.025e9, 0.5e9) == pytest.approx(-0.05, rel=1e-6)
    assert lanerun.filter_voltage(9.975e9, 1.0e9) == pytest.approx(0.025, rel=1e-6)
    with pytest.raises(spice.SimulationError):
        lanerun.filter_voltage(9.5e9, 0.5e9)
    with pytest.raises(ValueError):
        lanerun.filter_voltage(9.975e9, -0.5e9)


def test_ring_frequency_of_a_known_tone():
    time = np.arange(0, 10e-9, 0.5e-12)
    wave = np.sin(2 * np.pi * 9.9e9 * time)
    data = {"time": time, "v(x.ring_i_p)": wave / 2, "v(x.ring_i_n)": -wave / 2}
    assert lanerun.ring_frequency(data, "x", 2e-9) == pytest.approx(9.9e9, rel=1e-4)
    with pytest.raises(spice.SimulationError):
        lanerun.ring_frequency(data, "x", 9.5e-9)
    with pytest.raises(KeyError):
        lanerun.ring_frequency({"time": time}, "x", 0.0)


def test_end_mean_takes_the_last_window_only():
    time = np.linspace(0, 10e-9, 10001)
    data = {"time": time, "p": np.where(time < 6e-9, 0.3, 0.05), "n": np.zeros_like(time)}
    assert lanerun.end_mean(data, "p", "n", 4e-9) == pytest.approx(0.05, abs=1e-4)
    assert lanerun.end_mean(data, "n", "p", 4e-9) == pytest.approx(-0.05, abs=1e-4)
    with pytest.raises(KeyError):
        lanerun.end_mean(data, "p", "missing", 4e-9)


def test_loop_closes_after_the_ring_has_warmed():
    assert lanerun.loop_closing(1.2) == "pwl(0 0 10.0n 0 10.050n 1.2)"
    assert lanerun.loop_closing(1.2, 0.2) == "pwl(0 0 0.2n 0 0.250n 1.2)"


def write_acquisition(folder, wobble):
    """A synthetic acquire.raw: a 9.9 GHz ring, a filter that steps by `wobble` volts every
    4 ns, and data edges that reach the switch gates 50 ps after the latch inputs."""
    names = ["time"] + [f"v(xcore.{net})" for net in ("lf_p", "lf_n", "pdo_p", "pdo_n", "ring_i_p", "ring_i_n",
                                                       "fe_p", "fe_n", "xpd.phase_a", "xpd.phase_b")]
    time = np.arange(0, lanerun.ACQUIRE_BITS * UI, 0.5e-12)
    ring = np.sin(2 * np.pi * 9.9e9 * time)
    data = np.sign(np.sin(2 * np.pi * 1.1e9 * time) + 0.3)
    gate = np.sign(np.sin(2 * np.pi * 1.1e9 * (time - 50e-12)) + 0.3)
    steps = wobble * np.floor(time / 4e-9) % (2 * wobble) if wobble else np.zeros_like(time)
    columns = [time, 0.6 + steps / 2, 0.6 - steps / 2, 0.6 + 0 * time, 0.6 + 0 * time, ring / 2, -ring / 2,
               data / 2, -data / 2, gate / 2, -gate / 2]
    table = np.array(columns).T
    head = ("Title: t\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(time)}\nVariables:\n"
            + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    (folder / "acquire").mkdir(parents=True, exist_ok=True)
    (folder / "acquire" / "acquire.raw").write_bytes(head.encode() + table.astype("<f8").tobytes())


def test_acquisition_figures_of_a_known_run(tmp_path):
    from rxlane import raw
    path = tmp_path / "acquire" / "acquire.raw"
    write_acquisition(tmp_path, 0.0)
    figures = lanerun.acquisition_figures(raw.read(path))
    assert figures["acquire_ring_ghz"] == pytest.approx(9.9, rel=1e-3)
    assert figures["acquire_d_pd_ps"] == pytest.approx(50.0, abs=1.0)
    # two 4 ns windows from the loop's closing
    assert figures["acquire_settled_ns"] == pytest.approx(lanerun.CLOSE_NS + 8.0)
    write_acquisition(tmp_path, 0.01)
    assert lanerun.acquisition_figures(raw.read(path))["acquire_settled_ns"] == -1
    with pytest.raises(KeyError):
        lanerun.acquisition_figures({"time": raw.read(path)["time"]})
