"""Reader for ngspice raw files, binary or ASCII, one plot or several."""

import os

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __getitem__(self, name):
        # ngspice writes a current-typed let vector under i(name)
        keys = (name.lower(), f"i({name.lower()})")
        for key in keys:
            for index, vector in enumerate(self.names):
                if vector.lower() == key:
                    return self.data[index]
        raise RawError(f"vector {name!r} is not in plot {self.name!r} (has {', '.join(self.names)})")

    @property
    def scale(self):
        return self.data[0]


def _header(stream):
    fields = {}
    names = []
    while True:
        line = stream.readline()
        if not line:
            raise RawError("raw file ends inside a header")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields["no. variables"])
            for _ in range(count):
                entry = stream.readline().decode("latin-1").split()
                if len(entry) < 3:
                    raise RawError("raw file has a short variable list")
                names.append(entry[1])
            continue
        if key in ("binary", "values"):
            return fields, names, key
        fields[key] = value.strip()


def _read_plot(stream):
    fields, names, kind = _header(stream)
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"raw header lacks a count: {error}") from None
    if len(names) != variables:
        raise RawError("raw file names fewer variables than it counts")
    is_complex = "complex" in fields.get("flags", "").lower()
    width = 2 if is_complex else 1

    if kind == "binary":
        count = points * variables * width
        buffer = stream.read(count * 8)
        if len(buffer) != count * 8:
            raise RawError(f"raw file is truncated: {len(buffer) // 8} of {count} values")
        values = np.frombuffer(buffer, dtype="<f8").reshape(points, variables * width)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values = np.empty((points, variables), dtype=complex if is_complex else float)
        for point in range(points):
            for variable in range(variables):
                line = stream.readline().decode("latin-1").split()
                if not line:
                    raise RawError(f"raw file is truncated at point {point} of {points}")
                token = line[-1] if variable else line[1] if len(line) > 1 else ""
                try:
                    if is_complex:
                        real, imag = token.split(",")
                        values[point, variable] = complex(float(real), float(imag))
                    else:
                        values[point, variable] = float(token)
                except ValueError:
                    raise RawError(f"raw file has a garbled value {token!r} at point {point}") from None
    if points == 0:
        raise RawError("raw plot holds no points")
    if not np.all(np.isfinite(values)):
        raise RawError("raw plot holds a value that is not finite")
    return Plot(fields.get("title", ""), fields.get("plotname", ""), fields.get("flags", ""), names,
                [values[:, index] for index in range(variables)])


def last_plot(folder, name):
    """The last plot of the raw file name in folder, as written by a deck's final analysis."""
    return read(os.path.join(folder, name))[-1]


def read(path):
    """Every plot of a raw file, in the order written."""
    plots = []
    with open(path, "rb") as stream:
        while True:
            position = stream.tell()
            if not stream.read(1):
                break
            stream.seek(position)
            plots.append(_read_plot(stream))
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots
