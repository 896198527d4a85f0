# ---------------------------------------------------------------------------
# rawfile.py  Reader for ngspice raw files
# ---------------------------------------------------------------------------
"""Read the plots of an ngspice raw file, binary or ASCII, real or complex.

A file that ends early, a header that can't be parsed or a missing vector
raises RawError, so a measurement never runs on part of a simulation.
"""

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, variables, data):
        self.name = name
        self.variables = variables
        self.data = data

    def __contains__(self, key):
        return self._find(key) is not None

    def __getitem__(self, key):
        name = self._find(key)
        if name is None:
            raise RawError(f"vector {key} is not in plot '{self.name}'")
        return self.data[name]

    def _find(self, key):
        """The vector's name as saved. An inner net of an extracted, flattened
        block is saved with the levels below the block joined by '_'
        (xcore.xc0.xr1.q as xcore.xc0_xr1_q), so those forms are tried in turn."""
        name = normalise(key)
        parts = name.split(".")
        for split in range(len(parts), 0, -1):
            candidate = ".".join(parts[:split - 1] + ["_".join(parts[split - 1:])])
            if candidate in self.data:
                return candidate
        return None

    @property
    def time(self):
        return self[self.variables[0]]


def normalise(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        name = name[2:-1] + "#branch"
    return name


def read(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_plot(path, prefix="transient"):
    for plot in read(path):
        if plot.name.lower().startswith(prefix.lower()):
            return plot
    raise RawError(f"{path}: no plot named {prefix}")


def _line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends early")
    return blob[position:end].decode("ascii", "replace").rstrip("\r"), end + 1


def _read_plot(blob, position, path):
    header = {}
    variables = []
    while True:
        line, position = _line(blob, position, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                line, position = _line(blob, position, path)
                fields = line.split()
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line '{line}'")
                variables.append(normalise(fields[1]))
            continue
        header[key] = value.strip()
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(variables) != count:
        raise RawError(f"{path}: {len(variables)} of {count} variables listed")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1

    if key == "binary":
        size = points * count * width * 8
        if position + size > len(blob):
            raise RawError(f"{path}: {len(blob) - position} of {size} data bytes")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
    else:
        values, position = _ascii_values(blob, position, points, count, width, path)

    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, count)
    data = {name: table[:, index].copy() for index, name in enumerate(variables)}
    return Plot(header.get("plotname", ""), variables, data), position


def _ascii_values(blob, position, points, count, width, path):
    values = []
    for point in range(points):
        for index in range(count):
            line, position = _line(blob, position, path)
            fields = line.split()
            if index == 0:
                if not fields or fields[0] != str(point):
                    raise RawError(f"{path}: point {point} is missing")
                fields = fields[1:]
            if not fields:
                raise RawError(f"{path}: empty value at point {point}")
            try:
                parts = [float(part) for part in fields[0].split(",")]
            except ValueError:
                raise RawError(f"{path}: bad value '{fields[0]}' at point {point}")
            if len(parts) != width:
                raise RawError(f"{path}: bad value '{fields[0]}' at point {point}")
            values.extend(parts)
    return np.array(values), position


def _count(header, key, path):
    try:
        return int(header[key].split()[0])
    except (KeyError, ValueError, IndexError):
        raise RawError(f"{path}: header has no '{key}'")
