import json
import math
import types

import numpy as np
import pytest

from rxlane import lanedeck, prbs, raw, slip, spice

PERIOD = 100e-12
PREFIX = "xcore"
FIRST_PAIR = 7e-12
FIRST_EDGE = 3e-12


def slipping(rate, lag, zero=38e-12, amplitude=0.1, offset=0.0, stop=40e-9, step=1e-12):
    """lane_core's probes with the data slipping past the ring: rising I crossings at the
    pair every PERIOD, data edges at the switch gates where the PRBS7 bits change, one bit
    every PERIOD / (1 + rate), and a detector output that is the sine of the delay from a
    data edge to the next I crossing, lag late. That delay is FIRST_PAIR - FIRST_EDGE +
    rate (t - FIRST_EDGE), modulo PERIOD."""
    ui = PERIOD / (1 + rate)
    time = np.arange(0, stop + step / 2, step)
    pair = np.sin(2 * np.pi * (time - FIRST_PAIR) / PERIOD)
    ring = np.sin(2 * np.pi * (time - FIRST_PAIR + 20e-12) / PERIOD)
    bits = prbs.prbs7(int(stop / ui) + 2)
    corners, level = [(0.0, 2 * bits[0] - 1)], 2 * bits[0] - 1
    for number in range(1, len(bits)):
        if bits[number] != bits[number - 1]:
            at = FIRST_EDGE + number * ui
            corners += [(at - 10e-12, level), (at + 10e-12, -level)]
            level = -level
    corners.append((stop + 1e-9, level))
    gate = np.interp(time, *zip(*corners))
    delay = np.mod(FIRST_PAIR - FIRST_EDGE + rate * (time - lag - FIRST_EDGE), PERIOD)
    output = offset + amplitude * np.sin(2 * np.pi * (delay - zero) / PERIOD)
    return {"time": time, f"v({PREFIX}.ring_i_p)": ring, f"v({PREFIX}.ring_i_n)": -ring,
            f"v({PREFIX}.lo_p)": pair, f"v({PREFIX}.lo_n)": -pair,
            f"v({PREFIX}.xpd.phase_a)": gate / 2, f"v({PREFIX}.xpd.phase_b)": -gate / 2,
            f"v({PREFIX}.pdo_p)": 0.8 + output / 2, f"v({PREFIX}.pdo_n)": 0.8 - output / 2}


def slope_at_zero(amplitude=0.1, offset=0.0):
    return amplitude * 2 * math.pi / PERIOD * math.cos(math.asin(offset / amplitude))


def pair_of_runs(lag, **shape):
    slower = slip.read_run(slipping(-0.005, lag, **shape), PREFIX, 2e-9, 38e-9)
    faster = slip.read_run(slipping(0.005, lag, **shape), PREFIX, 2e-9, 38e-9)
    return slower, faster


def test_one_run_reads_its_rate_zero_and_slope():
    found = slip.read_run(slipping(0.005, 0.0), PREFIX, 2e-9, 38e-9)
    assert found["rate"] == pytest.approx(0.005, rel=1e-3)
    assert found["zero_s"] == pytest.approx(38e-12, abs=0.1e-12)
    assert found["slope_v_per_s"] == pytest.approx(slope_at_zero(), rel=0.01)
    assert found["period_s"] == pytest.approx(PERIOD, rel=1e-6)
    assert 150 < found["edges"] < 200
    assert found["peak_v"] == pytest.approx(0.1, rel=0.01)


def test_lag_shifts_the_zero_with_the_slip():
    # 0.4 ns at +-0.5 % moves the zero by +-2 ps
    slower, faster = pair_of_runs(0.4e-9)
    assert slower["zero_s"] == pytest.approx(36e-12, abs=0.15e-12)
    assert faster["zero_s"] == pytest.approx(40e-12, abs=0.15e-12)
    found = slip.figures(slower, faster)
    assert found["slip_lag_ns"] == pytest.approx(0.4, abs=0.02)
    assert found["slip_zero_ps"] == pytest.approx(38.0, abs=0.1)
    assert found["slip_slower_rate_ps_per_ns"] == pytest.approx(-5.0, rel=1e-3)
    assert found["slip_faster_rate_ps_per_ns"] == pytest.approx(5.0, rel=1e-3)


def test_a_lead_reads_as_a_negative_lag():
    found = slip.figures(*pair_of_runs(-0.3e-9))
    assert found["slip_lag_ns"] == pytest.approx(-0.3, abs=0.02)
    assert found["slip_zero_ps"] == pytest.approx(38.0, abs=0.1)


def test_a_pattern_term_moves_the_zero_alike_in_both_directions():
    # an offset of half the amplitude moves the zero by asin(0.5) / 2 pi of a period, 8.33 ps earlier
    found = slip.figures(*pair_of_runs(0.0, offset=0.05))
    assert found["slip_lag_ns"] == pytest.approx(0.0, abs=0.02)
    assert found["slip_zero_ps"] == pytest.approx(38.0 - 100 / 12, abs=0.15)
    assert found["slip_faster_slope_mv_per_ps"] == pytest.approx(slope_at_zero(offset=0.05) * 1e-9, rel=0.01)
    assert found["slip_slower_zero_ps"] == pytest.approx(found["slip_faster_zero_ps"], abs=0.1)


def test_the_zero_wraps_about_the_period():
    found = slip.figures(*pair_of_runs(0.4e-9, zero=99e-12))
    assert found["slip_lag_ns"] == pytest.approx(0.4, abs=0.02)
    assert math.remainder(found["slip_zero_ps"] - 99.0, 100.0) == pytest.approx(0.0, abs=0.1)


def test_an_inverted_detector_fails():
    data = slipping(0.005, 0.0)
    data[f"v({PREFIX}.pdo_p)"], data[f"v({PREFIX}.pdo_n)"] = data[f"v({PREFIX}.pdo_n)"], data[f"v({PREFIX}.pdo_p)"]
    found = slip.read_run(data, PREFIX, 2e-9, 38e-9)
    # the rising zero of the inverted curve lies half a period away
    assert math.remainder(found["zero_s"] - 88e-12, PERIOD) == pytest.approx(0.0, abs=0.1e-12)


def test_runs_slipping_the_same_way_fail():
    with pytest.raises(slip.SlipError):
        slip.separate((0.005, 40e-12), (0.003, 38e-12), PERIOD)


def test_separate_known_answer():
    # zeros 41 and 37 ps at +0.6 % and -0.4 %: lag 4 ps / 1 % = 0.4 ns, zero 41 - 2.4 = 38.6 ps
    lag, zero = slip.separate((0.006, 41e-12), (-0.004, 37e-12), PERIOD)
    assert lag == pytest.approx(0.4e-9)
    assert zero == pytest.approx(38.6e-12)
    lag, _ = slip.separate((-0.004, 37e-12), (0.006, 41e-12), PERIOD)
    assert lag == pytest.approx(0.4e-9)


def test_an_output_that_never_crosses_fails():
    with pytest.raises(slip.SlipError):
        slip.read_run(slipping(0.005, 0.0, offset=0.2), PREFIX, 2e-9, 38e-9)


def test_a_flat_output_fails():
    data = slipping(0.005, 0.0)
    data[f"v({PREFIX}.pdo_p)"] = data[f"v({PREFIX}.pdo_n)"].copy()
    with pytest.raises(slip.SlipError):
        slip.read_run(data, PREFIX, 2e-9, 38e-9)


def test_a_short_window_fails():
    with pytest.raises(slip.SlipError):
        slip.read_run(slipping(0.005, 0.0), PREFIX, 2e-9, 3e-9)


def test_a_garbled_output_fails():
    data = slipping(0.005, 0.0)
    data[f"v({PREFIX}.pdo_p)"][20000] = float("nan")
    with pytest.raises(slip.SlipError):
        slip.read_run(data, PREFIX, 2e-9, 38e-9)


def test_a_missing_probe_fails():
    data = slipping(0.005, 0.0)
    del data[f"v({PREFIX}.pdo_n)"]
    with pytest.raises(KeyError):
        slip.read_run(data, PREFIX, 2e-9, 38e-9)


def test_smoothing_is_a_centred_mean():
    time = np.linspace(0, 10e-9, 10001)
    ramp = time * 1e8
    assert slip.smoothed(time, ramp, [5e-9]) == pytest.approx([0.5], rel=1e-9)
    with pytest.raises(slip.SlipError):
        slip.smoothed(time, ramp, [0.1e-9])


def test_bit_time_is_restored():
    with slip.bit_time(99.5):
        assert lanedeck.UI_PS == 99.5
    assert lanedeck.UI_PS == 100.0


def test_data_bit_time_either_side_of_the_ring():
    assert slip.data_bit_time(10e9, -1) == pytest.approx(100.502513, abs=1e-6)
    assert slip.data_bit_time(10e9, 1) == pytest.approx(99.502488, abs=1e-6)
    assert slip.data_bit_time(9.95e9, 1) == pytest.approx(1e12 / (9.95e9 * 1.005), rel=1e-12)
    for ring in (float("nan"), 0.0, -10e9, "10e9", None, True):
        with pytest.raises(slip.SlipError):
            slip.data_bit_time(ring, 1)
    for sign in (0, 2, -0.5):
        with pytest.raises(slip.SlipError):
            slip.data_bit_time(10e9, sign)


WARM_LOG = """
thermal_device xcore.xring.xqa1
        rth                 11352
        cth                 1e-12

thermal_device xcore.xctle.xq1a
        rth                  3260
        cth               1.6e-12
"""
WARM_DEVICES = ["xcore.xring.xqa1", "xcore.xctle.xq1a"]


def warm_run():
    """open_warm's saved vectors: a ring at 10.1 GHz up to 2 ns and 9.97 GHz after, thermal
    nets warming towards 10 K and 4 K, and detector nets that settle at 2 ns."""
    time = np.arange(0, 4e-9 + 0.1e-12, 0.25e-12)
    phase = 2 * np.pi * np.where(time < 2e-9, 10.1e9 * time, 10.1e9 * 2e-9 + 9.97e9 * (time - 2e-9))
    late = time >= 2e-9
    saves, groups = slip.warm_saves()
    data = {"time": time, "v(xcore.ring_i_p)": np.sin(phase) / 2, "v(xcore.ring_i_n)": -np.sin(phase) / 2,
            "v(xcore.xring.xqa1.t)": 10.0 - 5.0 * np.exp(-time / 11.352e-9),
            "v(xcore.xctle.xq1a.t)": 4.0 - 3.0 * np.exp(-time / 5.2163e-9),
            "v(xcore.xpdconv.trip)": np.where(late, 0.6, 0.9),
            "v(xcore.pdo_p)": np.where(late, 0.6 + 0.05 * np.sin(2 * np.pi * 5e9 * time), 0.8),
            "v(xcore.pdo_n)": np.where(late, 0.56, 0.8),
            "v(xcore.xshift.bias)": np.where(late, 1.3, 1.2), "v(vbn_core)": np.where(late, 0.44046, 0.43)}
    for name in saves:
        data.setdefault(name, 0 * time)
    return raw.Vectors(data), groups


def test_warm_reading_takes_the_holds_and_the_ring_from_the_late_window():
    data, groups = warm_run()
    holds, ring = slip.warm_reading(WARM_LOG, data, WARM_DEVICES, groups)
    assert ring == pytest.approx(9.97e9, rel=2e-4)
    assert holds["xcore.xring.xqa1.t"] == pytest.approx(10.0, abs=0.05)
    assert holds["xcore.xctle.xq1a.t"] == pytest.approx(4.0, abs=0.05)
    assert holds["xcore.pdd_p"] == holds["xcore.pdd_n"] == holds["xcore.xpdconv.trip"] == pytest.approx(0.6, abs=1e-3)
    assert holds["xcore.pdo_p"] == holds["xcore.pdo_n"] == pytest.approx(0.58, abs=1e-3)
    assert holds["xcore.xshift.bias"] == pytest.approx(1.3, abs=1e-3)
    assert holds["vbn_core"] == pytest.approx(0.44046, abs=1e-5)
    assert len(holds) == 9


def test_warm_reading_of_a_broken_run_fails():
    data, groups = warm_run()
    with pytest.raises(spice.SimulationError):
        slip.warm_reading(WARM_LOG.replace("3260", "garbled"), data, WARM_DEVICES, groups)
    data["v(xcore.ring_i_p)"][-100] = float("nan")
    with pytest.raises(spice.SimulationError):
        slip.warm_reading(WARM_LOG, data, WARM_DEVICES, groups)
    data, groups = warm_run()
    del data["v(vbn_core)"]
    with pytest.raises(spice.SimulationError):
        slip.warm_reading(WARM_LOG, data, WARM_DEVICES, groups)


class RunRecord:
    """Stand-ins for the context and the lane run of one slip direction."""

    def __init__(self, rate):
        self.rate, self.decks = rate, []

    def context(self, corner, folder):
        self.folder = folder
        context = types.SimpleNamespace(cpu={})
        return context

    def core_deck(self, context, name, found, bits, quadrant, delay, holds, saves, stop_ns, queries=False):
        self.decks.append({"ui_ps": lanedeck.UI_PS, "holds": holds, "stop_ns": stop_ns, "codes": (quadrant, delay),
                           "saves": saves, "bits": len(bits)})
        return "deck", ["xcore.xq1"]

    def run_deck(self, context, name, title, body):
        context.cpu[name] = (90.0, 1.0)
        return "log", raw.Vectors(slipping(self.rate, 0.0))


def test_one_direction_builds_its_deck_at_the_offset_bit_time(monkeypatch, tmp_path):
    record = RunRecord(-0.005)
    monkeypatch.setattr(slip, "Context", record.context)
    monkeypatch.setattr(slip.lanerun, "core_deck", record.core_deck)
    monkeypatch.setattr(slip.lanerun, "run_deck", record.run_deck)
    holds = {"xcore.xq1.t": 10.0}
    found = slip.one_direction("tt", tmp_path, "slip_slower", {}, holds, 10e9, -1)
    assert record.folder == tmp_path / "slip_slower"
    [deck] = record.decks
    assert deck["ui_ps"] == pytest.approx(100.502513, abs=1e-6)
    assert lanedeck.UI_PS == 100.0
    assert deck["holds"] is holds and deck["stop_ns"] == slip.STOP_NS and deck["codes"] == (0, 0)
    assert "v(xcore.pdo_p)" in deck["saves"] and deck["bits"] >= slip.STOP_NS * 1e3 / 100.5
    assert found["ui_ps"] == deck["ui_ps"] and found["cpu_minutes"] == pytest.approx(1.5)
    assert found["rate"] == pytest.approx(-0.005, rel=1e-3)


def test_a_run_that_slips_too_little_fails_with_its_name_and_rate(monkeypatch, tmp_path):
    # 1.3 ps/ns over the window moves the delay by less than half a period, past no rising zero
    record = RunRecord(-0.0013)
    monkeypatch.setattr(slip, "Context", record.context)
    monkeypatch.setattr(slip.lanerun, "core_deck", record.core_deck)
    monkeypatch.setattr(slip.lanerun, "run_deck", record.run_deck)
    with pytest.raises(slip.SlipError, match=r"^slip_slower: .* slipping -1.3 ps/ns past a ring of 10.0000 GHz"):
        slip.one_direction("tt", tmp_path, "slip_slower", {}, {"xcore.xq1.t": 10.0}, 10e9, -1)


def test_held_ring_reads_the_last_2_ns():
    data, _ = warm_run()
    assert slip.held_ring(data) == pytest.approx(9.97e9, rel=2e-4)
    assert slip.held_ring(data, 2.0) == pytest.approx(10.1e9, rel=2e-4)


def test_held_ring_of_a_broken_run_fails():
    data, _ = warm_run()
    short = raw.Vectors({name: values[data["time"] < 3e-9] for name, values in data.items()})
    with pytest.raises(slip.SlipError, match="stopped before 4 ns"):
        slip.held_ring(short)
    data["v(xcore.ring_i_n)"][-100] = float("nan")
    with pytest.raises(spice.SimulationError):
        slip.held_ring(data)
    data, _ = warm_run()
    del data["v(xcore.ring_i_p)"]
    with pytest.raises(spice.SimulationError):
        slip.held_ring(data)


def test_held_run_starts_from_the_holds_at_the_bit_rate(monkeypatch, tmp_path):
    record = RunRecord(0.0)
    monkeypatch.setattr(slip, "Context", record.context)
    monkeypatch.setattr(slip.lanerun, "core_deck", record.core_deck)
    monkeypatch.setattr(slip.lanerun, "run_deck", lambda context, name, title, body: (
        record.run_deck(context, name, title, body)[0], warm_run()[0]))
    holds = {"xcore.xq1.t": 10.0}
    ring, minutes = slip.held_run("tt", tmp_path, {}, holds)
    assert record.folder == tmp_path / "open_held"
    [deck] = record.decks
    assert deck["ui_ps"] == 100.0 and deck["holds"] is holds and deck["stop_ns"] == slip.HELD_NS
    assert deck["codes"] == (0, 0) and deck["bits"] >= slip.HELD_NS * 10
    assert ring == pytest.approx(9.97e9, rel=2e-4) and minutes == pytest.approx(1.5)


class MainRecord:
    """Stand-ins for the runs of main: open_warm's ring at 10.0419 GHz, the held ring at
    10.0042 GHz, and slip runs read from the synthetic waveforms."""

    def __init__(self, folder, held_fails=False):
        self.folder, self.held_fails, self.offsets = folder, held_fails, []

    def context(self, corner, folder):
        return types.SimpleNamespace(folder=self.folder, cpu={"open_warm": (120.0, 1.0)})

    def warm_start(self, context, found):
        return {"xcore.xq1.t": 10.0}, 10.0419e9

    def held_run(self, corner, folder, found, holds):
        if self.held_fails:
            raise slip.SlipError("open_held: the held run stopped before 4 ns")
        return 10.0042e9, 0.5

    def both_directions(self, corner, folder, found, holds, ring_hz):
        self.offsets.append(ring_hz)
        slower, faster = pair_of_runs(0.0)
        extra = {"ui_ps": 100.0, "cpu_minutes": 1.0}
        return {"slower": slower | extra, "faster": faster | extra}, []


def stand_in(monkeypatch, record):
    monkeypatch.setattr(slip, "Context", record.context)
    monkeypatch.setattr(slip, "warm_start", record.warm_start)
    monkeypatch.setattr(slip, "held_run", record.held_run)
    monkeypatch.setattr(slip, "both_directions", record.both_directions)


def test_main_offsets_the_data_from_the_held_ring(monkeypatch, tmp_path):
    record = MainRecord(tmp_path)
    stand_in(monkeypatch, record)
    assert slip.main(["--band", "70", "--dir", str(tmp_path)]) == 0
    assert record.offsets == [10.0042e9]
    result = json.loads((tmp_path / "slip.json").read_text())
    assert result["held_ring_ghz"] == pytest.approx(10.0042) and result["warm_ring_ghz"] == pytest.approx(10.0419)
    assert result["slip_lag_ns"] == pytest.approx(0.0, abs=0.02)


def test_main_stops_when_the_held_run_fails(monkeypatch, tmp_path, capsys):
    record = MainRecord(tmp_path, held_fails=True)
    stand_in(monkeypatch, record)
    assert slip.main(["--band", "70", "--dir", str(tmp_path)]) == 1
    assert record.offsets == []
    assert "error: open_held" in capsys.readouterr().out
