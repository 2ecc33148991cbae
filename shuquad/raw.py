"""Reader for ngspice raw files"""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


def read(path):
    """Return the plots of an ngspice raw file (binary or ascii) as a list of {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def last_plot(path):
    """The last plot of a raw file: the one a deck wrote last."""
    return read(path)[-1]


def _plot(data, position, path):
    header, names, flags, points, count = {}, [], "", None, None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        header[key] = value.strip()
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: header lacks its variable or point count")
    complex_data = "complex" in flags
    width = 2 if complex_data else 1
    if key == "binary":
        size = points * count * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: {points} points announced, file cut short")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
    else:
        values, position = _ascii_values(data, position, points, count, complex_data, path)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    plot = {name: values[:, index].copy() for index, name in enumerate(names)}
    if not np.all(np.isfinite(plot[names[0]])):
        raise RawError(f"{path}: the scale holds NaN or infinity")
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
        position += 1
    return plot, position


def _ascii_values(data, position, points, count, complex_data, path):
    rows = np.zeros((points, count * (2 if complex_data else 1)))
    text = data[position:].decode("latin-1").split("\n")
    line_index = 0

    def number_line():
        nonlocal line_index
        while line_index < len(text) and not text[line_index].strip():
            line_index += 1
        if line_index >= len(text):
            raise RawError(f"{path}: ascii values cut short")
        words = text[line_index].split()
        line_index += 1
        return words

    for point in range(points):
        for variable in range(count):
            words = number_line()
            field = words[1] if variable == 0 else words[0]
            try:
                parts = [float(part) for part in field.split(",")]
            except ValueError:
                raise RawError(f"{path}: garbled value {field!r}") from None
            if complex_data:
                rows[point, 2 * variable:2 * variable + 2] = parts[:2] if len(parts) > 1 else (parts[0], 0.0)
            else:
                rows[point, variable] = parts[0]
    consumed = len("\n".join(text[:line_index]).encode("latin-1")) + 1
    return rows, position + consumed
