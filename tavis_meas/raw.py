import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    complex: bool
    names: list
    vectors: dict = field(repr=False)

    def __contains__(self, name):
        return normal_name(name) in self.vectors

    def __getitem__(self, name):
        key = normal_name(name)
        if key not in self.vectors:
            raise KeyError(f"vector {key} not in the raw file")
        return self.vectors[key]

    @property
    def scale(self):
        return self.vectors[self.names[0]]


def normal_name(name):
    name = name.strip().lower()
    voltage = re.fullmatch(r"v\((.+)\)", name)
    if voltage:
        return voltage.group(1)
    branch = re.fullmatch(r"(.+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    return name


def read(path, plotname=None):
    plots = read_all(path)
    if plotname is not None:
        plots = [plot for plot in plots if plot.plotname.lower().startswith(plotname.lower())]
        if not plots:
            raise RawError(f"{path}: no plot named {plotname}")
    return plots[-1]


def read_all(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file missing")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


# HEADER

def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends early")
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header") from None
    return text.rstrip("\r"), end + 1


def _header_number(header, key, path):
    if key not in header:
        raise RawError(f"{path}: garbled header, no '{key}' line")
    try:
        number = int(header[key].split()[0])
    except (ValueError, IndexError):
        raise RawError(f"{path}: garbled header, '{key}: {header[key]}'") from None
    if number < 1:
        raise RawError(f"{path}: garbled header, '{key}: {header[key]}'")
    return number


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _next_line(data, position, path)
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        if not header and key != "Title":
            raise RawError(f"{path}: garbled header, expected 'Title:' and found '{line[:40]}'")
        if not colon:
            raise RawError(f"{path}: garbled header line '{line[:40]}'")
        key = key.strip()
        if key == "Variables":
            count = _header_number(header, "No. Variables", path)
            for index in range(count):
                line, position = _next_line(data, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{path}: garbled variable line '{line[:40]}'")
                names.append(normal_name(fields[1]))
            continue
        if key in ("Binary", "Values"):
            break
        header[key] = value.strip()

    if not names:
        raise RawError(f"{path}: garbled header, no variables")
    points = _header_number(header, "No. Points", path)
    flags = header.get("Flags", "").lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawError(f"{path}: garbled header, flags '{header.get('Flags', '')}'")

    if key == "Binary":
        table, position = _binary_values(data, position, len(names), points, is_complex, path)
    else:
        table, position = _ascii_values(data, position, len(names), points, is_complex, path)

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    plot = Plot(header.get("Title", ""), header.get("Plotname", ""), is_complex, names, vectors)
    return plot, position


# DATA

def _binary_values(data, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = count * points * width
    if position + size > len(data):
        have = (len(data) - position) // (count * width)
        raise RawError(f"{path}: truncated, {have} of {points} points")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).copy(), position + size


_TOKEN = re.compile(rb"\S+")


def _ascii_values(data, position, count, points, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        tokens = []
        while len(tokens) < count + 1:
            match = _TOKEN.search(data, position)
            if match is None:
                raise RawError(f"{path}: truncated, {point} of {points} points")
            tokens.append(match.group())
            position = match.end()
        if tokens[0] != str(point).encode():
            raise RawError(f"{path}: truncated or garbled at point {point} of {points}")
        try:
            for index, token in enumerate(tokens[1:]):
                if is_complex:
                    real, imaginary = token.split(b",")
                    table[point, index] = complex(float(real), float(imaginary))
                else:
                    table[point, index] = float(token)
        except ValueError:
            raise RawError(f"{path}: garbled value at point {point} of {points}") from None
    return table, position
