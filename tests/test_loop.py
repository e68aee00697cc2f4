import math

import numpy as np
import pytest

from rxlane import loop, spice


def test_reach_of_the_first_lane():
    # 2 x 3 uA x 5.47 kohm x 0.483 GHz/V
    assert loop.reach_hz(3e-6, 5.47e3, 0.483e9) == pytest.approx(15.85e6, rel=1e-3)


def test_reach_scales_with_each_factor():
    base = loop.reach_hz(10e-6, 10e3, 0.5e9)
    assert base == pytest.approx(100e6)
    assert loop.reach_hz(20e-6, 10e3, 0.5e9) == pytest.approx(2 * base)
    assert loop.reach_hz(10e-6, 20e3, 0.5e9) == pytest.approx(2 * base)


def test_detector_pull_uses_the_peak_of_a_sine():
    # 2 x 20 uS x (2 pi V/UI / 2 pi) x 10 kohm x 0.5 GHz/V
    assert loop.detector_pull_hz(2 * math.pi, 20e-6, 10e3, 0.5e9) == pytest.approx(200e6)
    assert loop.detector_pull_hz(math.pi, 20e-6, 10e3, 0.5e9) == pytest.approx(100e6)


def test_natural_frequency_and_damping():
    # K = 2 x 0.5 V/UI x 10 uS x 0.5 GHz/V = 5000 A/s, wn^2 = K / 5 pF = 1e15
    assert loop.loop_gain(0.5, 10e-6, 0.5e9) == pytest.approx(5000)
    wn = loop.natural_frequency_rad(0.5, 10e-6, 0.5e9, 5e-12)
    assert wn == pytest.approx(math.sqrt(1e15))
    assert loop.damping(0.5, 10e-6, 0.5e9, 10e3, 5e-12) == pytest.approx(wn * 10e3 * 5e-12 / 2)
    assert loop.damping(0.5, 10e-6, 0.5e9, 10e3, 5e-12) == pytest.approx(0.7906, rel=1e-3)


def test_damping_is_not_symmetric_in_r_and_c1():
    reference = loop.damping(0.5, 10e-6, 0.5e9, 10e3, 5e-12)
    assert loop.damping(0.5, 10e-6, 0.5e9, 20e3, 5e-12) == pytest.approx(2 * reference)
    assert loop.damping(0.5, 10e-6, 0.5e9, 10e3, 10e-12) == pytest.approx(math.sqrt(2) * reference)


def test_detector_gain_halved_lowers_damping_by_root_two():
    full = loop.damping(0.698, 20e-6, 0.49e9, 9.4e3, 3.3e-12)
    half = loop.damping(0.349, 20e-6, 0.49e9, 9.4e3, 3.3e-12)
    assert full / half == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("zeta, ratio", [(1 / math.sqrt(2), 2.0582), (1.0, 2.4823)])
def test_bandwidth_textbook_ratios(zeta, ratio):
    c1 = 5e-12
    wn = loop.natural_frequency_rad(0.5, 10e-6, 0.5e9, c1)
    resistance = 2 * zeta / (wn * c1)
    assert loop.bandwidth_hz(0.5, 10e-6, 0.5e9, resistance, c1) == pytest.approx(ratio * wn / (2 * math.pi), rel=1e-3)


def test_small_c2_meets_the_second_order_bandwidth():
    exact = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12)
    searched = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12, 1e-18)
    assert searched == pytest.approx(exact, rel=1e-4)


def test_c2_peaks_the_loop_a_little():
    # the pole of R and C2 costs phase, so the peaking and the -3 dB point rise
    without = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12)
    with_c2 = loop.bandwidth_hz(0.698, 15e-6, 0.49e9, 9.4e3, 3.3e-12, 0.15e-12)
    assert without < with_c2 < 1.15 * without


def test_figures_of_one_setting():
    found = loop.figures(0.5, 10e-6, 0.5e9, 10e3, 5e-12)
    assert found["natural_hz"] == pytest.approx(math.sqrt(1e15) / (2 * math.pi))
    assert found["damping"] == pytest.approx(0.7906, rel=1e-3)
    assert found["bandwidth_hz"] > found["natural_hz"]


def test_resistance_for_a_time_constant():
    assert loop.resistance_for(31e-9, 3.3e-12) == pytest.approx(9394, rel=1e-3)


def test_detector_gain_in_radians():
    assert loop.kpd_per_ui(1.0) == pytest.approx(2 * math.pi)


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan"), float("inf"), None, "3u", True])
def test_garbled_inputs_fail(bad):
    with pytest.raises(ValueError):
        loop.reach_hz(bad, 9.4e3, 0.49e9)
    with pytest.raises(ValueError):
        loop.damping(0.5, bad, 0.49e9, 9.4e3, 3.3e-12)
    with pytest.raises(ValueError):
        loop.natural_frequency_rad(0.5, 10e-6, 0.49e9, bad)


def test_negative_c2_fails():
    with pytest.raises(ValueError):
        loop.bandwidth_hz(0.5, 10e-6, 0.5e9, 10e3, 5e-12, -1e-13)


def test_gain_code_from_the_band():
    assert [loop.gain_code(band) for band in (0, 39, 40, 99, 100, 127)] == [1, 1, 2, 2, 2, 2]
    for bad in (-1, 128, 69.0, True):
        with pytest.raises(ValueError):
            loop.gain_code(bad)


def test_hold_drift_known_answer():
    # 0.8 nA into p and 0.4 nA into n on 4 pF: common mode 0.15 mV/us, p - n 0.1 mV/us
    common, differential = loop.hold_drift(0.8e-9, 0.4e-9, 4e-12)
    assert common == pytest.approx(150.0)
    assert differential == pytest.approx(100.0)
    assert loop.hold_drift(0.8e-9, 0.4e-9, 8e-12)[0] == pytest.approx(75.0)


def test_hold_drift_sign_follows_the_nodes():
    assert loop.hold_drift(0.4e-9, 0.8e-9, 4e-12) == pytest.approx((150.0, -100.0))
    assert loop.hold_drift(-0.8e-9, -0.4e-9, 4e-12) == pytest.approx((-150.0, -100.0))


@pytest.mark.parametrize("arguments", [(None, 0.1e-9, 4e-12), (float("nan"), 0.1e-9, 4e-12),
                                       (0.1e-9, "0.1n", 4e-12), (0.1e-9, 0.1e-9, 0.0), (True, 0.1e-9, 4e-12)])
def test_hold_drift_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        loop.hold_drift(*arguments)


def enable_step_deck(common_points, diff_points, stop="360n"):
    """benches/vi_stage.sp's own lines for the step of enable, on filter nodes driven by
    piecewise-linear sources with the given common-mode and differential corners."""
    lines = (spice.ROOT / "benches" / "vi_stage.sp").read_text().split("\n")
    first = lines.index("* common mode after enable rises from hold, against its mean 90 to 100 ns later")
    last = next(index for index, line in enumerate(lines) if line.startswith("echo enable_diff_step_mv"))
    measure = lines[first:last + 1]
    if not any(line.startswith("meas tran common_settled") for line in measure):
        raise spice.SimulationError("benches/vi_stage.sp lost its enable-step lines")
    common = dict(common_points)
    diff = dict(diff_points)
    times = sorted(set(common) | set(diff))
    value = lambda table, t: float(np.interp(t, sorted(table), [table[k] for k in sorted(table)]))
    pwl = lambda sign: " ".join(f"{t}n {value(common, t) + sign * value(diff, t) / 2}" for t in times)
    return "\n".join(["enable step of a known filter waveform", ".options klu",
                      f"vp t_p 0 pwl({pwl(1)})", f"vn t_n 0 pwl({pwl(-1)})", "rp t_p 0 1k", "rn t_n 0 1k",
                      ".control", f"tran 0.1n {stop}", "let diff = v(t_p) - v(t_n)",
                      "let common = (v(t_p) + v(t_n)) / 2", *measure, "quit 0", ".endc", ".end", ""])


def enable_step(name, common_points, diff_points, stop="360n"):
    log = spice.run(enable_step_deck(common_points, diff_points, stop), spice.ROOT / "build" / "work" / "tests" / name, name)
    return {key: values[-1] for key, values in spice.values(log).items()}


def test_enable_step_spike_known_answer():
    # common mode 0.590 V, a spike to 0.578 V at 250.5 ns, back to 0.596 V at 253 ns: 18 mV
    # from the settled 0.596 V, inside 5 mV from 250.5 + 2.5 x 13 / 18 ns
    common = {0: 0.590, 250: 0.590, 250.5: 0.578, 253: 0.596, 360: 0.596}
    diff = {0: 0.100, 250: 0.100, 250.5: 0.070, 253: 0.098, 360: 0.098}
    found = enable_step("enable_spike", common, diff)
    assert found["enable_common_excursion_mv"] == pytest.approx(18.0, abs=0.2)
    assert found["enable_common_within_5mv_ns"] == pytest.approx(2.306, abs=0.1)
    assert found["enable_common_shift_mv"] == pytest.approx(6.0, abs=0.1)
    assert found["enable_diff_dip_mv"] == pytest.approx(30.0, abs=0.3)
    assert found["enable_diff_step_mv"] == pytest.approx(-2.0, abs=0.1)


def test_enable_step_slow_drift_is_not_settled():
    # a ramp from 0.580 V at 250 ns to 0.600 V at 350 ns settles at 0.599 V and leaves the
    # 5 mV band last at 320 ns, so 70 ns; the opposite ramp gives the opposite shift
    rising = enable_step("enable_rising", {0: 0.580, 250: 0.580, 350: 0.600, 360: 0.600}, {0: 0.0, 360: 0.0})
    assert rising["enable_common_within_5mv_ns"] == pytest.approx(70.0, abs=0.5)
    assert rising["enable_common_excursion_mv"] == pytest.approx(19.0, abs=0.2)
    assert rising["enable_common_shift_mv"] == pytest.approx(19.0, abs=0.2)
    falling = enable_step("enable_falling", {0: 0.600, 250: 0.600, 350: 0.580, 360: 0.580}, {0: 0.0, 360: 0.0})
    assert falling["enable_common_shift_mv"] == pytest.approx(-19.0, abs=0.2)


def test_enable_step_fails_on_a_short_run():
    with pytest.raises(spice.SimulationError):
        enable_step("enable_short", {0: 0.590, 300: 0.590}, {0: 0.0, 300: 0.0}, stop="300n")


def test_lock_in_is_the_detector_pull_capped_by_the_reach():
    # 2 x (2 pi V/UI / 2 pi) x 20 uS x 10 kohm x 0.5 GHz/V = 200 MHz, reach 2 x 5 uA x 10 k x 0.5 G = 50 MHz
    assert loop.lock_in_hz(2 * math.pi, 20e-6, 10e3, 0.5e9) == pytest.approx(200e6)
    assert loop.lock_in_hz(2 * math.pi, 20e-6, 10e3, 0.5e9, full_scale_a=5e-6) == pytest.approx(50e6)
    assert loop.lock_in_hz(2 * math.pi, 20e-6, 10e3, 0.5e9, full_scale_a=50e-6) == pytest.approx(200e6)
    assert loop.lock_in_hz(math.pi, 20e-6, 10e3, 0.5e9) == pytest.approx(100e6)


def test_lock_in_of_code_3_at_tt():
    # run vi-2's Gm and filter with the detector's 0.731 V/UI and 0.49 GHz/V: about 40 MHz
    assert loop.lock_in_hz(0.731, 40.0e-6, 8.68e3, 0.49e9) == pytest.approx(39.59e6, rel=1e-3)


def test_crossover_without_c2_meets_the_closed_form():
    # |K (1 + jw R C1) / (w^2 C1)| = 1 gives
    # w^2 = (K^2 R^2 C1^2 + sqrt(K^4 R^4 C1^4 + 4 K^2 C1^2)) / (2 C1^2)
    gain, resistance, c1 = 5000.0, 10e3, 5e-12
    square = (gain * resistance * c1) ** 2
    omega = math.sqrt((square + math.sqrt(square ** 2 + 4 * gain ** 2 * c1 ** 2)) / (2 * c1 ** 2))
    assert loop.crossover_hz(0.5, 10e-6, 0.5e9, resistance, c1) == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert omega / (2 * math.pi) == pytest.approx(8.498e6, rel=1e-3)


def test_crossover_nears_k_r_when_the_zero_is_far_below():
    # w R C1 >> 1: |L| = K R / w, so fc = K R / 2 pi = 2 Kpd Gm R K_VCO / 2 pi, the lock-in range
    found = loop.crossover_hz(0.731, 40e-6, 0.49e9, 8.68e3, 100e-12)
    assert found == pytest.approx(loop.lock_in_hz(0.731, 40e-6, 8.68e3, 0.49e9), rel=2e-3)
    doubled = loop.crossover_hz(0.731, 80e-6, 0.49e9, 8.68e3, 100e-12)
    assert doubled == pytest.approx(2 * found, rel=2e-3)


def test_phase_margin_without_c2_is_the_zero_phase():
    crossover = loop.crossover_hz(0.5, 10e-6, 0.5e9, 10e3, 5e-12)
    margin = loop.phase_margin_deg(0.5, 10e-6, 0.5e9, 10e3, 5e-12)
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi * crossover * 10e3 * 5e-12)), abs=1e-6)
    assert margin == pytest.approx(69.46, abs=0.05)


def test_c2_takes_its_pole_out_of_the_margin():
    # C2 = C1 / 9 puts the pole at 1 / (R C1 / 10), so the margin is atan(x) - atan(x / 10)
    resistance, c1, c2 = 8.68e3, 3.57e-12, 3.57e-12 / 9
    crossover = loop.crossover_hz(0.731, 40e-6, 0.49e9, resistance, c1, c2)
    x = 2 * math.pi * crossover * resistance * c1
    margin = loop.phase_margin_deg(0.731, 40e-6, 0.49e9, resistance, c1, c2)
    assert margin == pytest.approx(math.degrees(math.atan(x) - math.atan(x / 10)), abs=1e-6)
    gain = loop.open_loop(2 * math.pi * crossover, 0.731, 40e-6, 0.49e9, resistance, c1, c2)
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    assert margin < loop.phase_margin_deg(0.731, 40e-6, 0.49e9, resistance, c1)


def test_phase_margin_near_zero_stays_near_zero():
    # C2 ten times C1 puts the pole just above the zero: atan(x) - atan(x / 1.1), not 360 off
    resistance, c1, c2 = 7.73e3, 3.22e-12, 32.2e-12
    crossover = loop.crossover_hz(0.731, 4e-3, 0.72e9, resistance, c1, c2)
    x = 2 * math.pi * crossover * resistance * c1
    margin = loop.phase_margin_deg(0.731, 4e-3, 0.72e9, resistance, c1, c2)
    assert margin == pytest.approx(math.degrees(math.atan(x) - math.atan(x / 1.1)), abs=1e-6)
    assert 0 < margin < 3


def measured(**changes):
    figures = {"kpd_d50_v_per_ui": 0.731, "full_scale_ua": 13.74, "filter_r_ohm": 8.68e3,
               "filter_c1_f": 3.57e-12, "filter_c2_f": 0.15e-12, "ring_gain_hz_per_v": 0.49e9,
               "closing_error_hz": 20.5e6, "gm_code0_us": 10.1, "gm_code1_us": 13.1, "gm_code2_us": 17.1,
               "gm_code3_us": 40.0}
    figures |= {f"path_phase_code{code}": FLAT for code in range(4)}
    return figures | changes


# a path with no phase of its own from 1 MHz to 1 GHz
FLAT = [(1e6, 0.0), (1e9, 0.0)]


def test_code_figures_known_answer():
    found = loop.code_figures(measured(), codes=(1, 3))
    assert sorted(found) == ["closing_error_over_half_lock_in", "crossover_mhz_code1", "crossover_mhz_code3",
                             "lock_in_mhz_code1", "lock_in_mhz_code3", "path_phase_deg_code1",
                             "path_phase_deg_code3", "phase_margin_deg_code1", "phase_margin_deg_code3"]
    assert found["lock_in_mhz_code3"] == pytest.approx(39.59, rel=1e-3)
    assert found["lock_in_mhz_code1"] == pytest.approx(39.59 * 13.1 / 40.0, rel=1e-3)
    assert found["crossover_mhz_code3"] == pytest.approx(
        loop.crossover_hz(0.731, 40e-6, 0.49e9, 8.68e3, 3.57e-12, 0.15e-12) / 1e6)
    assert found["phase_margin_deg_code3"] == pytest.approx(
        loop.phase_margin_deg(0.731, 40e-6, 0.49e9, 8.68e3, 3.57e-12, 0.15e-12))
    # 20.5 MHz over half of 39.59 MHz
    assert found["closing_error_over_half_lock_in"] == pytest.approx(1.0356, rel=1e-3)


def test_code_figures_take_the_highest_code_for_acquisition():
    both = loop.code_figures(measured(), codes=(3, 0))
    assert both["closing_error_over_half_lock_in"] == pytest.approx(1.0356, rel=1e-3)
    alone = loop.code_figures(measured(), codes=(0,))
    assert alone["closing_error_over_half_lock_in"] == pytest.approx(1.0356 * 40.0 / 10.1, rel=1e-3)


def test_code_figures_take_the_error_of_either_sign():
    slow = loop.code_figures(measured(closing_error_hz=-20.5e6), codes=(3,))
    assert slow["closing_error_over_half_lock_in"] == pytest.approx(1.0356, rel=1e-3)


def test_code_figures_cap_the_lock_in_at_the_reach():
    # 2 x 2 uA x 8.68 k x 0.49 GHz/V = 17.0 MHz
    found = loop.code_figures(measured(full_scale_ua=2.0), codes=(3,))
    assert found["lock_in_mhz_code3"] == pytest.approx(17.01, rel=1e-3)


@pytest.mark.parametrize("changes", [{"gm_code3_us": None}, {"filter_c2_f": float("nan")}, {"kpd_d50_v_per_ui": -0.7},
                                     {"ring_gain_hz_per_v": "0.49e9"}, {"closing_error_hz": float("inf")},
                                     {"full_scale_ua": 0.0}, {"filter_r_ohm": True}])
def test_code_figures_refuse_garbled_figures(changes):
    with pytest.raises(ValueError):
        loop.code_figures(measured(**changes), codes=(3,))


@pytest.mark.parametrize("missing", ["kpd_d50_v_per_ui", "gm_code2_us", "filter_c1_f", "closing_error_hz"])
def test_code_figures_refuse_a_missing_figure(missing):
    figures = measured()
    del figures[missing]
    with pytest.raises(ValueError):
        loop.code_figures(figures, codes=(2, 3))


@pytest.mark.parametrize("codes", [(), (4,), (-1, 3), (True,), (2.0,)])
def test_code_figures_refuse_unknown_codes(codes):
    with pytest.raises(ValueError):
        loop.code_figures(measured(), codes=codes)


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan"), None, "3u"])
def test_margin_and_crossover_refuse_garbled_inputs(bad):
    with pytest.raises(ValueError):
        loop.crossover_hz(0.5, bad, 0.49e9, 9.4e3, 3.3e-12)
    with pytest.raises(ValueError):
        loop.phase_margin_deg(0.5, 10e-6, 0.49e9, bad, 3.3e-12)
    with pytest.raises(ValueError):
        loop.lock_in_hz(bad, 10e-6, 9.4e3, 0.49e9)
    with pytest.raises(ValueError):
        loop.crossover_hz(0.5, 10e-6, 0.49e9, 9.4e3, 3.3e-12, -1e-13)


def half_admittance(frequency, resistance, c1, c2, conductance=0.0):
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1) + conductance


def test_filter_elements_known_answer():
    points = [(frequency, half_admittance(frequency, 9.33e3, 3.33e-12, 0.207e-12)) for frequency in (1e6, 1e8)]
    resistance, c1, c2 = loop.filter_elements(*points)
    assert resistance == pytest.approx(9.33e3, rel=1e-6)
    assert c1 == pytest.approx(3.33e-12, rel=1e-6)
    assert c2 == pytest.approx(0.207e-12, rel=1e-6)


def test_filter_elements_tell_c1_from_c2():
    # the same total capacitance split the other way round
    points = [(frequency, half_admittance(frequency, 9.33e3, 0.207e-12, 3.33e-12)) for frequency in (1e6, 1e8)]
    resistance, c1, c2 = loop.filter_elements(*points)
    assert (c1, c2) == (pytest.approx(0.207e-12, rel=1e-6), pytest.approx(3.33e-12, rel=1e-6))
    assert resistance == pytest.approx(9.33e3, rel=1e-6)


def test_filter_elements_with_a_small_output_conductance():
    # 100 Mohm across the half moves R and C1 by well under a percent
    points = [(frequency, half_admittance(frequency, 9.33e3, 3.33e-12, 0.207e-12, 1e-8)) for frequency in (1e6, 1e8)]
    resistance, c1, c2 = loop.filter_elements(*points)
    assert resistance == pytest.approx(9.33e3, rel=2e-3)
    assert c1 == pytest.approx(3.33e-12, rel=2e-3)


@pytest.mark.parametrize("points", [
    ((1e8, 1e-4 + 1e-4j), (1e6, 1e-6 + 2e-5j)),
    ((1e6, complex(float("nan"), 1)), (1e8, 1e-4 + 1e-4j)),
    ((1e6, 0.5), (1e8, 1e-4 + 1e-4j)),
    ((0, 1e-6 + 2e-5j), (1e8, 1e-4 + 1e-4j)),
    ((1e6, 1e-3 - 1e-6j), (1e8, 1e-3 - 1e-6j)),
])
def test_filter_elements_refuse_garbled_points(points):
    with pytest.raises(ValueError):
        loop.filter_elements(*points)


def test_path_phase_known_answer_on_a_log_scale():
    table = [(1e6, 0.0), (1e7, -10.0), (1e8, -40.0)]
    assert loop.path_phase_deg(table, 1e7) == pytest.approx(-10.0)
    # half way between 10 and 100 MHz on a log scale is 31.6 MHz, not 55 MHz
    assert loop.path_phase_deg(table, math.sqrt(1e15)) == pytest.approx(-25.0)
    assert loop.path_phase_deg(table, 55e6) < -30.0


def test_code_figures_count_the_path_phase_at_each_crossover():
    # -30 degrees at code 3's crossover and none at code 1's: the margins move by exactly that
    flat = loop.code_figures(measured(), codes=(1, 3))
    crossover = flat["crossover_mhz_code3"] * 1e6
    table = [(1e6, 0.0), (crossover / 2, 0.0), (crossover, -30.0), (1e9, -90.0)]
    found = loop.code_figures(measured(path_phase_code3=table, path_phase_code1=FLAT), codes=(1, 3))
    assert found["path_phase_deg_code3"] == pytest.approx(-30.0)
    assert found["phase_margin_deg_code3"] == pytest.approx(flat["phase_margin_deg_code3"] - 30.0)
    assert found["phase_margin_deg_code1"] == pytest.approx(flat["phase_margin_deg_code1"])
    assert found["crossover_mhz_code3"] == pytest.approx(flat["crossover_mhz_code3"])


@pytest.mark.parametrize("table", [None, [], [(1e6, 0.0)], [(1e8, 0.0), (1e6, -10.0)], [(1e6, 0.0), (1e6, -1.0)],
                                   [(1e6, 0.0), (1e9, float("nan"))], [(1e6, "x"), (1e9, 0.0)], [(0.0, 0.0), (1e9, 0.0)],
                                   # a table that ends below the crossover is not extrapolated
                                   [(1e5, 0.0), (1e6, -5.0)]])
def test_code_figures_refuse_a_garbled_path_table(table):
    with pytest.raises(ValueError):
        loop.code_figures(measured(path_phase_code3=table), codes=(3,))


def test_code_figures_refuse_a_missing_path_table():
    figures = measured()
    del figures["path_phase_code2"]
    with pytest.raises(ValueError):
        loop.code_figures(figures, codes=(2, 3))
