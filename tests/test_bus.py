import numpy
import pytest

from rxlane import bus, deser_check, prbs, spice

IDENTITY = list(range(32))
REVERSED = IDENTITY[::-1]


def test_bit_order_known_answers():
    assert bus.words_to_bits([1], IDENTITY) == [1] + [0] * 31
    assert bus.words_to_bits([1], REVERSED) == [0] * 31 + [1]
    assert bus.words_to_bits([0x80000000, 3], IDENTITY) == [0] * 31 + [1] + [1, 1] + [0] * 30


def test_permutation_round_trip():
    order = [(7 * index) % 32 for index in range(32)]
    sent = prbs.prbs7(32 * 5)
    words = []
    for start in range(0, len(sent), 32):
        chunk = sent[start:start + 32]
        words.append(sum(bit << order[index] for index, bit in enumerate(chunk)))
    assert bus.words_to_bits(words, order) == sent
    assert bus.words_to_bits(words, IDENTITY) != sent


def test_words_as_bit_lists():
    word = [0] * 32
    word[5] = 1
    assert bus.words_to_bits([word], IDENTITY).index(1) == 5


@pytest.mark.parametrize("order", [IDENTITY[:-1], IDENTITY + [32], [0] + IDENTITY[1:-1] + [0], ["a"] * 32, None])
def test_bad_order_fails(order):
    with pytest.raises(ValueError):
        bus.words_to_bits([0], order)


@pytest.mark.parametrize("words", [[], [-1], [1 << 32], [[0] * 31], [[2] + [0] * 31], [None], [True]])
def test_garbled_words_fail(words):
    with pytest.raises(ValueError):
        bus.words_to_bits(words, IDENTITY)


def test_sample_words():
    time = numpy.array([0.0, 1e-9, 2e-9])
    lines = numpy.zeros((32, 3))
    lines[3] = [1.2, 1.2, 0.0]
    lines[31] = [0.0, 1.2, 1.2]
    words = bus.sample_words(time, lines, [0.2e-9, 1.8e-9], 0.6)
    assert words == [1 << 3, 1 << 31]


def test_sample_words_rejects_garbled_input():
    time = numpy.array([0.0, 1e-9])
    lines = numpy.zeros((32, 2))
    with pytest.raises(spice.SimulationError):
        bus.sample_words(time, lines, [2e-9], 0.6)
    lines[0, 0] = numpy.nan
    with pytest.raises(spice.SimulationError):
        bus.sample_words(time, lines, [0.5e-9], 0.6)
    with pytest.raises(spice.SimulationError):
        bus.sample_words(time, numpy.zeros((32, 3)), [0.5e-9], 0.6)
    with pytest.raises(spice.SimulationError):
        bus.sample_words(time, numpy.zeros((31, 2)), [0.5e-9], 0.6)


PERIOD = 3.2e-9
UI = 100e-12


def stretched(index, change, count=20):
    edges = PERIOD * numpy.arange(count)
    edges[index + 1:] += change
    return edges


def test_clock_period_of_a_regular_clock():
    assert bus.clock_period(stretched(5, 0.0), 2 * UI) == pytest.approx(PERIOD)
    assert bus.clock_period(stretched(5, 150e-12), 2 * UI) == pytest.approx(PERIOD)


@pytest.mark.parametrize("index", [0, 9, 18])
@pytest.mark.parametrize("change", [250e-12, -250e-12, PERIOD])
def test_one_stretched_or_shortened_period_fails(index, change):
    with pytest.raises(spice.SimulationError, match="clock period"):
        bus.clock_period(stretched(index, change), 2 * UI)


@pytest.mark.parametrize("edges, tolerance", [
    ([0.0, PERIOD], 2 * UI),
    ([0.0, PERIOD, numpy.nan, 3 * PERIOD], 2 * UI),
    ([0.0, 2 * PERIOD, PERIOD, 3 * PERIOD], 2 * UI),
    ([[0.0, PERIOD, 2 * PERIOD]], 2 * UI),
    ("edges", 2 * UI),
    (PERIOD * numpy.arange(5), 0.0),
    (PERIOD * numpy.arange(5), "wide"),
])
def test_clock_period_refuses_garbled_input(edges, tolerance):
    with pytest.raises(spice.SimulationError):
        bus.clock_period(edges, tolerance)


def deser_run(stretch=0.0, words=6):
    """clk4 and the bus of the deser bench as deser_check reads them: word k loaded at the
    kth rising edge, with every edge from the third one on moved by stretch."""
    step = 5e-12
    loads = 1e-9 + PERIOD * numpy.arange(words + 1)
    loads[3:] += stretch
    time = numpy.arange(0, loads[-1] + PERIOD, step)
    word = numpy.searchsorted(loads, time, side="right") - 1
    phase = time - loads[numpy.clip(word, 0, None)]
    data = {"time": time, "vclk4": numpy.where((word >= 0) & (phase < PERIOD / 2), 1.2, 0.0)}
    sent = prbs.prbs7(32 * (words + 1))
    for line in range(32):
        values = numpy.array([sent[32 * max(index, 0) + line] for index in range(words + 1)], float)
        data[f"vbus{line}"] = 1.2 * values[numpy.clip(word, 0, words)]
    return data


def test_deser_check_refuses_a_stretched_bus_clock():
    assert deser_check.check(deser_run(), 0.0, 1.2, 30e-12)["deser_bit_errors"] == 0
    assert deser_check.check(deser_run(150e-12), 0.0, 1.2, 30e-12)["deser_bit_errors"] == 0
    for stretch in (250e-12, -250e-12):
        with pytest.raises(deser_check.CheckError, match="irregular"):
            deser_check.check(deser_run(stretch), 0.0, 1.2, 30e-12)
