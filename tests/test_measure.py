import numpy as np
import pytest

from rxlane import measure, spice

UI = 100e-12


def pulse(cursors_mv, delay_ps=37.0, base_v=-0.12, bit_time=4e-9, step=0.5e-12):
    """A single-bit response through knots one UI apart: the all-zero level plus twice each
    cursor, the main one delay_ps after the bit."""
    time = np.arange(0, bit_time + 40 * UI, step)
    peak = bit_time + delay_ps * 1e-12
    offsets = np.arange(-1, len(cursors_mv) - 1)
    knots = np.concatenate(([0.0, peak - 3 * UI], peak + offsets * UI, [peak + 12 * UI, time[-1]]))
    values = np.concatenate(([base_v, base_v], base_v + 2e-3 * np.array(cursors_mv), [base_v, base_v]))
    return time, np.interp(time, knots, values), bit_time


def test_cursors_are_half_the_response_above_the_zero_level():
    time, wave, bit_time = pulse([12.0, 150.0, 40.0, 15.0, 6.0, -3.0, 2.0])
    found = measure.pulse_cursors(time, wave, bit_time)
    assert found["main_mv"] == pytest.approx(150.0)
    assert found["pre_mv"] == pytest.approx(12.0)
    assert found["h1_mv"] == pytest.approx(40.0)
    assert found["post_mv"] == pytest.approx([15.0, 6.0, -3.0, 2.0])
    assert found["main_delay_ps"] == pytest.approx(37.0)


def test_pre_and_post_cursors_are_not_swapped():
    time, wave, bit_time = pulse([40.0, 150.0, 12.0, 0.0, 0.0, 0.0, 0.0])
    found = measure.pulse_cursors(time, wave, bit_time)
    assert (found["pre_mv"], found["h1_mv"]) == (pytest.approx(40.0), pytest.approx(12.0))


def test_inverted_pulse_fails():
    time, wave, bit_time = pulse([12.0, 150.0, 40.0, 15.0, 6.0, -3.0, 2.0])
    with pytest.raises(spice.SimulationError):
        measure.pulse_cursors(time, -wave, bit_time)


def test_garbled_pulse_fails():
    time, wave, bit_time = pulse([12.0, 150.0, 40.0, 15.0, 6.0, -3.0, 2.0])
    cases = [
        (time, np.where(time > 5e-9, np.nan, wave), bit_time),
        (time[::-1], wave, bit_time),
        (time, wave[:-1], bit_time),
        (time, wave, 0.2e-9),
        (time, wave, time[-1] - 10 * UI),
        (time, wave, "late"),
        (time, None, bit_time),
    ]
    for case in cases:
        with pytest.raises(spice.SimulationError):
            measure.pulse_cursors(*case)


def thresholds(step, zero, code, sign=0, common=0.6):
    """Latches A and B after equal trims (common) with the dac's own zero at code 0, in mV."""
    applied = zero + (-1) ** sign * code * step
    return common + applied, common - applied


@pytest.mark.parametrize("zero", [-7.0, 7.0])
def test_h1_step_from_the_thresholds_at_codes_0_and_63(zero):
    step_mv, zero_mv = measure.h1_step(thresholds(2.5, zero, 0), thresholds(2.5, zero, 63))
    assert step_mv == pytest.approx(2.5)
    assert zero_mv == pytest.approx(zero)
    assert measure.h1_step((0.1, -0.1), (16.1, -15.6), codes=63)[0] == pytest.approx(0.25)


def test_h1_step_that_falls_fails():
    with pytest.raises(spice.SimulationError):
        measure.h1_step(thresholds(2.5, 0.0, 63), thresholds(2.5, 0.0, 0))
    with pytest.raises(spice.SimulationError):
        measure.h1_step((10.0, -10.0), (10.0, -10.0))
    # sign 1 moves A down, which the step at sign 0 refuses
    with pytest.raises(spice.SimulationError):
        measure.h1_step(thresholds(2.5, 0.0, 0, 1), thresholds(2.5, 0.0, 63, 1))


@pytest.mark.parametrize("values", [(None, (0.1, 0.2)), ((0.0, float("nan")), (1.0, 2.0)), (("0", "x"), (1.0, 2.0)),
                                    ((0.0,), (1.0, 2.0)), ((0.0, 1.0, 2.0), (1.0, 2.0)), (0.0, 0.1)])
def test_garbled_thresholds_fail(values):
    with pytest.raises(spice.SimulationError):
        measure.h1_step(*values)


def test_pair_mv():
    assert measure.pair_mv(0.0125, -0.004) == (pytest.approx(12.5), pytest.approx(-4.0))
    for pair in ((None, 0.0), (0.0, "x"), (float("inf"), 0.0)):
        with pytest.raises(spice.SimulationError):
            measure.pair_mv(*pair)


@pytest.mark.parametrize("zeros", [(-7.0, 7.0), (3.0, -3.0)])
def test_h1_table_of_both_signs(zeros):
    runs = {(sign, code): thresholds(2.5, zeros[sign], code, sign) for sign in (0, 1) for code in (0, 63)}
    table = measure.h1_table(runs)
    assert table["h1_step_s0_mv"] == pytest.approx(2.5)
    assert table["h1_step_s1_mv"] == pytest.approx(2.5)
    assert table["h1_zero_s0_mv"] == pytest.approx(zeros[0])
    assert table["h1_zero_s1_mv"] == pytest.approx(zeros[1])
    assert table["h1_full_s0_mv"] == pytest.approx(zeros[0] + 157.5)
    assert table["h1_full_s1_mv"] == pytest.approx(zeros[1] - 157.5)


def test_h1_table_refuses_a_sign_that_does_not_swap():
    runs = {(sign, code): thresholds(2.5, 0.0, code, 0) for sign in (0, 1) for code in (0, 63)}
    with pytest.raises(spice.SimulationError):
        measure.h1_table(runs)
    runs = {(sign, code): thresholds(2.5, 0.0, code, 1) for sign in (0, 1) for code in (0, 63)}
    with pytest.raises(spice.SimulationError):
        measure.h1_table(runs)


def test_h1_table_with_a_run_missing_or_garbled_fails():
    runs = {(sign, code): thresholds(2.5, 0.0, code, sign) for sign in (0, 1) for code in (0, 63)}
    for key in list(runs):
        with pytest.raises(spice.SimulationError):
            measure.h1_table({other: value for other, value in runs.items() if other != key})
    with pytest.raises(spice.SimulationError):
        measure.h1_table(runs | {(1, 63): (float("nan"), 0.0)})


def test_h1_volts_is_sign_times_code_times_step():
    assert measure.h1_volts(10, 0, 2.5) == pytest.approx(0.025)
    assert measure.h1_volts(10, 1, 2.5) == pytest.approx(-0.025)
    assert measure.h1_volts(0, 1, 2.5) == 0.0
    for code, sign, step in ((64, 0, 2.5), (-1, 0, 2.5), (1.5, 0, 2.5), (True, 0, 2.5), (3, 2, 2.5), (3, -1, 2.5),
                             (3, True, 2.5), (3, 0.5, 2.5), (3, 0, 0.0), (3, 0, float("nan")), (3, 0, "x")):
        with pytest.raises(spice.SimulationError):
            measure.h1_volts(code, sign, step)


def bands(steps_pct, low=5.4e9, high=10.2e9):
    """Band frequencies: the ends, and each carry step k to k + 1 of the given size."""
    measured = {0: low, 127: high}
    for band, step in zip(measure.CARRY_STEPS, steps_pct):
        measured[band] = 6e9 + band * 25e6
        measured[band + 1] = measured[band] * (1 + step / 100)
    return measured


@pytest.mark.parametrize("steps", [(0.8, 0.3, 0.5), (0.3, 0.5, 0.8)])
def test_band_steps_in_either_order(steps):
    found = measure.band_figures(bands(steps))
    assert found["band_carry_step_max_pct"] == pytest.approx(0.8)
    assert found["band_carry_step_min_pct"] == pytest.approx(0.3)
    assert found["band_span"] == pytest.approx(10.2 / 5.4)
    assert (found["band_low_ghz"], found["band_high_ghz"]) == (pytest.approx(5.4), pytest.approx(10.2))


def test_a_band_that_steps_back_is_the_smallest_step():
    found = measure.band_figures(bands((0.6, -0.2, 0.4)))
    assert found["band_carry_step_min_pct"] == pytest.approx(-0.2)
    assert found["band_carry_step_max_pct"] == pytest.approx(0.6)


def test_garbled_bands_fail():
    missing = bands((0.6, 0.2, 0.4))
    del missing[64]
    cases = [missing, bands((0.6, 0.2, 0.4)) | {63: float("nan")}, bands((0.6, 0.2, 0.4)) | {0: 0.0},
             bands((0.6, 0.2, 0.4)) | {127: None}, {}]
    for case in cases:
        with pytest.raises(spice.SimulationError):
            measure.band_figures(case)



def test_largest_terminal_voltage_of_the_dac():
    from rxlane import dacsweep
    text = ".subckt h1_dac a b vdd gnd\nXM1 a b gnd gnd sg13_lv_nmos w=1u\nXM2 b vdd a vdd sg13_lv_pmos w=1u\n.ends\n"
    devices = dacsweep.mos_devices(text)
    assert [name for name, _ in devices] == ["XM1", "XM2"]
    volts = {"a": 0.7, "b": 0.2, "vdd": 1.26, "gnd": 0.0}
    assert dacsweep.largest_terminal_volts(devices, volts) == (pytest.approx(1.06), "XM2", "b", "vdd")
    # the worst device is found in either order
    volts["a"] = 1.2
    assert dacsweep.largest_terminal_volts(devices, volts) == (pytest.approx(1.2), "XM1", "a", "gnd")
    assert dacsweep.largest_terminal_volts(devices[::-1], volts) == (pytest.approx(1.2), "XM1", "a", "gnd")
    with pytest.raises(spice.SimulationError):
        dacsweep.largest_terminal_volts(devices, {"a": 0.7, "b": 0.2, "gnd": 0.0})
    with pytest.raises(spice.SimulationError):
        dacsweep.mos_devices(".subckt other a gnd\n.ends\n")
    with pytest.raises(spice.SimulationError):
        dacsweep.mos_devices(".subckt h1_dac a gnd\nXM1 a gnd\n.ends\n")
