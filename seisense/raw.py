"""ngspice raw files"""

import dataclasses
import os
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not understood."""


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    vectors: dict

    @property
    def scale(self):
        return next(iter(self.vectors.values()))

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"no vector {name} in plot '{self.name}' (has {', '.join(list(self.vectors)[:12])})") from None


def _header(data, start, path):
    """The header lines of one plot, and the offset where its values begin."""
    fields, variables = {}, []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, variables, key, position
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 2:
                    raise RawError(f"{path}: unreadable variable line {words}")
                variables.append(words[1].lower())
            continue
        if not key and not value:
            continue
        if not value and key and not fields:
            raise RawError(f"{path}: not a raw file (first line '{line[:40]}')")
        fields[key] = value.strip()


def _plot(data, start, path):
    fields, variables, form, position = _header(data, start, path)
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks its variable or point count") from None
    if count != len(variables) or count == 0:
        raise RawError(f"{path}: {count} variables announced, {len(variables)} listed")
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    if form == "binary":
        size = count * points * 8
        if len(data) - position < size:
            raise RawError(f"{path}: {points} points announced, data cut short")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        position += size
    else:
        table, lines = np.empty((points, count)), data[position:].decode("latin-1").split("\n")
        index = 0
        try:
            for point in range(points):
                for variable in range(count):
                    while not lines[index].strip():
                        index += 1
                    words = lines[index].split()
                    table[point, variable] = float(words[-1])
                    index += 1
        except (IndexError, ValueError):
            raise RawError(f"{path}: values cut short or garbled at point {point}") from None
        position += len("\n".join(lines[:index]).encode("latin-1")) + 1
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    vectors = {name: table[:, column].copy() for column, name in enumerate(variables)}
    return Plot(fields.get("title", ""), fields.get("plotname", ""), vectors), position


def read_all(path):
    """Every plot in the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise RawError(f"{path}: empty raw file")
    plots, position = [], 0
    while position < len(data) and data[position:].strip():
        plot, position = _plot(data, position, path)
        plots.append(plot)
    return plots


def read(path):
    """The one plot of a raw file."""
    plots = read_all(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots, where one was expected")
    return plots[0]


def run_inputs(argv):
    """The run folder and supply of a post script: the arguments FOLDER [VDD], or signoff's SIGNOFF_DIR and
    SIGNOFF_VDD. A supply that is neither given nor readable raises ValueError."""
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 2 else float(argv[1])
    except (KeyError, ValueError) as error:
        raise ValueError(f"no supply voltage given ({error})") from None
    return folder, vdd
