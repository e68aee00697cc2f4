import re

import pytest

from rxlane import prbs


def parse_pwl(text):
    assert text.startswith("pwl(") and text.endswith(")")
    words = text[4:-1].replace("\n+", " ").split()
    times = [float(word.rstrip("p")) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    assert all(re.fullmatch(r"-?[0-9.]+p", word) for word in words[0::2])
    return times, values


def test_prbs7_known_start():
    # by hand from register 1111111: six zeros, then the taps meet a 1
    assert "".join(map(str, prbs.prbs7(16))) == "0000001000001100"


def test_prbs7_cycle_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_prbs7_seeds_are_phases_of_one_cycle():
    reference = prbs.prbs7(254)
    other = prbs.prbs7(127, seed=0x15)
    assert any(reference[shift:shift + 127] == other for shift in range(127))
    assert other != reference[:127]


@pytest.mark.parametrize("seed", [0, 128, -1, "7f", 1.0, True])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed)


@pytest.mark.parametrize("count", [-1, 2.5, "8", None])
def test_prbs7_rejects_bad_count(count):
    with pytest.raises(ValueError):
        prbs.prbs7(count)


def test_pwl_edges_and_levels():
    times, values = parse_pwl(prbs.pwl([1, 1, 0, 1], 1.0, vhigh=0.4, vlow=-0.4))
    assert times == pytest.approx([0, 984.375, 1015.625, 1184.375, 1215.625, 1284.375, 1315.625])
    assert values == [0, 0, 0.4, 0.4, -0.4, -0.4, 0.4]


def test_pwl_ramp_is_a_10_to_90_edge():
    times, values = parse_pwl(prbs.pwl([0, 1], 0.5, edge_ps=25, vhigh=1.0, vlow=0.0, vidle=0.0))
    start, end = times[-2], times[-1]
    assert values[-2:] == [0.0, 1.0]
    assert 0.8 * (end - start) == pytest.approx(25.0)
    assert (start + end) / 2 == pytest.approx(600.0)


def test_pwl_pair_launches_800_mvppd_into_100_ohm():
    positive, negative = prbs.pwl_pair([1, 0], 0.2)
    _, high = parse_pwl(positive)
    _, low = parse_pwl(negative)
    open_circuit = [p - n for p, n in zip(high, low)]
    assert max(open_circuit) - min(open_circuit) == pytest.approx(1.6)
    # 50 ohm per side into a matched 100 ohm load halves the open-circuit swing
    assert (max(open_circuit) - min(open_circuit)) * 100 / 200 == pytest.approx(0.8)
    assert high[-1] == pytest.approx(-0.4) and low[-1] == pytest.approx(0.4)


def test_pwl_wraps_long_patterns():
    text = prbs.pwl(prbs.prbs7(600), 1.0)
    assert max(len(line) for line in text.split("\n")) < 200
    times, _ = parse_pwl(text)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("bits", [[], [0, 2], [1, "1"], None, [0.5]])
def test_pwl_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        prbs.pwl(bits, 1.0)


def test_pwl_rejects_impossible_timing():
    with pytest.raises(ValueError):
        prbs.pwl([1, 0], 0.01)
    with pytest.raises(ValueError):
        prbs.pwl([1, 0], 1.0, ui_ps=30, edge_ps=25)
