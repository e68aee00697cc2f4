import numpy as np
import pytest

from rxlane import spice

from test_bench_measures import RUNS, control_lines


def blocks():
    """benches/detector.sp's bookkeeping lines (before the band search), the measurement of
    both densities of one run, and the lines after both runs."""
    _, control = control_lines("detector.sp")
    marks = [line.strip().lower() for line in control]
    for mark in ("* band:", "* both densities of this run", "* slope of the mean output"):
        if not any(line.startswith(mark) for line in marks):
            raise spice.SimulationError(f"benches/detector.sp lost its mark {mark!r}")
    band = next(index for index, line in enumerate(marks) if line.startswith("* band:"))
    densities = marks.index("* both densities of this run")
    closing = next(index for index in range(densities, len(marks)) if marks[index] == "let point = point + 1")
    summary = next(index for index, line in enumerate(marks) if line.startswith("* slope of the mean output"))
    return control[:band], control[densities:closing], control[summary:]


def summary_deck(slots):
    """The lines after both runs, on bookkeeping vectors given as measured."""
    bookkeeping, _, summary = blocks()
    values = []
    for name, value in slots.items():
        if np.ndim(value) == 0:
            values.append(f"let {name} = {value:.9g}")
        else:
            values += [f"let {name}[{index}] = {item:.9g}" for index, item in enumerate(value)]
    return "\n".join(["detector summary on known slots", "vdd vdd 0 1.2", "rdd vdd 0 1k", ".control",
                      *bookkeeping, "op", *values, *summary, ".endc", ".end", ""])


def linear_slots(error50, error25, offset_mv=0.0):
    """Two runs at each density about a detector whose V/I output is linear in the delay
    and zero at 25 ps plus the error; the sampled output reads offset_mv there and
    rises 0.7 V/UI at density 0.5 and 0.45 V/UI at density 0.25."""
    lock = np.array([31.0, 37.5, 14.0, 17.0]) * 1e-12
    zero = np.array([error50, error50, error25, error25]) * 1e-12 + 25e-12
    gain = np.array([0.7, 0.7, 0.45, 0.45]) / 100e-12
    return {"period": 100e-12, "ring_period_ps": 100.0, "lock": lock, "output": 2e3 * (lock - zero),
            "pd_mean": offset_mv * 1e-3 + gain * (lock - zero),
            "width": np.array([58.0, 60.0, 78.0, 80.0]) * 1e-12, "delay": np.full(4, 47e-12),
            "open_at": np.array([2.0, 4.0, -1.0, -1.0]) * 1e-12,
            "closed_count": [28, 28, 14, 14], "end_at": np.array([28, 28, 14, 14]) * 52e-12,
            "span_at": np.array([28, 28, 14, 14]) * 49e-12, "centre_at": np.array([28, 28, 14, 14]) * 27.5e-12,
            "charge": np.zeros(28), "charge_count": np.zeros(28)}


def run_summary(name, slots):
    log = spice.run(summary_deck(slots), RUNS / name, name)
    return {key: values[-1] for key, values in spice.values(log).items()}


@pytest.mark.parametrize("error50, error25, worst", [(12.0, -5.0, 12.0), (-5.0, 12.0, 12.0), (3.0, -7.0, -7.0)])
def test_lock_error_is_the_worst_density(error50, error25, worst):
    found = run_summary(f"detector_lock_{error50:g}_{error25:g}", linear_slots(error50, error25))
    assert found["lock_error_d50_ps"] == pytest.approx(error50, abs=1e-3)
    assert found["lock_error_d25_ps"] == pytest.approx(error25, abs=1e-3)
    assert found["lock_error_ps"] == pytest.approx(worst, abs=1e-3)


def test_gain_and_sampled_output_at_lock():
    found = run_summary("detector_gain", linear_slots(4.0, 2.0, offset_mv=-6.0))
    assert found["kpd_d50_v_per_ui"] == pytest.approx(0.7, rel=1e-4)
    assert found["kpd_d25_v_per_ui"] == pytest.approx(0.45, rel=1e-4)
    assert found["sampled_at_lock_d50_mv"] == pytest.approx(-6.0, abs=1e-3)
    assert found["sampled_at_lock_d25_mv"] == pytest.approx(-6.0, abs=1e-3)
    assert found["pulse_width_d50_ps"] == pytest.approx(59.0)
    assert found["pulse_width_d25_ps"] == pytest.approx(79.0)
    assert found["pulse_ui"] == pytest.approx(0.79)
    assert found["window_open_d50_ps"] == pytest.approx(3.0)
    assert found["window_end_d50_ps"] == pytest.approx(52.0)
    assert found["window_ui_d50"] == pytest.approx(0.49)
    assert found["window_centre_d50_ps"] == pytest.approx(27.5)


def test_windows_left_open_are_counted_and_left_out():
    slots = linear_slots(0.0, 0.0)
    slots["closed_count"] = [20, 8, 0, 0]
    slots["end_at"] = np.array([20 * 60.0, 8 * 130.0, 0, 0]) * 1e-12
    slots["span_at"] = np.array([20 * 58.0, 8 * 126.0, 0, 0]) * 1e-12
    slots["centre_at"] = np.array([20 * 31.0, 8 * 67.0, 0, 0]) * 1e-12
    found = run_summary("detector_open_windows", slots)
    assert found["windows_unclosed_d50"] == 2 * len(EDGES50) - 28
    assert found["windows_unclosed_d25"] == 2 * len(EDGES25)
    assert found["window_end_d50_ps"] == pytest.approx((20 * 60 + 8 * 130) / 28)
    assert found["window_ui_d50"] == pytest.approx((20 * 58 + 8 * 126) / 28 / 100)
    assert "window_end_d25_ps" not in found and "window_centre_d25_ps" not in found


def test_charge_after_the_window_by_run_length():
    slots = linear_slots(0.0, 0.0)
    charge, count = np.zeros(28), np.zeros(28)
    # run length 1 in both density 0.5 runs, 3 at density 0.25, 5 in one run only
    charge[[0, 7]], count[[0, 7]] = [3e-15, 1e-15], [2, 2]
    charge[[16, 23]], count[[16, 23]] = [-0.6e-15, -0.6e-15], [3, 3]
    charge[4], count[4] = 0.5e-15, 1
    slots["charge"], slots["charge_count"] = charge, count
    found = run_summary("detector_charge", slots)
    assert found["charge_after_fc_run1"] == pytest.approx(1.0)
    assert found["charge_after_fc_run3"] == pytest.approx(-0.2)
    assert found["charge_after_fc_run5"] == pytest.approx(0.5)
    assert "charge_after_fc_run2" not in found
    assert found["charge_after_max_fc"] == pytest.approx(1.0)
    assert found["charge_after_spread_fc"] == pytest.approx(1.2)


def test_runs_that_did_not_move_the_delay_fail_at_density_05():
    slots = linear_slots(5.0, 5.0)
    slots["lock"][1] = slots["lock"][0] + 0.3e-12
    with pytest.raises(spice.SimulationError):
        run_summary("detector_stuck_d50", slots)


def test_runs_that_did_not_move_the_delay_at_density_025_leave_the_worst_unprinted():
    slots = linear_slots(5.0, -2.0)
    slots["lock"][3] = slots["lock"][2] + 0.3e-12
    found = run_summary("detector_stuck_d25", slots)
    assert found["lock_error_d50_ps"] == pytest.approx(5.0, abs=1e-3)
    assert "lock_error_ps" not in found and "lock_error_d25_ps" not in found


def test_an_unstable_crossing_fails():
    slots = linear_slots(5.0, 5.0)
    slots["output"] = -slots["output"]
    with pytest.raises(spice.SimulationError):
        run_summary("detector_unstable", slots)


def edges(name):
    """A compose line of the deck's control block, in ps."""
    _, control = control_lines("detector.sp")
    line = next(line for line in control if line.strip().startswith(f"compose {name} values"))
    return [float(value) * 1e12 for value in line.split()[3:]]


EDGES50, EDGES25 = edges("edges50"), edges("edges25")


def pwl(points):
    points = sorted(points)
    return "pwl(" + " ".join(f"{time:.4f}p {value:.9g}" for time, value in points) + ")"


def edge_waveforms(late=10.0, late_edge=None, lost_edge=None, delay=50.0, bit_before=False):
    """Known waveforms at every data edge of both windows (in ps, stretch 1, lag 0): the gates
    cross 50 ps after the data edge with 40 ps ramps, the closing one `late` ps behind and the
    breaking one as much ahead (non-overlap at 0.4 V of 2 late - 13.33 ps); the tail falls from
    0.43 V to -0.17 V in 10 ps and is back 50 ps later; the pair's total current rises to
    600 uA in 20 ps and falls to zero 50 ps later (a tenth of the peak at +2 and +65 ps), and
    10 uA flows differentially from +65 ps to the next edge's +2 ps. The open ground switch
    carries -2 uA (phase_a closing) or -5 uA (phase_b closing), the closed one -9 uA."""
    gates = [edge + delay for edge in EDGES50 + EDGES25]
    if bit_before:
        # a single bit ends at each window's first edge, so its gates cross inside the window
        # when the path is longer than a bit
        gates = sorted(gates + [EDGES50[0] - 100 + delay, EDGES25[0] - 100 + delay])
    phase_a, phase_b = [(0.0, 0.0)], [(0.0, 1.2)]
    tail, total, difference = [(0.0, 0.43)], [(0.0, 0.0)], [(0.0, 0.0)]
    ground_a, ground_b = [(0.0, 0.0)], [(0.0, 0.0)]
    if lost_edge is not None:
        # the converter swallows a single bit: two edges one bit apart never reach the gates
        gates = gates[:lost_edge] + gates[lost_edge + 2:]
    for index, gate in enumerate(gates):
        delay = late_edge if late_edge is not None and index == len(EDGES50) + 5 else late
        rising, falling = (phase_a, phase_b) if index % 2 == 0 else (phase_b, phase_a)
        rising += [(gate - 20 + delay, 0.0), (gate + 20 + delay, 1.2)]
        falling += [(gate - 20 - delay, 1.2), (gate + 20 - delay, 0.0)]
        tail += [(gate, 0.43), (gate + 10, -0.17), (gate + 60, 0.43)]
        total += [(gate, 0.0), (gate + 20, 600e-6), (gate + 70, 0.0)]
        difference += [(gate + 2, 0.0), (gate + 65, 0.0), (gate + 65.1, 10e-6)]
        if index + 1 < len(gates):
            difference += [(gates[index + 1] + 1.9, 10e-6)]
        open_switch, closed_switch = (ground_a, ground_b) if index % 2 == 0 else (ground_b, ground_a)
        open_switch += [(gate, 0.0), (gate + 10, -2e-6 if index % 2 == 0 else -5e-6), (gate + 20, 0.0)]
        closed_switch += [(gate, 0.0), (gate + 10, -9e-6), (gate + 20, 0.0)]
    difference.append((17000.0, 10e-6))

    # output common mode in steps of 10 mV a bin; the converter 0.45 V above its trip over the
    # first quarter of each window and 0.35 V below over the rest
    common, converter = [(0.0, 0.5)], [(0.0, 0.0)]
    for start, level, slope in ((2000.0, 0.50, 0.01), (8900.0, 0.70, -0.01)):
        for bin in range(10):
            common += [(start + 500 * bin + 0.5, level + slope * bin), (start + 500 * bin + 499.5, level + slope * bin)]
        converter += [(start - 1, 0.0), (start, 0.45), (start + 1337.5, 0.45), (start + 1338.5, -0.35),
                      (start + 5350, -0.35), (start + 5351, 0.0)]
    return {"phase_a": phase_a, "phase_b": phase_b, "tail": tail, "total": total, "difference": difference,
            "ground_a": ground_a, "ground_b": ground_b, "common": common, "converter": converter}


def edge_deck(waves):
    bookkeeping, densities, _ = blocks()
    netlist = [".subckt detector_nodes", f"vphase_a phase_a 0 {pwl(waves['phase_a'])}",
               f"vphase_b phase_b 0 {pwl(waves['phase_b'])}", f"vtail tail 0 {pwl(waves['tail'])}", ".ends",
               ".subckt converter_nodes", "vtrip trip 0 0.6", ".ends", "xpd detector_nodes", "xconv converter_nodes",
               f"vtotal total 0 {pwl(waves['total'])}", f"vdifference difference 0 {pwl(waves['difference'])}",
               f"vground_a ground_a 0 {pwl(waves['ground_a'])}", f"vground_b ground_b 0 {pwl(waves['ground_b'])}",
               f"vcommon common 0 {pwl(waves['common'])}", "vsampled sampled 0 0.02",
               f"vconverter converter 0 {pwl(waves['converter'])}", "vcurrent current 0 3e-6",
               "vlo lo 0 sin(0 0.1 10g 30p)", "vdd vdd 0 1.2"]
    run = ["let period = 100e-12", "let point = 0", "tran 0.5p 14.4n 1.9n 1p",
           "let current = v(current)", "let sampled = v(sampled)", "let common = v(common)", "let phase = v(lo)",
           "let conv_p_above = v(converter)", "let conv_n_above = -v(converter)",
           "let pair_total = v(total)", "let pair_difference = v(difference)",
           "let ground_a = v(ground_a)", "let ground_b = v(ground_b)"]
    report = []
    for slot, density in ((0, "d50"), (2, "d25")):
        for name in ("output", "pd_mean", "lock", "open_at", "end_at", "span_at", "centre_at", "closed_count",
                     "depth", "floor_at", "width", "delay", "conv_p_offset", "conv_n_offset", "conv_p_centre",
                     "cm_low", "cm_high"):
            report.append(f"let {name}_{density} = {name}[{slot}]")
        for length in range(1, 8):
            report += [f"if charge_count[{7 * slot + length - 1}] > 0",
                       f"  let charge_{density}_run{length} = charge[{7 * slot + length - 1}]/charge_count[{7 * slot + length - 1}]",
                       f"  print charge_{density}_run{length}", "end"]
        report.append(f"print output_{density} pd_mean_{density} lock_{density} open_at_{density} end_at_{density} "
                      f"span_at_{density} centre_at_{density} closed_count_{density} depth_{density} floor_at_{density} "
                      f"width_{density} delay_{density} conv_p_offset_{density} conv_n_offset_{density} "
                      f"conv_p_centre_{density} cm_low_{density} cm_high_{density}")
    report.append("print least_overlap least_floor most_reverse")
    return "\n".join(["detector edge measures on known waveforms", *netlist, ".control", *bookkeeping, *run,
                      *densities, *report, ".endc", ".end", ""])


def run_edges(name, waves):
    log = spice.run(edge_deck(waves), RUNS / name, name)
    return {key: values[-1] for key, values in spice.values(log).items()}


def test_edge_measures_on_known_waveforms():
    found = run_edges("detector_edges", edge_waveforms())
    for density, count in (("d50", len(EDGES50)), ("d25", len(EDGES25))):
        assert found[f"lock_{density}"] == pytest.approx(30e-12, abs=0.05e-12)
        assert found[f"delay_{density}"] == pytest.approx(50e-12, abs=0.05e-12)
        assert found[f"width_{density}"] == pytest.approx(30e-12, abs=0.1e-12)
        assert found[f"depth_{density}"] == pytest.approx(0.6, abs=1e-3)
        assert found[f"floor_at_{density}"] == pytest.approx(10e-12, abs=0.1e-12)
        assert found[f"open_at_{density}"] == pytest.approx(2e-12, abs=0.1e-12)
        assert found[f"closed_count_{density}"] == count
        assert found[f"end_at_{density}"] / count == pytest.approx(65e-12, abs=0.1e-12)
        assert found[f"span_at_{density}"] / count == pytest.approx(63e-12, abs=0.1e-12)
        assert found[f"centre_at_{density}"] / count == pytest.approx(33.5e-12, abs=0.1e-12)
        assert found[f"output_{density}"] == pytest.approx(3e-6)
        assert found[f"pd_mean_{density}"] == pytest.approx(0.02)
        assert found[f"conv_p_offset_{density}"] == pytest.approx(-0.15, abs=1e-3)
        assert found[f"conv_n_offset_{density}"] == pytest.approx(0.15, abs=1e-3)
        assert found[f"conv_p_centre_{density}"] == pytest.approx(0.05, abs=1e-3)
    assert found["cm_low_d50"] == pytest.approx(0.50, abs=1e-3) and found["cm_high_d50"] == pytest.approx(0.59, abs=1e-3)
    assert found["cm_low_d25"] == pytest.approx(0.61, abs=1e-3) and found["cm_high_d25"] == pytest.approx(0.70, abs=1e-3)
    # 10 uA from +65 ps to the next edge's +2 ps: n - 0.63 fC after a run of n bits
    for length in (1, 2, 3, 4, 5):
        assert found[f"charge_d50_run{length}"] == pytest.approx((length - 0.63) * 1e-15, abs=0.005e-15)
    for length in (2, 4, 6):
        assert found[f"charge_d25_run{length}"] == pytest.approx((length - 0.63) * 1e-15, abs=0.005e-15)
    assert "charge_d25_run1" not in found and "charge_d50_run6" not in found and "charge_d25_run8" not in found
    assert found["least_overlap"] == pytest.approx(6.667e-12, abs=0.01e-12)
    assert found["least_floor"] == pytest.approx(-0.17, abs=1e-3)
    assert found["most_reverse"] == pytest.approx(5e-6, rel=1e-3)


def test_one_overlapping_edge_sets_the_non_overlap():
    found = run_edges("detector_edges_overlap", edge_waveforms(late_edge=4.0))
    assert found["least_overlap"] == pytest.approx(-5.333e-12, abs=0.01e-12)
    assert found["lock_d25"] == pytest.approx(30e-12, abs=0.05e-12)


def test_a_window_that_never_closes_is_left_out():
    waves = edge_waveforms()
    waves["total"] = [(time, max(value, 100e-6)) for time, value in waves["total"]]
    found = run_edges("detector_edges_open", waves)
    assert found["closed_count_d50"] == 0 and found["closed_count_d25"] == 0
    assert not any(key.startswith("charge_d") for key in found)


def test_a_path_longer_than_a_bit_is_taken_from_its_own_edge():
    found = run_edges("detector_edges_long_path", edge_waveforms(delay=150.0, bit_before=True))
    for density in ("d50", "d25"):
        assert found[f"delay_{density}"] == pytest.approx(150e-12, abs=0.05e-12)
        assert found[f"lock_{density}"] == pytest.approx(30e-12, abs=0.05e-12)


def test_a_bit_lost_before_the_gates_fails():
    ones = [index for index in range(len(EDGES50) - 1) if EDGES50[index + 1] - EDGES50[index] == 100]
    with pytest.raises(spice.SimulationError, match="gates did not cross"):
        run_edges("detector_edges_lost", edge_waveforms(lost_edge=ones[1]))
