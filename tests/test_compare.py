import pytest

from rxlane import compare, prbs


def flipped(bits, positions):
    return [bit ^ (index in positions) for index, bit in enumerate(bits)]


def test_clean_stream_is_found_at_its_offset():
    sent = prbs.prbs7(400)
    result = compare.align(sent[37:37 + 150], sent)
    assert (result.errors, result.compared, result.offset) == (0, 150, 37)


def test_errors_are_counted_where_they_are():
    sent = prbs.prbs7(400)
    received = flipped(sent[80:80 + 130], {0, 64, 129})
    result = compare.align(received, sent)
    assert (result.errors, result.offset, result.error_positions) == (3, 80, (0, 64, 129))


def test_inverted_stream_counts_as_errors():
    sent = prbs.prbs7(300)
    result = compare.align([1 - bit for bit in sent[10:137]], sent)
    assert result.errors == 63


@pytest.mark.parametrize("first, second, offset", [({5, 90}, {40}, 127), ({40}, {5, 90}, 0)])
def test_fewest_errors_wins_in_either_order(first, second, offset):
    window = prbs.prbs7(127)
    sent = flipped(window, first) + flipped(window, second)
    result = compare.align(window, sent)
    assert (result.offset, result.errors) == (offset, 1)


def test_prbs7_of_another_seed_aligns_clean():
    received = prbs.prbs7(200, seed=0x2A)[3:]
    result = compare.align_prbs7(received)
    assert result.errors == 0 and result.compared == 197


@pytest.mark.parametrize("received", [prbs.prbs7(126), [], [0, 1, 2] * 50, ["1"] * 130, [None] * 130, None])
def test_garbled_or_short_stream_fails(received):
    with pytest.raises(ValueError):
        compare.align_prbs7(received)


def test_sent_shorter_than_received_fails():
    with pytest.raises(ValueError):
        compare.align(prbs.prbs7(200), prbs.prbs7(150))
