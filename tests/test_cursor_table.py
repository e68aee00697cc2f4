import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cursor_table", Path(__file__).resolve().parent.parent / "model" / "cursor_table.py")
cursor_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cursor_table)

PEAKS = {-1: 0.012, 0: 0.1585, 1: 0.00895}


def values(lines):
    return {tuple(line.split()[:2]): float(line.split()[2]) for line in lines}


def test_peak_phase_gives_the_cursors():
    table = values(cursor_table.table(PEAKS, 8))
    assert table[("cursor_0", "4")] == pytest.approx(0.1585)
    assert table[("cursor_1", "4")] == pytest.approx(0.00895)
    assert table[("cursor_m1", "4")] == pytest.approx(0.012)
    assert table[("cursor_2", "4")] == 0.0


def test_bit_start_lies_half_way_between_neighbours():
    table = values(cursor_table.table(PEAKS, 8))
    assert table[("cursor_0", "0")] == pytest.approx((0.012 + 0.1585) / 2)
    assert table[("cursor_1", "0")] == pytest.approx((0.1585 + 0.00895) / 2)


def test_main_cursor_rises_before_the_peak_and_falls_after():
    table = values(cursor_table.table(PEAKS, 8))
    rising = [table[("cursor_0", str(j))] for j in range(5)]
    assert rising == sorted(rising)
    assert table[("cursor_0", "7")] < table[("cursor_0", "4")]
    assert table[("cursor_0", "7")] > table[("cursor_1", "0")]


def test_every_cursor_has_every_point():
    lines = cursor_table.table(PEAKS, 4)
    assert len(lines) == (cursor_table.LAST - cursor_table.FIRST + 1) * 4
    assert lines[0].startswith("cursor_m2 0 ")
    assert lines[-1].startswith("cursor_9 3 ")


def test_garbled_peak_is_refused(monkeypatch):
    monkeypatch.setattr("sys.argv", ["cursor_table.py", "0=abc"])
    with pytest.raises(ValueError):
        cursor_table.main()
