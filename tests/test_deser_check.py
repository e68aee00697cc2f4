import numpy as np
import pytest

from rxlane import deser_check
from rxlane.deser_check import UI, CheckError, bus_margins, capture_margins, check, read_waves
from rxlane.prbs import prbs7

VDD = 1.2
FIRST_EDGE = 30e-12


def capture_columns(time, close=300e-12, shift=None):
    """windows closing close after every 800 ps step, latch inputs toggling on those steps"""
    shift = shift or {}
    columns = {}
    for window in range(4):
        phase = (time - close - 800e-12 * window) % 3200e-12
        columns[f"vxd32window{window}"] = np.where(phase >= 2400e-12, VDD, 0.0)
    for stream in range(8):
        for side in "pn":
            offset = shift.get((stream, side), 0.0)
            columns[f"vxd32xdm4_{stream}d_{side}"] = np.where(((time - offset) // 800e-12) % 2 == 1, VDD, 0.0)
    return columns


def write_capture(path, **options):
    time = np.arange(0, 10e-9, 1e-12)
    columns = {"time": time, **capture_columns(time, **options)}
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


def read_table(path):
    return np.genfromtxt(path, names=True)


def write_waves(path, first_bit, load_time, words=4, order=None, flip=None, invert=False, period=32 * UI,
                late=None):
    """clk4 square wave rising at load_time + k period, bus k holding source bit first_bit + 32 w + k"""
    sent = prbs7(first_bit + 32 * words + 200)
    order = order or list(range(32))
    step = 5e-12
    time = np.arange(0, load_time + (words + 1) * period, step)
    phase = ((time - load_time) % period) < period / 2
    clk4 = np.where(time >= load_time, phase, False) * VDD
    columns = {"time": time, "vclk4": clk4}
    for bus in range(32):
        word_index = np.floor((time - load_time - (late or {}).get(bus, 0.0)) / period).astype(int)
        bits = np.zeros_like(time)
        for index, word in enumerate(word_index):
            if word >= 0:
                bit = sent[first_bit + 32 * word + order[bus]]
                if flip == (word, bus):
                    bit ^= 1
                bits[index] = (bit ^ invert) * VDD
        columns[f"vbus{bus}"] = bits
    columns.update(capture_columns(time))
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


@pytest.fixture
def clean(tmp_path):
    return write_waves(tmp_path / "deser_bus.txt", first_bit=40, load_time=5e-9)


def test_clean_stream_has_no_error_and_known_latency(clean):
    result = check(read_waves(clean), 5e-9, VDD, FIRST_EDGE)
    assert result["deser_bit_errors"] == 0
    assert result["deser_bits_compared"] == 5 * 32
    # bit 40 crosses at 4.03 ns and its word loads at 5.0 ns
    assert result["deser_latency_bus0_ui"] == pytest.approx(9.7, abs=0.03)
    assert result["deser_latency_bus31_ui"] == pytest.approx(9.7 - 31, abs=0.03)
    assert result["deser_clk4_period_ns"] == pytest.approx(3.2, abs=0.01)


def test_latency_follows_the_source(tmp_path):
    early = check(read_waves(write_waves(tmp_path / "a.txt", 40, 5e-9)), 5e-9, VDD, FIRST_EDGE)
    late = check(read_waves(write_waves(tmp_path / "b.txt", 30, 5e-9)), 5e-9, VDD, FIRST_EDGE)
    assert late["deser_latency_bus0_ui"] - early["deser_latency_bus0_ui"] == pytest.approx(10, abs=0.01)


def test_single_flipped_bit_is_one_error(tmp_path):
    path = write_waves(tmp_path / "deser_bus.txt", 40, 5e-9, flip=(2, 17))
    assert check(read_waves(path), 5e-9, VDD, FIRST_EDGE)["deser_bit_errors"] == 1


def test_swapped_bus_lines_are_caught(tmp_path):
    order = list(range(32))
    order[3], order[11] = order[11], order[3]
    path = write_waves(tmp_path / "deser_bus.txt", 40, 5e-9, order=order)
    assert check(read_waves(path), 5e-9, VDD, FIRST_EDGE)["deser_bit_errors"] > 0


def test_inverted_data_fails(tmp_path):
    path = write_waves(tmp_path / "deser_bus.txt", 40, 5e-9, invert=True)
    assert check(read_waves(path), 5e-9, VDD, FIRST_EDGE)["deser_bit_errors"] > 40


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError):
        read_waves(tmp_path / "deser_bus.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "deser_bus.txt"
    path.write_text("time vclk4\n0 1\n1e-9 zz\n")
    with pytest.raises(CheckError):
        read_waves(path)


def test_no_clock_after_start_fails(clean):
    with pytest.raises(CheckError):
        check(read_waves(clean), 50e-9, VDD, FIRST_EDGE)


def test_main_prints_cpu_per_bit(clean, capsys):
    assert deser_check.main([str(clean.parent), "--start", "5e-9", "--cpu-seconds", "12.5"]) == 0
    out = capsys.readouterr().out
    assert "deser_bit_errors = 0" in out
    bits = read_waves(clean)["time"][-1] / UI
    assert f"cpu_s_per_bit = {12.5 / bits:.6g}" in out


def test_main_refuses_a_missing_cpu_time(clean):
    assert deser_check.main([str(clean.parent), "--start", "5e-9", "--cpu-seconds", "0"]) == 1


def test_too_few_bits_fails(clean):
    with pytest.raises(CheckError):
        check(read_waves(clean), 10e-9, VDD, FIRST_EDGE)


def test_capture_margins_known_answer(tmp_path):
    data = read_table(write_capture(tmp_path / "a.txt", close=300e-12))
    result = capture_margins(data, 1e-9, VDD)
    assert result["capture_after_change_ps"] == pytest.approx(300, abs=2)
    assert result["capture_before_change_ps"] == pytest.approx(500, abs=2)


def test_capture_margins_take_the_worst_stream_in_either_order(tmp_path):
    first = {(0, "p"): 100e-12, (7, "p"): -100e-12}
    second = {(0, "p"): -100e-12, (7, "p"): 100e-12}
    for number, shift in enumerate((first, second)):
        data = read_table(write_capture(tmp_path / f"{number}.txt", shift=shift))
        result = capture_margins(data, 1e-9, VDD)
        assert result["capture_after_change_ps"] == pytest.approx(200, abs=2)
        assert result["capture_before_change_ps"] == pytest.approx(400, abs=2)


def test_late_windows_sample_d_n(tmp_path):
    shift = {(stream, "n"): 100e-12 for stream in range(8)}
    data = read_table(write_capture(tmp_path / "a.txt", shift=shift))
    assert capture_margins(data, 1e-9, VDD)["capture_after_change_ps"] == pytest.approx(200, abs=2)


def test_capture_margins_need_every_waveform(tmp_path):
    path = write_capture(tmp_path / "a.txt")
    text = path.read_text().replace("vxd32xdm4_5d_n", "vxd32xdm4_5dn", 1)
    path.write_text(text)
    with pytest.raises(CheckError):
        capture_margins(read_table(path), 1e-9, VDD)


def test_bus_margins_known_answer(clean):
    # every line changes on the rising clk4 edge, so the falling edge sits half a period from both
    result = bus_margins(read_waves(clean), 5e-9, VDD)
    assert result["bus_setup_ps"] == pytest.approx(1600, abs=6)
    assert result["bus_hold_ps"] == pytest.approx(1600, abs=6)


def test_bus_margins_take_the_worst_line_in_either_order(tmp_path):
    for number, late in enumerate(({3: 400e-12, 30: -300e-12}, {3: -300e-12, 30: 400e-12})):
        path = write_waves(tmp_path / f"{number}.txt", 40, 5e-9, late=late)
        result = bus_margins(read_waves(path), 5e-9, VDD)
        assert result["bus_setup_ps"] == pytest.approx(1200, abs=6)
        assert result["bus_hold_ps"] == pytest.approx(1300, abs=6)
