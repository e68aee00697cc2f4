import numpy as np
import pytest

from rxlane import raw, spice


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
    with pytest.raises(spice.SimulationError):
        raw.read(tmp_path / "none.raw")


def plot(name, rows, kind="Binary"):
    """One plot of time and v(a), in binary or ascii."""
    head = (f"Title: t\nDate: now\nPlotname: {name}\nFlags: real\nNo. Variables: 2\n"
            f"No. Points: {len(rows)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n{kind}:\n").encode()
    if kind == "Binary":
        return head + np.array(rows, "<f8").tobytes()
    return head + "".join(f" {index}\t{time!r}\n\t{value!r}\n\n" for index, (time, value) in enumerate(rows)).encode()


@pytest.mark.parametrize("kind", ["Binary", "Values"])
def test_the_last_plot_is_read(tmp_path, kind):
    path = tmp_path / "a.raw"
    path.write_bytes(plot("Operating Point", [[0.0, 9.0]], kind) + plot("Transient Analysis", [[0.0, 1.0], [1e-12, 0.5]], kind))
    found = raw.read(path)
    assert found["v(a)"].tolist() == [1.0, 0.5]
    path.write_bytes(plot("Transient Analysis", [[0.0, 1.0], [1e-12, 0.5]], kind) + plot("Operating Point", [[0.0, 9.0]], kind))
    assert raw.read(path)["v(a)"].tolist() == [9.0]


def test_a_vector_that_was_not_saved_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(plot("Transient Analysis", [[0.0, 1.0], [1e-12, 0.5]]))
    found = raw.read(path)
    with pytest.raises(spice.SimulationError, match="v\\(b\\)"):
        found["v(b)"]
    assert "v(b)" not in found and found.get("v(b)") is None


def garbled_headers():
    good = header(2).encode() + np.zeros((2, 3)).astype("<f8").tobytes()
    return {
        "count": good.replace(b"No. Points: 2", b"No. Points: two"),
        "no count": good.replace(b"No. Points: 2\n", b""),
        "no variables": good.replace(b"No. Variables: 3", b"No. Variables: 0"),
        "variables short": good.replace(b"No. Variables: 3", b"No. Variables: 4"),
        "variable line": good.replace(b"\t1\tv(a)\tvoltage", b"\t1\tv(a)"),
        "twice": good.replace(b"i(vdd)", b"v(a)"),
        "complex": good.replace(b"Flags: real", b"Flags: complex"),
        "header cut": header(2).encode()[:60],
        "empty": b"",
        "nan": header(2).encode() + np.array([[0.0, np.nan, 0.0], [1e-12, 0.0, 0.0]]).astype("<f8").tobytes(),
        "zero points": header(0).encode(),
        "ascii index": (header(2, "Values") + " 0\t0\n\t1\n\t-2e-3\n\n 5\t1e-12\n\t0.5\n\t-4e-3\n\n").encode(),
        "ascii cut": (header(2, "Values") + " 0\t0\n\t1\n\t-2e-3\n\n 1\t1e-12\n\t0.5\n").encode(),
        "ascii words": (header(1, "Values") + " 0\t0\n\t1 2\n\t-2e-3\n").encode(),
    }


@pytest.mark.parametrize("name", sorted(garbled_headers()))
def test_garbled_files_fail_as_simulation_errors(tmp_path, name):
    path = tmp_path / "a.raw"
    path.write_bytes(garbled_headers()[name])
    with pytest.raises(spice.SimulationError):
        raw.read(path)
