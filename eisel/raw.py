from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags", "no. variables", "no. points", "dimensions")


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    title: str = ""
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return next(iter(self.vectors.values()))

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector {name} in plot '{self.name}' (has {', '.join(self.vectors)})")
        return self.vectors[key]


class RawFile(dict):
    """Plots keyed by plotname; a repeated plotname gets a suffix (2), (3) in file order."""

    def __init__(self, plots):
        super().__init__()
        self.plots = plots
        for plot in plots:
            key, count = plot.name, 1
            while key in self:
                count += 1
                key = f"{plot.name} ({count})"
            self[key] = plot


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots, offset = [], 0
    try:
        while offset < len(data):
            if not data[offset:].strip():
                break
            plot, offset = read_plot(data, offset)
            plots.append(plot)
    except RawFileError as error:
        raise RawFileError(f"{path}: {error}") from None
    return RawFile(plots)


# HEADER
def next_line(data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        end = len(data)
    try:
        line = data[offset:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"byte {offset}: binary data where a header line is expected") from None
    return line, end + 1


def read_header(data, offset):
    header, names = {}, []
    while offset < len(data):
        line, offset = next_line(data, offset)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("values", "binary"):
            return header, names, key, offset
        if key == "variables":
            count = header_int(header, "no. variables")
            for _ in range(count):
                line, offset = next_line(data, offset)
                words = line.split()
                if len(words) < 3 or words[0] != str(len(names)):
                    raise RawFileError(f"bad variable line '{line}'")
                names.append(words[1].lower())
            continue
        if key not in HEADER_KEYS or not colon:
            raise RawFileError(f"unknown header line {line[:60]!r}")
        header[key] = value.strip()
    raise RawFileError(f"header of plot '{header.get('plotname', '?')}' has no Values: or Binary: line")


def header_int(header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"header has no valid '{key}' line") from None


# DATA
def read_plot(data, offset):
    header, names, kind, offset = read_header(data, offset)
    for key in ("plotname", "flags"):
        if key not in header:
            raise RawFileError(f"plot header has no '{key}' line")
    name = header["plotname"]
    variables, points = header_int(header, "no. variables"), header_int(header, "no. points")
    if len(names) != variables or variables == 0:
        raise RawFileError(f"plot '{name}' lists {len(names)} of {variables} variables")
    if len(set(names)) != len(names):
        raise RawFileError(f"plot '{name}' repeats a vector name")
    flags = header["flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(f"plot '{name}' has unknown flags '{header['flags']}'")

    if kind == "binary":
        table, offset = binary_values(data, offset, points, variables, is_complex, name)
    else:
        table, offset = ascii_values(data, offset, points, variables, is_complex, name)
    vectors = {vector: table[:, column].copy() for column, vector in enumerate(names)}
    for vector, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"plot '{name}' holds NaN or infinity in {vector}")
    return Plot(name=name, title=header.get("title", ""), vectors=vectors), offset


def binary_values(data, offset, points, variables, is_complex, name):
    width = 16 if is_complex else 8
    size = points * variables * width
    if offset + size > len(data):
        raise RawFileError(f"plot '{name}' is truncated: {len(data) - offset} of {size} data bytes")
    table = np.frombuffer(data, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        table = table[0::2] + 1j * table[1::2]
    return table.reshape(points, variables), offset + size


def ascii_values(data, offset, points, variables, is_complex, name):
    end = data.find(b"\nTitle:", offset)
    end = len(data) if end < 0 else end + 1
    try:
        words = data[offset:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"plot '{name}' has binary bytes among its ASCII values") from None
    if len(words) != points * (variables + 1):
        raise RawFileError(f"plot '{name}' declares {points} points of {variables} vectors "
                           f"but holds {len(words)} numbers and indices")
    rows = np.array(words, dtype=object).reshape(points, variables + 1) if points else np.empty((0, variables + 1))
    table = np.empty((points, variables), dtype=complex if is_complex else float)
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise RawFileError(f"plot '{name}' point {index} is numbered '{row[0]}'")
        table[index] = [number(word, is_complex, name) for word in row[1:]]
    return table, end


def number(word, is_complex, name):
    try:
        if is_complex:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"plot '{name}' has '{word[:40]}' where a number is expected") from None
