import numpy as np
import pytest

from rxlane import blocks, spice

PERIOD = 100e-12
START, STOP = 1.5e-9, 3.0e-9
RING = START + 10e-12 + PERIOD * np.arange(15)


def square(time, period, delay=0.0, stop=None):
    """Differential clock of +-0.3 V with 10 ps edges, held low after stop."""
    phase = np.mod(time - delay, period) / period
    wave = 0.3 * np.clip((np.abs(phase - 0.5) - 0.25) * period / 5e-12, -1, 1) * -1
    if stop is not None:
        wave = np.where(time > stop, -0.3, wave)
    return wave


def figures(clock):
    time = np.arange(0, STOP, 0.5e-12)
    ring = np.sin(2 * np.pi * time / PERIOD)
    return blocks.path_figures(time, ring, clock(time), START, START)


# interval error on edge times

def test_full_rate_edges_pass():
    edges = START + 37e-12 + PERIOD * np.arange(15)
    assert blocks.interval_error(edges, RING, START, STOP) < 1e-9


def test_half_rate_edges_fail_by_one_period():
    edges = START + 37e-12 + 2 * PERIOD * np.arange(8)
    assert blocks.interval_error(edges, RING, START, STOP) == pytest.approx(1.0)


def test_one_missing_edge_fails():
    edges = np.delete(START + 37e-12 + PERIOD * np.arange(15), 6)
    assert blocks.interval_error(edges, RING, START, STOP) == pytest.approx(1.0)


def test_clock_that_stops_shows_its_gap():
    edges = START + 20e-12 + PERIOD * np.arange(5)
    gap = STOP - edges[-1]
    assert blocks.interval_error(edges, RING, START, STOP) == pytest.approx(gap / PERIOD - 1)


def test_clock_that_starts_late_shows_its_gap():
    edges = START + 520e-12 + PERIOD * np.arange(9)
    assert blocks.interval_error(edges, RING, START, STOP) == pytest.approx(4.2)


def test_no_edges_fail():
    assert blocks.interval_error([], RING, START, STOP) == float("inf")


def test_tolerance_sits_between_one_and_three_percent():
    edges = START + 5e-12 + 1.015 * PERIOD * np.arange(15)
    assert blocks.interval_error(edges, RING, START, STOP) == pytest.approx(0.015)
    assert blocks.interval_error(edges, RING, START, STOP) < blocks.PERIOD_TOLERANCE
    edges = START + 5e-12 + 0.97 * PERIOD * np.arange(15)
    assert blocks.interval_error(edges, RING, START, STOP) > blocks.PERIOD_TOLERANCE


def test_drifting_ring_with_its_own_clock_passes():
    periods = np.linspace(130e-12, 118e-12, 13)
    ring = START + 5e-12 + np.concatenate([[0], np.cumsum(periods)])
    clock = ring[:-1] + 60e-12
    assert blocks.interval_error(clock, ring, START, STOP - 5e-12) < 0.012
    assert blocks.interval_error(clock[::2], ring, START, STOP - 5e-12) == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("edges, ring", [
    ([1.6e-9, float("nan"), 1.8e-9], RING),
    ([1.8e-9, 1.7e-9, 1.9e-9], RING),
    ([1.6e-9, 1.7e-9, 1.8e-9], [1.6e-9, float("nan"), 1.8e-9, 1.9e-9]),
    ([1.6e-9, 1.7e-9, 1.8e-9], RING[::-1]),
    ([1.6e-9, 1.7e-9, 1.8e-9], RING[:2]),
    ([[1.6e-9, 1.7e-9]], RING),
])
def test_garbled_edges_or_ring_fail(edges, ring):
    with pytest.raises(ValueError):
        blocks.interval_error(edges, ring, START, STOP)


def test_window_shorter_than_two_periods_fails():
    with pytest.raises(ValueError):
        blocks.interval_error([1.6e-9], RING, START, START + 1.5 * PERIOD)


# the check on synthetic waveforms

def test_full_rate_clock_gives_its_lag():
    period, lag, error, edges = figures(lambda time: square(time, PERIOD, delay=30e-12))
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert error < blocks.PERIOD_TOLERANCE
    assert len(edges) == 15
    # the square wave rises a quarter period after its delay, the sine at zero phase
    assert lag * 1e12 == pytest.approx(55.0, abs=0.2)


def test_lag_changes_sign_with_an_inverted_clock():
    _, lag, _, _ = figures(lambda time: -square(time, PERIOD, delay=30e-12))
    assert lag * 1e12 == pytest.approx(5.0, abs=0.2)


def test_half_rate_clock_fails():
    _, _, error, edges = figures(lambda time: square(time, 2 * PERIOD, delay=30e-12))
    assert error == pytest.approx(1.0, abs=1e-3)
    assert error > blocks.PERIOD_TOLERANCE
    assert np.diff(edges) == pytest.approx(2 * PERIOD, rel=1e-3)


def test_clock_that_stops_fails():
    _, _, error, _ = figures(lambda time: square(time, PERIOD, delay=30e-12, stop=2.2e-9))
    assert error > 6


def test_static_clock_fails():
    _, _, error, edges = figures(lambda time: np.full_like(time, 0.1))
    assert error == float("inf")
    assert len(edges) == 0


def test_clock_with_one_missing_edge_fails():
    def clock(time):
        wave = square(time, PERIOD, delay=30e-12)
        return np.where((time > 2.04e-9) & (time < 2.11e-9), -0.3, wave)
    _, _, error, edges = figures(clock)
    assert error == pytest.approx(1.0, abs=1e-3)
    assert len(edges) == 14


def test_stopped_ring_fails():
    time = np.arange(0, STOP, 0.5e-12)
    ring = np.where(time < 1.0e-9, np.sin(2 * np.pi * time / PERIOD), 0.2)
    with pytest.raises(spice.SimulationError):
        blocks.path_figures(time, ring, square(time, PERIOD), START, START)


def test_garbled_waveform_fails():
    time = np.arange(0, STOP, 0.5e-12)
    ring = np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(ValueError):
        blocks.path_figures(time, ring, square(time, PERIOD)[:-5], START, START)
    clock = square(time, PERIOD)
    clock[4000] = np.nan
    with pytest.raises(ValueError):
        blocks.path_figures(time, ring, clock, START, START)


# the worst path

def test_worst_path_in_either_order():
    first = {(1, 20): 1.0, (0, 0): 0.004, (3, 31): 0.012}
    second = dict(reversed(list(first.items())))
    assert blocks.worst_path(first) == ((1, 20), 1.0)
    assert blocks.worst_path(second) == ((1, 20), 1.0)
    low_first = {(2, 5): 0.001, (2, 6): 0.003}
    assert blocks.worst_path(low_first) == ((2, 6), 0.003)
    assert blocks.worst_path(dict(reversed(list(low_first.items())))) == ((2, 6), 0.003)


def test_worst_path_of_nothing_fails():
    with pytest.raises(ValueError):
        blocks.worst_path({})


# the sweep summary

def test_summary_unwraps_the_delay_and_finds_the_step():
    runs = {(1, code): ((90.0 + 3.0 * code) % 100.0, 0.001) for code in range(6)}
    runs[(1, 4)] = ((90.0 + 12.0 + 2.5) % 100.0, 0.003)
    rows = blocks.path_summary(69, runs, 100.0).splitlines()
    assert rows[-1].split() == ["1", "6/6", "90.00", "105.00", "5.50", "0.0030"]


def test_summary_counts_failing_paths_and_their_error():
    runs = {(0, 0): (12.0, 0.002), (0, 1): (13.5, 0.001),
            (0, 2): blocks.PathFault("half rate", 1.0), (3, 0): (62.0, 0.004)}
    rows = blocks.path_summary(69, runs, 100.0).splitlines()
    assert "0 2 fails: half rate" in rows
    assert rows[-2].split() == ["0", "2/3", "12.00", "13.50", "1.50", "1.0000"]
    assert rows[-1].split() == ["3", "1/1", "-", "-", "-", "0.0040"]


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        blocks.path_summary(69, {}, 100.0)
    with pytest.raises(ValueError):
        blocks.path_summary(69, {(0, 0): (1.0, 0.0)}, 0.0)


def test_check_starts_where_asked():
    def clock(time):
        wave = square(time, PERIOD, delay=30e-12)
        return np.where((time > 1.54e-9) & (time < 1.61e-9), -0.3, wave)
    time = np.arange(0, STOP, 0.5e-12)
    ring = np.sin(2 * np.pi * time / PERIOD)
    assert blocks.path_figures(time, ring, clock(time), START, START)[2] == pytest.approx(0.55, abs=1e-3)
    assert blocks.path_figures(time, ring, clock(time), START, 1.7e-9)[2] < 1e-3


# the transient operating point where the dc one fails

def write_clock_raw(path, stop):
    time = np.arange(0, stop, 1e-12)
    ring = 0.3 * np.sin(2 * np.pi * time / PERIOD)
    clock = square(time, PERIOD, delay=30e-12)
    columns = {"time": time, "v(i_p)": ring / 2, "v(i_n)": -ring / 2, "v(clk_p)": clock / 2, "v(clk_n)": -clock / 2}
    lines = ["Title: fake", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(columns)}",
             f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(columns)]
    lines.append("Values:")
    for point in range(len(time)):
        lines += [f" {point}\t{columns['time'][point]:.9e}"]
        lines += [f"\t{values[point]:.9e}" for name, values in columns.items() if name != "time"]
    path.write_text("\n".join(lines) + "\n")


class FakeContext:
    def __init__(self, folder, failure):
        self.folder, self.failure, self.decks, self.transient_ops = folder, failure, [], []

    def run(self, name, title, body):
        self.decks.append((name, body))
        if name.startswith("balance"):
            return "balance_v = 2.3184", self.folder
        if self.failure and len(self.decks) == 1:
            raise spice.SimulationError(self.failure)
        stop = float(body.split("tran 3p ")[1].split("n")[0]) * 1e-9
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        write_clock_raw(self.folder / name / "clock.raw", stop)
        return "", self.folder / name


def test_failed_operating_point_runs_again_from_a_transient_one(tmp_path):
    context = FakeContext(tmp_path, "run.sp failed (exit 1): Error: The operating point could not be simulated successfully.")
    frequency, lag, error = blocks.clock_run(context, "path_q1_d0", 112, 1, 0)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-3)
    # the square wave rises a quarter period after its delay
    assert lag == pytest.approx(55e-12, abs=2e-12)
    assert context.transient_ops == ["path_q1_d0"]
    name, body = context.decks[1]
    assert name == "path_q1_d0_transient_op"
    assert blocks.TRANSIENT_OP in body and f"tran 3p {blocks.TRANSIENT_OP_STOP_NS}n" in body
    assert blocks.TRANSIENT_OP not in context.decks[0][1]


def test_a_plain_run_keeps_its_dc_operating_point(tmp_path):
    context = FakeContext(tmp_path, None)
    blocks.clock_run(context, "band70", 70, stop_ns=2.0, check=False)
    assert context.transient_ops == [] and len(context.decks) == 1


def test_other_failures_are_not_run_again(tmp_path):
    context = FakeContext(tmp_path, "run.sp failed (exit 1): Error: no such subcircuit")
    with pytest.raises(spice.SimulationError, match="no such subcircuit"):
        blocks.clock_run(context, "path_q1_d0", 112, 1, 0)
    assert len(context.decks) == 1 and context.transient_ops == []


def test_band_runs_start_the_ring_from_its_balance_and_path_runs_do_not(tmp_path):
    context = FakeContext(tmp_path, None)
    blocks.band_search(context, target=1.01 / PERIOD)
    assert context.decks[0][0] == "balance_+0mv" and " op" in "\n" + context.decks[0][1].replace("\n", "\n ")
    name, body = context.decks[1]
    assert ".ic v(xring.a_p)=2.3189 v(xring.a_n)=2.3179 v(xring.b_p)=2.3184 v(xring.b_n)=2.3184" in body
    assert f"tran 3p {blocks.RING_STOP_NS}n" in body and "ikick" not in body
    # one balance for every band at the same control voltage
    assert [deck for deck, _ in context.decks].count("balance_+0mv") == 1
    blocks.clock_run(context, "path_q0_d0", 70)
    assert ".ic" not in context.decks[-1][1]


def test_ring_start_sets_the_first_pair_apart():
    assert blocks.ring_start(2.0, "x.xring", 0.01) == (".ic v(x.xring.a_p)=2.005 v(x.xring.a_n)=1.995 "
                                                       "v(x.xring.b_p)=2 v(x.xring.b_n)=2")
