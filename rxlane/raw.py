"""Reader for ngspice raw files (binary or ascii, real transient or dc data)."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """{vector name (lower case): numpy array} of the last plot in the file."""
    data = Path(path).read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots[-1]


def _plot(data, offset, path):
    fields, names = {}, []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        else:
            fields[key] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = int(fields.get("no. points", "-1"))
    if points < 0:
        raise RawError(f"{path}: no point count")
    width = len(names)
    if key == "binary":
        size = points * width * 8
        if offset + size > len(data):
            raise RawError(f"{path}: {points} points announced, file cut short")
        table = np.frombuffer(data, dtype="<f8", count=points * width, offset=offset).reshape(points, width)
        offset += size
    else:
        numbers, read_points = [], 0
        while read_points < points:
            row = []
            for index in range(width):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: {points} points announced, file cut short")
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                while not words and end >= 0:
                    end = data.find(b"\n", offset)
                    words = data[offset:end].decode("latin-1").split()
                    offset = end + 1
                if not words or len(words) > 2 or (index == 0) != (len(words) == 2):
                    raise RawError(f"{path}: garbled value line at point {read_points}")
                try:
                    row.append(float(words[-1]))
                except ValueError as error:
                    raise RawError(f"{path}: {words[-1]!r} is not a number") from error
            numbers.append(row)
            read_points += 1
        table = np.array(numbers, dtype=float).reshape(points, width)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b" "):
            offset += 1
    return {name: table[:, index].copy() for index, name in enumerate(names)}, offset
