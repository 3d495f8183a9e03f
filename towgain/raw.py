# ----------------------------------------------------------------------------
# raw.py    ngspice raw file reader, ASCII and binary
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The file is not a whole ngspice raw file."""


@dataclass
class Plot:
    title: str
    name: str
    flags: set
    names: list
    data: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(next(iter(self.data.values()))) if self.data else 0

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.names)}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data


def read(path):
    """Every plot in the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawFileError(f"{path}: empty raw file")
    plots, offset = [], 0
    while offset < len(blob):
        plot, offset = _plot(path, blob, offset)
        plots.append(plot)
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" ", b"\t"):
            offset += 1
    return plots


def read_plot(path, kind=None):
    """The one plot of the file, or the last whose name contains kind (for example 'AC')."""
    plots = read(path)
    if kind:
        plots = [plot for plot in plots if kind.lower() in plot.name.lower()]
        if not plots:
            raise RawFileError(f"{path}: no plot of kind {kind}")
    return plots[-1]


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def _line(path, blob, offset):
    end = blob.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header cut off after byte {offset}")
    try:
        return blob[offset:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: unreadable header at byte {offset}") from None


def _plot(path, blob, offset):
    header, variables, count, points = {}, [], None, None
    while True:
        text, offset = _line(path, blob, offset)
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key in ("values", "binary"):
            break
        if key == "variables":
            if count is None:
                raise RawFileError(f"{path}: variables listed before their number")
            for _ in range(count):
                entry, offset = _line(path, blob, offset)
                words = entry.split()
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                    raise RawFileError(f"{path}: bad variable line '{entry.strip()}'")
                variables.append(words[1].lower())
            continue
        if key == "no. variables":
            count = _integer(path, key, value)
        elif key == "no. points":
            points = _integer(path, key, value)
        elif key in ("title", "date", "plotname", "flags", "command", "option"):
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: unexpected header line '{text.strip()}'")
    if count is None or points is None or len(variables) != count or not count:
        raise RawFileError(f"{path}: header lacks its variables or points")
    flags = set(header.get("flags", "real").lower().split())
    plot = Plot(header.get("title", ""), header.get("plotname", ""), flags, variables)
    if key == "binary":
        values, offset = _binary(path, blob, offset, count, points, plot.complex)
    else:
        values, offset = _ascii(path, blob, offset, count, points, plot.complex)
    plot.data = {name: values[:, index] for index, name in enumerate(variables)}
    return plot, offset


def _integer(path, key, value):
    try:
        number = int(value.strip())
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a number: {value.strip()}") from None
    if number < 0:
        raise RawFileError(f"{path}: negative '{key}'")
    return number


def _binary(path, blob, offset, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    if len(blob) - offset < size:
        raise RawFileError(f"{path}: truncated, {len(blob) - offset} of {size} data bytes")
    raw = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = raw.reshape(points, count, 2)
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = raw.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return values, offset + size


def _ascii(path, blob, offset, count, points, is_complex):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            text = ""
            while not text.strip():
                if offset >= len(blob):
                    raise RawFileError(f"{path}: truncated at point {point} of {points}")
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: truncated in point {point} of {points}")
                text, offset = blob[offset:end].decode("ascii", "replace"), end + 1
            words = text.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{path}: bad data line '{text.strip()}' at point {point}")
                words = words[1:]
            if len(words) != 1:
                raise RawFileError(f"{path}: bad data line '{text.strip()}' at point {point}")
            values[point, index] = _number(path, words[0], is_complex)
    return values, offset


def _number(path, word, is_complex):
    try:
        if is_complex:
            real, imaginary = word.split(",")
            value = complex(float(real), float(imaginary))
        else:
            value = float(word)
    except ValueError:
        raise RawFileError(f"{path}: '{word}' is not a number") from None
    if not np.isfinite(value):
        raise RawFileError(f"{path}: '{word}' is not finite")
    return value
