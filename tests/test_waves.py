import numpy as np
import pytest

from rxlane import prbs, spice, waves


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


def test_cycle_rate_counts_the_edges_inside_the_window():
    edges = np.arange(0, 40) * 100e-12
    assert waves.cycle_rate(edges, 0.5e-9, 3.5e-9) == pytest.approx(10e9, rel=1e-9)
    slower = np.concatenate([edges[:20], edges[19] + np.arange(1, 21) * 125e-12])
    assert waves.cycle_rate(slower, 2.0e-9, 5e-9) == pytest.approx(8e9, rel=1e-9)
    assert waves.cycle_rate(slower, 0.0, 1.95e-9) == pytest.approx(10e9, rel=1e-9)
    with pytest.raises(waves.WaveError):
        waves.cycle_rate(edges, 3.2e-9, 4e-9)
    with pytest.raises(waves.WaveError):
        waves.cycle_rate(["early", "late"], 0.0, 1.0)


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


UI = 100e-12
PERIOD = 127 * UI


def pattern_edges(periods, skew_ps=2.0):
    """Data edges of PRBS7 at 10 Gb/s, each late by skew_ps after a run of three bits or more,
    as ISI moves them."""
    bits = prbs.prbs7(127 * periods + 1)
    edges = []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            run = 1
            while index - run - 1 >= 0 and bits[index - run - 1] == bits[index - 1]:
                run += 1
            edges.append(index * UI + (skew_ps * 1e-12 if run >= 3 else 0.0))
    return np.array(edges)


def clock_edges(stop, phase):
    """Rising clock edges at the bit rate, each delayed by phase(t) after the bit boundary."""
    grid = np.arange(0, stop, UI)
    return grid + phase(grid)


def ripple(time):
    """Pattern-periodic phase wander of 4 ps, as a loop that follows the transition density."""
    return 4e-12 * np.sin(2 * np.pi * time / PERIOD) + 1.5e-12 * np.cos(6 * np.pi * time / PERIOD)


def test_period_phase_is_the_delay_from_data_to_the_next_clock_edge():
    edges = pattern_edges(4, skew_ps=0.0)
    clock = clock_edges(4 * PERIOD + 2 * UI, lambda time: 30e-12 + 0 * time)
    starts, delays, cycles = waves.period_phases(edges, clock, UI, PERIOD)
    assert len(starts) == 3
    assert delays == pytest.approx([30e-12] * 3, abs=1e-15)
    assert cycles == pytest.approx([UI] * 3)


def test_phase_near_a_whole_cycle_is_not_split():
    edges = pattern_edges(4, skew_ps=0.0)
    clock = np.arange(0, 4 * 127 + 2) * UI
    # the clock edges at the data edges alternate 0.5 ps either side of them
    at_edges = np.rint(edges / UI).astype(int)
    clock[at_edges] += np.where(np.arange(edges.size) % 2, 0.5e-12, -0.5e-12)
    _, delays, _ = waves.period_phases(edges, clock, UI, PERIOD)
    # half the data edges see the next clock edge 0.5 ps after them, half 99.5 ps after them
    assert np.all(np.minimum(delays, UI - delays) < 1e-14)


def test_locked_loop_with_pattern_ripple_settles_at_once():
    edges = pattern_edges(6)
    clock = clock_edges(6 * PERIOD + 2 * UI, lambda time: 50e-12 + ripple(time))
    found = waves.settled_phase(edges, clock, UI, PERIOD, 1e-12)
    assert found == pytest.approx(edges[0] - UI / 2)
    # the same edges judged over 4 ns windows never settle, because of the ripple
    assert waves.settled_phase(edges, clock, UI, 4e-9, 1e-12) is None


def test_drifting_phase_never_settles():
    edges = pattern_edges(6)
    # a clock 100 ppm fast walks 1.27 ps a period against the data
    clock = clock_edges(6 * PERIOD + 2 * UI, lambda time: 50e-12 - 1e-4 * time + ripple(time))
    assert waves.settled_phase(edges, clock, UI, PERIOD, 1e-12) is None


@pytest.mark.parametrize("lock_ns", [31.0, 37.0, 52.0])
def test_late_lock_is_found_within_one_period(lock_ns):
    edges = pattern_edges(8)
    lock = lock_ns * 1e-9

    def phase(time):
        return 50e-12 + ripple(time) + 4e-12 * np.minimum(time - lock, 0) / PERIOD

    clock = clock_edges(8 * PERIOD + 2 * UI, phase)
    found = waves.settled_phase(edges, clock, UI, PERIOD, 1e-12)
    assert abs(found - lock) <= PERIOD


def test_settling_counts_from_start():
    edges = pattern_edges(6)
    clock = clock_edges(6 * PERIOD + 2 * UI, lambda time: 50e-12 + ripple(time))
    found = waves.settled_phase(edges, clock, UI, PERIOD, 1e-12, start=20e-9)
    assert 20e-9 <= found < 20e-9 + 2 * UI


def test_garbled_edges_fail():
    edges = pattern_edges(4)
    clock = clock_edges(4 * PERIOD + 2 * UI, lambda time: 50e-12 + 0 * time)
    gap = np.delete(clock, 200)
    cases = [
        (np.append(edges, np.nan), clock, UI, PERIOD, 1e-12),
        (edges[::-1], clock, UI, PERIOD, 1e-12),
        (edges, clock[::-1], UI, PERIOD, 1e-12),
        (edges, [], UI, PERIOD, 1e-12),
        (None, clock, UI, PERIOD, 1e-12),
        (edges, ["x"] * 5, UI, PERIOD, 1e-12),
        (edges, gap, UI, PERIOD, 1e-12),
        (edges, clock[:300], UI, PERIOD, 1e-12),
        (edges, clock, UI, PERIOD, 0.0),
        (edges, clock, UI, PERIOD, float("nan")),
        (edges, clock, 0.0, PERIOD, 1e-12),
        (edges, clock, UI, PERIOD, 1e-12, 1e-6),
    ]
    for case in cases:
        with pytest.raises(spice.SimulationError):
            waves.settled_phase(*case)


def test_settled_rise_of_a_warming_node():
    # a node 11.35 ns slow, half way at the start, with ripple and uneven time points
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 1500), rng.uniform(0, 10e-9, 700)]))
    rise = 10.4 - 5.2 * np.exp(-time / 11.35e-9) + 0.05 * np.sin(2 * np.pi * time / 100e-12)
    assert waves.settled_rise(time, rise, 11.35e-9, 3e-9, 10e-9) == pytest.approx(10.4, abs=0.05)
    # a time constant half the node's own falls well short, one twice as long overshoots
    assert waves.settled_rise(time, rise, 5.7e-9, 3e-9, 10e-9) < 9.6
    assert waves.settled_rise(time, rise, 22.7e-9, 3e-9, 10e-9) > 11.5
    # a cooling node comes down to its value
    assert waves.settled_rise(time, 4.0 + 3.0 * np.exp(-time / 5e-9), 5e-9, 3e-9, 10e-9) == pytest.approx(4.0, abs=0.05)


def test_settled_rise_refuses_a_bad_window_or_constant():
    time = np.linspace(0, 4e-9, 400)
    with pytest.raises(waves.WaveError):
        waves.settled_rise(time, np.ones(400), 11e-9, 3.99e-9, 4e-9)
    for bad in (0.0, -1e-9, float("nan")):
        with pytest.raises(waves.WaveError):
            waves.settled_rise(time, np.ones(400), bad, 1e-9, 4e-9)
    with pytest.raises(waves.WaveError):
        waves.settled_rise(time, np.full(400, np.nan), 11e-9, 1e-9, 4e-9)
