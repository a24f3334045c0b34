"""Reader for ngspice raw files, binary and ASCII, real and complex."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or not in ngspice's format."""


@dataclass
class RawPlot:
    title: str
    plotname: str
    complex: bool
    names: list
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector {name!r}; the plot holds {', '.join(self.names)}")
        return self.vectors[key]

    @property
    def scale(self):
        return self.vectors[self.names[0]]


def read_raw(path):
    """Return the first plot of an ngspice raw file."""
    return read_raw_plots(path)[0]


def read_raw_plots(path):
    """Return every plot of an ngspice raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        # skip blank space between plots
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
        if position >= len(data):
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def _read_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends early at byte {position}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, data, position):
    header = {}
    names = []
    kind = None

    # HEADER
    while True:
        line, position = _read_line(path, data, position)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(path, header, "no. variables")
            for _ in range(count):
                line, position = _read_line(path, data, position)
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {line!r}")
                names.append(parts[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        if not _:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        header[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header has no {required!r} line")
    count = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    if len(names) != count:
        raise RawFileError(f"{path}: {count} variables announced, {len(names)} listed")
    is_complex = "complex" in header["flags"].lower()

    # VALUES
    if kind == "binary":
        width = 16 if is_complex else 8
        size = points * count * width
        chunk = data[position:position + size]
        if len(chunk) < size:
            raise RawFileError(
                f"{path}: truncated, {len(chunk)} of {size} bytes of binary values")
        values = np.frombuffer(chunk, dtype="<f8")
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        values = values.reshape(points, count)
        position += size
    else:
        values, position = _read_ascii(path, data, position, points, count, is_complex)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: values that are not finite numbers")
    plot = RawPlot(header.get("title", ""), header["plotname"], is_complex, names)
    for index, name in enumerate(names):
        column = values[:, index]
        if is_complex and index == 0:
            column = column.real
        plot.vectors[name] = np.array(column)
    return plot, position


def _header_int(path, header, key):
    try:
        return int(header[key].split()[0])
    except (KeyError, ValueError, IndexError):
        raise RawFileError(f"{path}: no readable {key!r} line") from None


def _read_ascii(path, data, position, points, count, is_complex):
    dtype = complex if is_complex else float
    values = np.zeros((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            fields = []
            while not fields:
                try:
                    line, position = _read_line(path, data, position)
                except RawFileError:
                    raise RawFileError(
                        f"{path}: truncated at point {point} of {points}") from None
                fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: garbled value line {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: garbled value line {line!r}")
                text = fields[0]
            values[point, index] = _parse_number(path, text, is_complex)
    return values, position


def _parse_number(path, text, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: garbled number {text!r}") from None
