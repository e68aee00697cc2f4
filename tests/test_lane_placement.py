import math

import numpy as np
import pytest

from rxlane import lanerun, spice

UI = 100e-12


def test_lead_times_take_the_next_end():
    starts = np.array([0.0, 100e-12, 200e-12])
    ends = np.array([30e-12, 130e-12, 260e-12, 330e-12])
    assert lanerun.lead_times(starts, ends, UI) == pytest.approx([30e-12, 30e-12, 60e-12])
    # an end before its start is never taken, and one a period or more away is left out
    assert lanerun.lead_times([50e-12], [40e-12, 170e-12], UI).size == 0


def test_circular_mean_across_the_wrap():
    assert math.remainder(lanerun.circular_mean([98e-12, 2e-12], UI), UI) == pytest.approx(0.0, abs=1e-18)
    assert lanerun.circular_mean([96e-12, 2e-12], UI) == pytest.approx(99e-12)
    assert lanerun.circular_mean([20e-12, 30e-12], UI) == pytest.approx(25e-12)
    with pytest.raises(spice.SimulationError):
        lanerun.circular_mean([], UI)


def crossing_data(delay_ring_to_pair, count=60):
    """Waveforms whose ring and pair crossings fall at known times."""
    time = np.arange(0, count * UI, 0.5e-12)
    ring = np.sin(2 * np.pi * time / UI)
    pair = np.sin(2 * np.pi * (time - delay_ring_to_pair) / UI)
    return {"time": time, "v(x.ring_i_p)": ring, "v(x.ring_i_n)": -ring, "v(x.lo_p)": pair, "v(x.lo_n)": -pair}


@pytest.mark.parametrize("ring_to_pair", [3e-12, -4e-12, 40e-12])
def test_level_shift_known_answers(ring_to_pair):
    data = crossing_data(ring_to_pair)
    assert lanerun.ring_to_pair(data, "x", 1e-9, 5e-9, UI) == pytest.approx(ring_to_pair, abs=0.2e-12)


def test_unwrapped_fills_codes_across_the_wrap():
    table = {(0, 0): 90.0, (0, 16): 10.0, (0, 31): 30.0, (1, 0): 5.0, (1, 16): 25.0, (1, 31): 40.0}
    full = lanerun.unwrapped(table)
    assert full[(0, 8)] == pytest.approx(100.0)
    assert full[(0, 31)] == pytest.approx(130.0)
    assert full[(1, 24)] == pytest.approx(33.0)
    assert len(full) == 64


def test_phase_codes_on_an_unwrapped_table():
    full = lanerun.unwrapped({(0, 0): 90.0, (0, 16): 10.0, (0, 31): 30.0})
    (quadrant, code), miss = lanerun.phase_codes(5.0, full)
    assert (quadrant, code) == (0, 12) and abs(miss) < 1.0


def test_cores_follow_the_environment(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert lanerun.cores() == 3
    monkeypatch.delenv("OMP_NUM_THREADS")
    assert lanerun.cores() == 1
    for bad in ("0", "four", ""):
        monkeypatch.setenv("OMP_NUM_THREADS", bad)
        with pytest.raises(spice.SimulationError):
            lanerun.cores()


def test_filter_voltage_sign_and_reach():
    assert lanerun.filter_voltage(9.95e9, 0.5e9) == pytest.approx(0.1)
    assert lanerun.filter_voltage(10.05e9, 0.5e9) == pytest.approx(-0.1)
    with pytest.raises(spice.SimulationError):
        lanerun.filter_voltage(9.5e9, 0.5e9)
    assert math.isclose(lanerun.filter_voltage(1e10, 0.5e9), 0.0, abs_tol=1e-12)
