# --------------------------------------------------------------------------
# raw.py  ngspice binary raw file reader
# --------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list[str]
    data: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"no vector {name!r} in plot {self.name!r}")
        return self.data[key]

    @property
    def points(self):
        return len(next(iter(self.data.values())))


def _header_line(blob, pos, path):
    end = blob.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: header ends early")
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def read_raw(path):
    """Return every plot in an ngspice raw file, real or complex."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    if not blob:
        raise RawError(f"{path}: empty file")

    plots = []
    pos = 0
    while pos < len(blob):
        fields = {}
        variables = []
        while True:
            line, pos = _header_line(blob, pos, path)
            if line.startswith("Variables:"):
                count = _count(fields, "no. variables", path)
                for _ in range(count):
                    line, pos = _header_line(blob, pos, path)
                    parts = line.split()
                    if len(parts) < 3:
                        raise RawError(f"{path}: garbled variable line {line!r}")
                    variables.append(parts[1].lower())
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                break
            if ":" not in line:
                raise RawError(f"{path}: garbled header line {line!r}")
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

        if line.startswith("Values:"):
            raise RawError(f"{path}: ASCII raw files are not read; set filetype=binary")
        count = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if len(variables) != count:
            raise RawError(f"{path}: header names {count} variables, lists {len(variables)}")
        flags = fields.get("flags", "real").lower()
        width = 2 if "complex" in flags else 1
        size = points * count * width * 8
        if pos + size > len(blob):
            raise RawError(
                f"{path}: truncated, {len(blob) - pos} data bytes where "
                f"{points} points of {count} variables need {size}")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=pos)
        pos += size
        plot = Plot(fields.get("title", ""), fields.get("plotname", ""), flags, variables)
        if width == 2:
            table = values.reshape(points, count, 2)
            table = table[..., 0] + 1j * table[..., 1]
        else:
            table = values.reshape(points, count)
        for column, name in enumerate(variables):
            plot.data[name] = table[:, column].copy()
        plots.append(plot)
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    return plots


def _count(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid {key!r}") from None
