import numpy as np
import pytest

from rxlane import blocks, lanedeck, lanerun, measure, prbs, raw, spice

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


def test_sent_alignment_with_the_clock_on_the_crossings():
    # a slipped loop samples at the bit edges, where the sign agrees only by chance; the
    # bits are found a few ps either side, as the bit before or the bit after the edge
    bits = prbs.prbs7(200)
    time, wave = nrz(bits, 0.0)
    edges = np.arange(30, 150) * UI + 2e-12
    assert lanerun.sent_alignment(time, wave, edges, bits, 0.0) in (29, 30)
    assert lanerun.sent_alignment(time, wave, edges + 15e-12, bits, 0.0) == 30
    assert lanerun.sent_alignment(time, wave, edges - 15e-12, bits, 0.0) == 29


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
        offsets, heights = lanerun.eye_scan(time, wave, instants, bits, 30, (0.0, 0.0))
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
    assert blocks.h1_code(10.0, 2.5) == (4, 0)
    assert blocks.h1_code(11.4, 2.5) == (5, 0)
    assert blocks.h1_code(500.0, 2.5) == (63, 0)
    assert blocks.h1_code(-500.0, 2.5) == (63, 1)
    # a cursor that rounds to code 0 keeps sign 0, at which the trims were found
    assert blocks.h1_code(-1.0, 2.5) == (0, 0)
    assert blocks.h1_code(0.0, 2.5) == (0, 0)


@pytest.mark.parametrize("zero", [-7.01, 7.01])
def test_h1_code_takes_the_cursor_and_step_alone(zero):
    # the dac's threshold at code 0 was cancelled by the trims, so the tt cursor of 4.81 mV
    # at 2.49 mV a step is code 2, whichever zero the step run read
    step, _ = measure.h1_step((0.6 + zero, 0.6 - zero), (0.6 + zero + 63 * 2.49, 0.6 - zero - 63 * 2.49))
    assert blocks.h1_code(4.81, step) == (2, 0)
    assert measure.h1_volts(*blocks.h1_code(4.81, step), step) == pytest.approx(4.98e-3)


def test_h1_code_of_a_negative_cursor():
    # the short channel's first post-cursor at tt against the dac's step
    assert blocks.h1_code(-28.42, 2.645) == (11, 1)
    assert measure.h1_volts(11, 1, 2.645) == pytest.approx(-29.095e-3)
    assert blocks.h1_code(-3.0, 2.5) == (1, 1)


@pytest.mark.parametrize("cursor, step", [(10.0, 0.0), (10.0, -2.5), (float("nan"), 2.5), (10.0, float("inf")),
                                          ("x", 2.5), (None, 2.5)])
def test_h1_code_of_garbled_figures_fails(cursor, step):
    with pytest.raises((ValueError, TypeError)):
        blocks.h1_code(cursor, step)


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
    data = raw.Vectors({"time": time, "v(x.ring_i_p)": wave / 2, "v(x.ring_i_n)": -wave / 2})
    assert lanerun.ring_frequency(data, "x", 2e-9) == pytest.approx(9.9e9, rel=1e-4)
    with pytest.raises(spice.SimulationError):
        lanerun.ring_frequency(data, "x", 9.5e-9)
    with pytest.raises(spice.SimulationError):
        lanerun.ring_frequency(raw.Vectors({"time": time}), "x", 0.0)


def test_loop_closes_after_the_warm_up():
    assert lanerun.loop_closing(1.2, 10.0) == "pwl(0 0 10.0n 0 10.050n 1.2)"
    assert lanerun.loop_closing(1.2, 0.2) == "pwl(0 0 0.2n 0 0.250n 1.2)"
    assert lanerun.loop_closing(1.2) == "pwl(0 0 3.0n 0 3.050n 1.2)"


def test_gain_steps_down_only_the_bits_that_change():
    steps = lanerun.gain_steps(1.2, 3, 2, 33.0)
    assert steps == {"vi_gain0": "pwl(0 1.2 33.0n 1.2 33.050n 0.0)", "vi_gain1": 1}
    assert lanerun.gain_steps(1.2, 3, 3) == {"vi_gain0": 1, "vi_gain1": 1}
    assert lanerun.gain_steps(1.2, 1, 2, 5.0) == {"vi_gain0": "pwl(0 1.2 5.0n 1.2 5.050n 0.0)",
                                                  "vi_gain1": "pwl(0 0.0 5.0n 0.0 5.050n 1.2)"}
    with pytest.raises(ValueError):
        lanerun.gain_steps(1.2, 3, 4)


def test_lane_fits_its_timing():
    # step-down and two pattern periods of settling test, which hold the pipeline and the
    # 127 compared bits after settling
    assert lanerun.STEP_DOWN_NS + 2 * 12.7 <= lanerun.LANE_NS
    assert lanerun.PIPELINE_NS + 12.7 <= 2 * 12.7
    assert lanerun.CLOSE_NS - lanerun.READ_NS >= lanerun.START_NS


SHOWMOD_LOG = """
thermal_device xcore.xring.xqa1
 VBIC models (Vertical Bipolar Inter-Company Model)
      model xcore.xring.xqa1:npn13g2_nx_vb

        rth                 11352
        cth                 1e-12

thermal_device xcore.xctle.xq1a
 VBIC models (Vertical Bipolar Inter-Company Model)
      model xcore.xctle.xq1a:npn13g2_nx_vb

        rth                  3260
        cth               1.6e-12
"""


def test_time_constants_from_showmod_tables():
    found = lanerun.time_constants(SHOWMOD_LOG, ["xcore.xring.xqa1", "xcore.xctle.xq1a"])
    assert found == {"xcore.xring.xqa1": pytest.approx(11.352e-9), "xcore.xctle.xq1a": pytest.approx(5.216e-9)}
    with pytest.raises(spice.SimulationError, match="xcore.xdfe.xq1"):
        lanerun.time_constants(SHOWMOD_LOG, ["xcore.xring.xqa1", "xcore.xdfe.xq1"])
    with pytest.raises(spice.SimulationError):
        lanerun.time_constants(SHOWMOD_LOG.replace("1.6e-12", "garbled"), ["xcore.xctle.xq1a"])


def test_thermal_queries_name_each_device():
    lines = lanerun.thermal_queries(["x.xq1"])
    assert lines == ['echo "thermal_device x.xq1"', "showmod q.x.xq1.qnpn13g2 : rth cth"]


def test_thermal_start_of_two_devices_warming_at_different_rates():
    time = np.linspace(0, 10e-9, 2001)
    data = raw.Vectors({"time": time, "v(a.t)": 10.0 - 5.0 * np.exp(-time / 11.35e-9),
                        "v(b.t)": 4.0 - 3.0 * np.exp(-time / 5.2e-9)})
    start = lanerun.thermal_start(data, {"a": 11.35e-9, "b": 5.2e-9}, 3e-9, 10e-9)
    assert start == {"a.t": pytest.approx(10.0, abs=0.05), "b.t": pytest.approx(4.0, abs=0.05)}
    with pytest.raises(spice.SimulationError):
        lanerun.thermal_start(data, {"c": 5e-9}, 3e-9, 10e-9)


def test_detector_values_hold_each_group_at_its_sources_mean():
    time = np.linspace(0, 4e-9, 401)
    data = raw.Vectors({"time": time, "v(p)": 0.9 + 0.1 * np.sin(2e10 * time), "v(n)": 0.7 + 0 * time,
                        "v(trip)": 0.6 + 0.01 * time / 4e-9})
    groups = [(("p", "n"), ("p", "n")), (("d_p", "d_n"), ("trip",)), (("trip",), ("trip",))]
    values = lanerun.detector_values(data, groups, 2e-9, 4e-9)
    assert values["p"] == values["n"] == pytest.approx(0.8, abs=0.01)
    assert values["trip"] == values["d_p"] == values["d_n"] == pytest.approx(0.6075, abs=1e-4)
    assert lanerun.held_nets(groups[1:2], "x.") == [(("x.d_p", "x.d_n"), ("x.trip",))]
    with pytest.raises(spice.SimulationError):
        lanerun.detector_values(data, [(("q",), ("q",))], 2e-9, 4e-9)
    with pytest.raises(spice.SimulationError):
        lanerun.detector_values(data, [(("trip",), ("trip",))], 4e-9, 5e-9)


def test_ring_drift_of_a_chirp():
    # 9.99 GHz rising by 0.5 MHz a nanosecond
    time = np.arange(0, 13e-9, 0.5e-12)
    phase = 2 * np.pi * (9.99e9 * time + 0.5e15 * time ** 2 / 2)
    data = raw.Vectors({"time": time, "v(x.ring_i_p)": np.sin(phase) / 2, "v(x.ring_i_n)": -np.sin(phase) / 2})
    assert lanerun.ring_drift(data, "x", 3e-9, 13e-9) == pytest.approx(0.5e15, rel=0.02)
    falling = raw.Vectors({"time": time, "v(x.ring_i_p)": np.sin(-phase + 4e10 * np.pi * time),
                           "v(x.ring_i_n)": 0 * time})
    assert lanerun.ring_drift(falling, "x", 3e-9, 13e-9) == pytest.approx(-0.5e15, rel=0.02)


def test_common_mode_of_the_detector_output():
    time = np.linspace(0, 3e-9, 601)
    data = raw.Vectors({"time": time, "v(x.pdo_p)": 0.80 + 0.05 * np.sin(3e10 * time),
                        "v(x.pdo_n)": 0.70 - 0.05 * np.sin(3e10 * time) + 0.1 * (time > 2e-9)})
    assert lanerun.common_mode(data, "x", 0.0, 2e-9) == pytest.approx(0.75, abs=1e-3)
    assert lanerun.common_mode(data, "x", 2.05e-9, 3e-9) == pytest.approx(0.80, abs=1e-3)


RUSAGE = """Total elapsed time (seconds) = 13.225
Total analysis time (seconds) = 12.8539
Transient analysis time = 2.62921
"""


def test_analysis_cpu_splits_the_warm_up_from_the_transient():
    warm_up, transient = lanerun.analysis_cpu(RUSAGE)
    assert (warm_up, transient) == (pytest.approx(10.22469), pytest.approx(2.62921))
    with pytest.raises(spice.SimulationError):
        lanerun.analysis_cpu(RUSAGE.replace("Transient analysis", "AC analysis"))


def isi_wave(bits, main=0.1, h1=0.05, step=1e-12, edge=20):
    """NRZ at the latch inputs with a first post-cursor: bit k sits at main s_k + h1 s_k-1
    (s = +-1), centred at (k + 0.5) UI."""
    signs = 2 * np.array(bits, float) - 1
    levels = main * signs + h1 * np.concatenate(([signs[0]], signs[:-1]))
    time = np.arange(0, (len(bits) + 2) * UI, step)
    index = np.clip((time // UI).astype(int), 0, len(bits) - 1)
    return time, np.convolve(levels[index], np.ones(edge) / edge, mode="same")


def test_eye_scan_applies_h1_against_the_previous_bit():
    bits = prbs.prbs7(200)
    time, wave = isi_wave(bits)
    instants = (np.arange(30, 150) + 0.5) * UI
    offsets, heights = lanerun.eye_scan(time, wave, instants, bits, 30, (0.05, -0.05))
    middle = np.argmin(abs(offsets))
    # h1 taken out leaves twice the main cursor; without it the eye loses twice h1
    assert heights[middle] == pytest.approx(200.0, abs=0.5)
    assert lanerun.eye_scan(time, wave, instants, bits, 30, (0.0, 0.0))[1][middle] == pytest.approx(100.0, abs=0.5)
    assert lanerun.eye_centre(offsets, heights) == pytest.approx(0.0, abs=2e-12)
    # a post-cursor of the other sign closes the eye with the same h1
    time, wave = isi_wave(bits, h1=-0.05)
    assert lanerun.eye_scan(time, wave, instants, bits, 30, (0.05, -0.05))[1][middle] == pytest.approx(0.0, abs=0.5)
    # and opens again with the latches swapped by the sign
    assert lanerun.eye_scan(time, wave, instants, bits, 30, (-0.05, 0.05))[1][middle] == pytest.approx(200.0, abs=0.5)


def bus_run(words, launch, period=3.2e-9, vdd=1.2, step=5e-12, edge=100e-12):
    """clk4 and the 32 bus lines: word k is launched `launch` (a share of the clk4 period)
    after clk4's k-th rising edge at (k + 1) period."""
    stop = (len(words) + 2) * period
    time = np.arange(0, stop, step)
    ramp = np.ones(int(edge / step)) / int(edge / step)

    def smooth(levels):
        padded = np.concatenate((np.full(ramp.size, levels[0]), levels, np.full(ramp.size, levels[-1])))
        return np.convolve(padded, ramp, mode="same")[ramp.size:-ramp.size]

    clock = vdd * (np.mod(time, period) < period / 2)
    data = {"time": time, "v(clk4)": smooth(clock)}
    index = np.clip(np.floor(time / period - 1 - launch).astype(int), 0, len(words) - 1)
    for line in range(32):
        levels = vdd * np.array([(word >> line) & 1 for word in words], float)
        data[f"v(bus{line})"] = smooth(levels[index])
    return raw.Vectors(data)


@pytest.mark.parametrize("launch", [0.3, 0.9])
def test_bus_is_sampled_away_from_its_transitions(launch):
    bits = prbs.prbs7(32 * 12, 0x21)
    words = [sum(bit << line for line, bit in enumerate(bits[32 * k:32 * k + 32])) for k in range(12)]
    data = bus_run(words, launch)
    instants, found = lanerun.bus_bits(data, 1.2)
    clock = np.arange(1, 14) * 3.2e-9
    phase = np.mod(instants - clock[0], 3.2e-9) / 3.2e-9
    assert phase == pytest.approx(np.full(len(instants), np.mod(launch + 0.5, 1.0)), abs=0.01)
    # every word seen is one that was sent, each once and in order
    first = words.index(found[1])
    assert found[1:-1] == words[first:first + len(found) - 2]


def test_bus_with_a_missing_line_fails():
    bits = prbs.prbs7(32 * 6, 0x21)
    words = [sum(bit << line for line, bit in enumerate(bits[32 * k:32 * k + 32])) for k in range(6)]
    data = bus_run(words, 0.3)
    del data["v(bus17)"]
    with pytest.raises(spice.SimulationError):
        lanerun.bus_bits(data, 1.2)
    with pytest.raises(spice.SimulationError):
        lanerun.bus_bits(raw.Vectors({"time": data["time"]}), 1.2)


def test_lead_times_and_their_circular_mean():
    starts = np.arange(10) * UI
    ends = starts + 30e-12
    assert lanerun.lead_times(starts, ends, UI) == pytest.approx(np.full(10, 30e-12))
    # ends just before the starts lead by almost a period
    assert lanerun.lead_times(starts, starts - 1e-12, UI) == pytest.approx(np.full(9, 99e-12))
    wrapped = lanerun.circular_mean([99e-12, 1e-12], UI)
    assert min(wrapped, UI - wrapped) < 1e-15
    assert lanerun.circular_mean([20e-12, 40e-12], UI) == pytest.approx(30e-12)


def locked_lane(lock_ns=None, stop=70e-9, step=1e-12):
    """Latch inputs carrying PRBS7 and a latch clock 50 ps after the bit boundaries, walking
    4 ps a pattern period until lock_ns, under lane_core's probe names."""
    time = np.arange(0, stop, step)
    bits = np.array(prbs.prbs7(int(stop / UI) + 2))
    level = 2.0 * bits[(time // UI).astype(int)] - 1
    data = np.convolve(level, np.ones(20) / 20, mode="same") * 0.1
    walk = 0 if lock_ns is None else 4e-12 * np.minimum(time - lock_ns * 1e-9, 0) / lanerun.PATTERN
    clock = np.sin(2 * np.pi * (time - 50e-12 - walk) / UI)
    return raw.Vectors({"time": time, "v(x.fe_p)": data / 2, "v(x.fe_n)": -data / 2,
                        "v(x.xdfe.cka_p)": clock / 2, "v(x.xdfe.cka_n)": -clock / 2})


def test_lane_sampling_phase_settles_over_whole_pattern_periods():
    closing = 10e-9
    assert closing <= lanerun.phase_settled(locked_lane(), "x", closing) < closing + 2 * UI
    assert abs(lanerun.phase_settled(locked_lane(40.0), "x", closing) - 40e-9) <= lanerun.PATTERN
    assert lanerun.phase_settled(locked_lane(90.0), "x", closing) == np.inf


class Corner:
    vdd = 1.2
    vcc = 2.5


def lane_data(bits, delay_ps, stop=60e-9, step=1e-12, latency=5, main=0.1, h1=0.05, pulse_at=40e-9):
    """A settled lane seen through its probes: latch inputs with first-tap ISI whose bit k
    leaves the transmitter at START_NS + delay_ps + k UI and arrives `latency` bits later, the
    latch clock 25 ps ahead of the bit centres, the switch gates 50 ps behind the latch inputs, a
    PRBS7 bus on clk4, vvcc feeding 20 mA and vvdd 10 mA with 50 mA more for 2 ns from pulse_at."""
    time = np.arange(0, stop, step)
    origin = lanerun.START_NS * 1e-9 + delay_ps * 1e-12 + latency * UI
    signs = 2 * np.array(bits, float) - 1
    levels = main * signs + h1 * np.concatenate(([signs[0]], signs[:-1]))

    def wave(shift):
        index = np.clip(((time - origin - shift) // UI).astype(int), 0, len(bits) - 1)
        return np.convolve(levels[index], np.ones(20) / 20, mode="same")

    fe, gate = wave(0.0), wave(50e-12)
    clock = np.sin(2 * np.pi * (time - origin - 25e-12) / UI)
    count = int(stop / 3.2e-9) + 2
    words = prbs.prbs7(32 * count, 0x3C)
    data = bus_run([sum(bit << line for line, bit in enumerate(words[32 * k:32 * k + 32])) for k in range(count)], 0.3)
    data = {name: np.interp(time, data["time"], values) for name, values in data.items() if name != "time"}
    pulse = (time > pulse_at + step / 2) & (time < pulse_at + 2e-9 + step / 2)
    data |= {"time": time, "i(vvcc)": np.full(time.size, -20e-3), "i(vvdd)": np.where(pulse, -60e-3, -10e-3)}
    for name, values in (("fe", fe), ("xpd.phase", gate), ("xdfe.cka", clock)):
        positive, negative = ("_a", "_b") if name == "xpd.phase" else ("_p", "_n")
        data[f"v(xlane.xcore.{name}{positive})"] = values / 2
        data[f"v(xlane.xcore.{name}{negative})"] = -values / 2
    return raw.Vectors(data)


def test_lane_analysis_of_a_known_run():
    bits = prbs.prbs7(700, lanerun.SEED)
    found = {"transmitter_delay_ps": 30.0, "threshold_a_mv": 50.0, "threshold_b_mv": -50.0}
    closing = lanerun.CLOSE_NS * 1e-9
    data = lane_data(bits, found["transmitter_delay_ps"], stop=closing + 50e-9, pulse_at=closing + 20e-9)
    figures = lanerun.analyse(Corner(), found, bits, data)
    settled = lanerun.CLOSE_NS * 1e-9 + figures["settled_ns"] * 1e-9
    assert 0 <= figures["settled_ns"] < 1.0

    # h1 of 20 x 2.5 mV cancels the 50 mV post-cursor, leaving twice the 100 mV main cursor;
    # the clock samples 25 ps ahead of the bit centres
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["sample_offset_ps"] == pytest.approx(-25.0, abs=1.0)
    assert figures["d_pd_ps"] == pytest.approx(50.0, abs=1.0)

    # 50 mW from vcc and 12 mW from vdd a bit, and 120 pJ more from vdd over the bits counted
    count = int((data["time"][-1] - settled) / UI)
    assert figures["energy_pj_per_bit"] == pytest.approx(6.2 + 120.0 / count, rel=1e-4)
    assert 450 < count <= 500

    # the bus carries PRBS7 without an error once the pipeline has passed
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] >= 32 * 10


SMALL_NETLIST = """
.subckt pair in out vcc gnd
xq1 out in tail gnd npn13G2 Nx=1
xr1 vcc out gnd rppd w=1u l=2u m=1 b=0
.ends
.subckt stage in out vcc gnd
xa in mid vcc gnd pair
xb mid out vcc gnd pair
c1 mid gnd 5f
.ends
"""


def test_deck_nets_name_nets_and_thermal_nets_down_the_hierarchy():
    nets, devices = lanedeck.deck_nets(SMALL_NETLIST, "xs in out vcc 0 stage\nr9 out 0 1k")
    assert devices == ["xs.xa.xq1", "xs.xb.xq1"]
    assert {"in", "out", "vcc", "xs.mid", "xs.xa.tail", "xs.xb.tail", "xs.xa.xq1.t", "xs.xb.xq1.t"} <= nets
    assert "xs.xq1.t" not in nets and "xs.xa.xq2.t" not in nets


def test_held_start_switches_each_net_onto_its_source():
    text = lanedeck.held_start({"xs.xb.xq1.t": 10.4148, "xs.xa.xq1.t": 5.25}, {"xs.xa.xq1.t", "xs.xb.xq1.t"})
    assert text.split("\n") == [
        "vhold hold 0 pwl(0 1 10p 0)", ".model start_hold sw vt=0.5 vh=0 ron=1 roff=1e12",
        "vstart0 start0 0 5.25", "shold0 start0 xs.xa.xq1.t hold 0 start_hold",
        "vstart1 start1 0 10.4148", "shold1 start1 xs.xb.xq1.t hold 0 start_hold"]


def test_held_start_refuses_a_missing_net_or_value():
    nets, _ = lanedeck.deck_nets(SMALL_NETLIST, "xs in out vcc 0 stage")
    with pytest.raises(spice.SimulationError, match="xs.xc.xq1.t"):
        lanedeck.held_start({"xs.xa.xq1.t": 5.0, "xs.xc.xq1.t": 5.0}, nets)
    for bad in (float("nan"), None, "5", True):
        with pytest.raises(spice.SimulationError):
            lanedeck.held_start({"xs.xa.xq1.t": bad}, nets)
    with pytest.raises(spice.SimulationError):
        lanedeck.held_start({}, nets)


def gate_and_pair(delay_s, period=100e-12, stop=6e-9, step=0.5e-12, drift=0.0):
    """Gate crossings every other UI (a 1010 pattern) and the pair's I phase rising delay_s
    after each UI boundary, plus drift (s/s) times the time."""
    time = np.arange(0, stop, step)
    gate = np.sin(np.pi * time / period + 0.3)
    pair = np.sin(2 * np.pi * (time - delay_s - drift * time) / period)
    return {"time": time, "v(x.xpd.phase_a)": gate / 2, "v(x.xpd.phase_b)": -gate / 2,
            "v(x.lo_p)": pair / 2, "v(x.lo_n)": -pair / 2}


def test_pair_delay_known_answer():
    # the gate crosses where pi t / T + 0.3 = k pi, 9.55 ps before each UI boundary
    offset = 0.3 / np.pi * 100e-12
    for delay in (38e-12, 93.5e-12, 5e-12):
        found = lanerun.pair_delay(gate_and_pair(delay), "x", 1e-9, 5e-9, 100e-12, 3e-9)
        assert found == pytest.approx(np.mod(delay + offset, 100e-12), abs=0.2e-12)
    with pytest.raises(spice.SimulationError):
        lanerun.pair_delay(gate_and_pair(38e-12), "x", 5.5e-9, 5.9e-9, 100e-12, 5.7e-9)


def test_pair_delay_follows_a_drifting_ring_to_its_time():
    # 2 ps/ns later each ns, read at 1 ns from a window that is all after it, across a wrap
    offset = 0.3 / np.pi * 100e-12
    data = gate_and_pair(80e-12, drift=2e-3, stop=12e-9)
    found = lanerun.pair_delay(data, "x", 2e-9, 10e-9, 100e-12, 1e-9)
    assert found == pytest.approx(np.mod(80e-12 + offset + 2e-12, 100e-12), abs=0.3e-12)
    later = lanerun.pair_delay(data, "x", 2e-9, 10e-9, 100e-12, 9e-9)
    assert later == pytest.approx(np.mod(80e-12 + offset + 18e-12, 100e-12), abs=0.3e-12)


def test_placement_delays_the_data_onto_the_lock_point():
    # a late pair crossing is brought back by sending the data later
    assert lanerun.placement(93.5, 38.0) == pytest.approx(55.5)
    # and an early one by sending them almost a UI later
    assert lanerun.placement(20.0, 38.0) == pytest.approx(82.0)
    assert lanerun.placement(38.0, 38.0) == pytest.approx(0.0)
    for bad in (float("nan"), None, "38"):
        with pytest.raises(ValueError):
            lanerun.placement(bad, 38.0)
        with pytest.raises(ValueError):
            lanerun.placement(38.0, bad)


def test_phase_table_unwraps_against_its_first_point():
    # an inverting path starts near -180 degrees and wraps to +170 as its phase falls
    table = blocks.phase_table((1, 10, 100, 1000), (-179.0, 170.0, 166.0, 121.0))
    assert [frequency for frequency, _ in table] == [1e6, 1e7, 1e8, 1e9]
    assert [phase for _, phase in table] == pytest.approx([0.0, -11.0, -15.0, -60.0])
    # a path that starts at zero keeps its own phases
    plain = blocks.phase_table((1, 100), (0.0, -34.2))
    assert plain[1][1] == pytest.approx(-34.2)


@pytest.mark.parametrize("phases", [(0.0, float("nan")), (0.0,), (0.0, -10.0, -20.0)])
def test_phase_table_refuses_garbled_phases(phases):
    with pytest.raises(spice.SimulationError):
        blocks.phase_table((1, 10), phases)


def test_h1_sign_follows_h1_5_in_the_codes():
    assert lanedeck.CODES[lanedeck.CODES.index("h1_5") + 1] == "h1_sign"
    assert lanedeck.code_levels(32, 32, 5, 70, 0, 0, h1_sign=1)["h1_sign"] == 1
    assert lanedeck.code_levels(32, 32, 5, 70, 0, 0)["h1_sign"] == 0
    with pytest.raises(ValueError):
        lanedeck.code_levels(32, 32, 5, 70, 0, 0, h1_sign=2)


def test_channel_from_the_environment(monkeypatch):
    monkeypatch.delenv("LANE_CHANNEL", raising=False)
    assert "xchannel tx_p tx_n rx_p rx_n 0 channel\n" in lanedeck.transmitter([0, 1], 0.5) + "\n"
    assert lanedeck.channel_includes() == ".include spice/channel.sp"
    monkeypatch.setenv("LANE_CHANNEL", "short")
    assert lanedeck.transmitter([0, 1], 0.5).endswith("0 channel_short")
    assert "tests/cases/channel_short.sp" in lanedeck.channel_includes()
    assert (spice.ROOT / "tests" / "cases" / "channel_short.sp").is_file()
    monkeypatch.setenv("LANE_CHANNEL", "shrot")
    with pytest.raises(spice.SimulationError):
        lanedeck.channel_includes()
