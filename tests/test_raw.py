import numpy as np
import pytest

from rxlane import raw


def header(points, kind="Binary"):
    return ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
            f"No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(vdd)\tcurrent\n{kind}:\n")


def test_binary_values_by_name(tmp_path):
    table = np.array([[0.0, 1.0, -2e-3], [1e-12, 0.5, -4e-3]])
    path = tmp_path / "a.raw"
    path.write_bytes(header(2).encode() + table.astype("<f8").tobytes())
    found = raw.read(path)
    assert found["v(a)"].tolist() == [1.0, 0.5]
    assert found["i(vdd)"].tolist() == [-2e-3, -4e-3]
    assert found["time"][1] == 1e-12


def test_ascii_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(header(2, "Values") + " 0\t0\n\t1\n\t-2e-3\n\n 1\t1e-12\n\t0.5\n\t-4e-3\n\n")
    found = raw.read(path)
    assert found["v(a)"].tolist() == [1.0, 0.5]


def test_cut_file_fails(tmp_path):
    table = np.zeros((2, 3))
    path = tmp_path / "a.raw"
    path.write_bytes(header(3).encode() + table.astype("<f8").tobytes())
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_ascii_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(header(1, "Values") + " 0\t0\n\tone\n\t2\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")
