# --------------------------------------------------------------------------
# results.py  committed numbers of each cell and corner
# --------------------------------------------------------------------------
import json
import math
import subprocess
from pathlib import Path

from kerf import files
from kerf.kit import ROOT

RESULTS = ROOT / "results"
FORMAT = 2


class ResultsError(Exception):
    pass


def path_of(cell, corner, root=RESULTS):
    return Path(root) / corner / f"{cell}.json"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        return "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "kerf", "cells", "decks"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def _clean(value):
    if isinstance(value, dict):
        return {key: _clean(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_clean(item) for item in value]
    if hasattr(value, "item"):
        value = value.item()
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ResultsError(f"non-finite figure {value}")
        return float(f"{value:.9g}")
    return value


def make(cell, corner, header, axes, arcs, capacitance, budget):
    header = dict(header)
    header["capacitive_load_unit"] = list(header["capacitive_load_unit"])
    return _clean({
        "format": FORMAT,
        "generator": "kerf characterise",
        "commit": commit(),
        "cell": cell,
        "corner": {"name": corner.name, "process": corner.process,
                   "vdd": corner.vdd, "temp": corner.temp},
        "header": header,
        "axes": axes,
        "arcs": arcs,
        "capacitance": capacitance,
        "budget": budget,
    })


def write(data, root=RESULTS):
    """Write atomically, so no half-written results file is ever left."""
    text = json.dumps(_clean(data), indent=1, sort_keys=False) + "\n"
    return files.write_text(path_of(data["cell"], data["corner"]["name"], root), text)


REQUIRED = ("format", "cell", "corner", "header", "axes", "arcs", "capacitance")


def load(cell, corner, root=RESULTS):
    path = path_of(cell, corner, root)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: garbled at line {error.lineno}: {error.msg}") from None
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise ResultsError(f"{path}: missing {', '.join(missing)}")
    if data["format"] != FORMAT:
        raise ResultsError(f"{path}: format {data['format']}, expected {FORMAT}")
    if data["cell"] != cell or data["corner"]["name"] != corner:
        raise ResultsError(f"{path}: holds {data['cell']} at {data['corner']['name']}")
    check(data, path)
    return data


# tables whose entries are transitions, and so never negative
TRANSITIONS = ("rise_transition", "fall_transition")


def _numbers(value, key):
    """(key, number) of every number inside VALUE, with its key path."""
    if isinstance(value, dict):
        for name, item in value.items():
            yield from _numbers(item, f"{key}.{name}" if key else name)
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from _numbers(item, f"{key}[{index}]")
    elif isinstance(value, float) or (isinstance(value, int) and not isinstance(value, bool)):
        yield key, value


def check(data, path):
    """Refuse a results file whose numbers Liberty cannot take: a number that is not
    finite anywhere, a negative capacitance or transition, and an index that is
    negative or does not rise."""
    for key, value in _numbers(data, ""):
        if not math.isfinite(value):
            raise ResultsError(f"{path}: {key} is {value}, not a finite number")
    for key, value in _numbers(data["capacitance"], "capacitance"):
        if value < 0:
            raise ResultsError(f"{path}: {key} is {value}, a negative capacitance")
    for index, arc in enumerate(data["arcs"]):
        # a clear arc keeps the tables of each side state
        places = [(f"arcs[{index}]", arc)] + [
            (f"arcs[{index}].states[{number}]", state)
            for number, state in enumerate(arc.get("states", []))]
        for where, entry in places:
            for table in TRANSITIONS:
                rows = entry.get("tables", {}).get(table)
                for key, value in _numbers(rows, f"{where}.tables.{table}"):
                    if value < 0:
                        raise ResultsError(f"{path}: {key} is {value}, a negative transition")
    places = [(f"axes.{name}", axes) for name, axes in data["axes"].items()]
    places += [(f"arcs[{index}].axes", arc["axes"]) for index, arc in enumerate(data["arcs"])
               if "axes" in arc]
    for where, axes in places:
        if not isinstance(axes, list) or len(axes) != 2:
            raise ResultsError(f"{path}: {where} is not a pair of index axes")
        for number, axis in enumerate(axes, 1):
            key = f"{where}[{number - 1}]"
            if not isinstance(axis, list) or not axis:
                raise ResultsError(f"{path}: {key} is not a list of index values")
            if any(value < 0 for _, value in _numbers(axis, key)):
                raise ResultsError(f"{path}: {key} holds a negative index value")
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise ResultsError(f"{path}: {key} does not rise: {axis}")
