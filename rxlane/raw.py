"""Reader for ngspice raw files (binary or ascii, real transient or dc data)."""
from pathlib import Path

import numpy as np

from rxlane import spice


class RawError(spice.SimulationError, ValueError):
    pass


class Vectors(dict):
    """Vectors of one plot by lower-case name. A name that the run did not save raises RawError."""

    def __init__(self, *args, source="the run", **kwargs):
        super().__init__(*args, **kwargs)
        self.source = source

    def __missing__(self, name):
        raise RawError(f"{self.source} holds no vector {name!r}")


def read(path):
    """Vectors of the last plot in the file, which is the last analysis that the deck wrote."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror or error}") from None
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return Vectors(plots[-1], source=str(path))


def _line(data, offset, path, what):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{path}: file ends inside the {what}")
    return data[offset:end].decode("latin-1"), end + 1


def _count(fields, key, path):
    try:
        return int(fields[key])
    except KeyError:
        raise RawError(f"{path}: the header has no {key!r}") from None
    except ValueError:
        raise RawError(f"{path}: {key!r} is {fields[key]!r}, not a count") from None


def _plot(data, offset, path):
    fields, names = {}, []
    while True:
        line, offset = _line(data, offset, path, "header")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(fields, "no. variables", path)
            if count < 1:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                line, offset = _line(data, offset, path, "variable list")
                words = line.split()
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {line!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        else:
            fields[key] = value.strip()
    if not names:
        raise RawError(f"{path}: data before the variable list")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a vector name appears twice")
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = _count(fields, "no. points", path)
    if points < 1:
        raise RawError(f"{path}: the plot holds no point")
    width = len(names)

    if key == "binary":
        size = points * width * 8
        if offset + size > len(data):
            raise RawError(f"{path}: {points} points announced, file cut short")
        table = np.frombuffer(data, dtype="<f8", count=points * width, offset=offset).reshape(points, width)
        offset += size
    else:
        numbers = []
        for point in range(points):
            row = []
            for index in range(width):
                line, offset = _line(data, offset, path, f"values of point {point}")
                while not line.strip():
                    line, offset = _line(data, offset, path, f"values of point {point}")
                words = line.split()
                if len(words) > 2 or (index == 0) != (len(words) == 2):
                    raise RawError(f"{path}: garbled value line {line!r} at point {point}")
                if index == 0 and words[0] != str(point):
                    raise RawError(f"{path}: point {words[0]!r} where point {point} was due")
                try:
                    row.append(float(words[-1]))
                except ValueError:
                    raise RawError(f"{path}: {words[-1]!r} is not a number") from None
            numbers.append(row)
        table = np.array(numbers, dtype=float)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b" ", b"\r", b"\t"):
            offset += 1

    # ngspice writes nan where a device model failed; no measurement may use such a plot
    if not np.all(np.isfinite(table)):
        bad = [name for index, name in enumerate(names) if not np.all(np.isfinite(table[:, index]))]
        raise RawError(f"{path}: {', '.join(bad[:5])} hold values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}, offset
