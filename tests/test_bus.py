import numpy
import pytest

from rxlane import bus, prbs, spice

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
