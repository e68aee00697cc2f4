import math

import numpy as np
import pytest

from rxlane import prbs, slip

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
    from rxlane import lanedeck
    with slip.bit_time(99.5):
        assert lanedeck.UI_PS == 99.5
    assert lanedeck.UI_PS == 100.0
