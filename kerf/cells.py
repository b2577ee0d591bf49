# --------------------------------------------------------------------------
# cells.py  cell descriptions and resolved netlists
# --------------------------------------------------------------------------
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kerf.kit import ROOT

CELLS = ROOT / "cells" / "cells.toml"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    netlist: Path
    area: float
    inputs: list
    outputs: list
    function: dict
    arcs: list
    ff: dict = field(default_factory=dict)
    clock: dict = field(default_factory=dict)
    preset: dict = field(default_factory=dict)

    @property
    def ports(self):
        return [*self.inputs, *SUPPLIES, *self.outputs]

    @property
    def sequential(self):
        return bool(self.ff)

    def arcs_of(self, kind):
        return [arc for arc in self.arcs if arc["kind"] == kind]


def load(path=CELLS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None
    cells = {}
    for name, entry in data.items():
        try:
            cell = Cell(name=name, netlist=ROOT / entry["netlist"], area=float(entry["area"]),
                        inputs=list(entry["inputs"]), outputs=list(entry["outputs"]),
                        function=dict(entry["function"]), arcs=list(entry["arcs"]),
                        ff=dict(entry.get("ff", {})), clock=dict(entry.get("clock", {})),
                        preset=dict(entry.get("preset", {})))
        except KeyError as error:
            raise CellError(f"{path}: cell {name} lacks {error}") from None
        pins = set(cell.inputs) | set(cell.outputs)
        for arc in cell.arcs:
            for key in ("from", "to", "pin", "clock"):
                if key in arc and arc[key] not in pins:
                    raise CellError(f"{path}: {name} arc names pin {arc[key]!r} that the cell lacks")
        for node, sense in cell.preset.items():
            if sense.lstrip("!") not in cell.outputs or sense.count("!") > 1:
                raise CellError(f"{path}: {name} preset node {node} follows {sense!r}, which is "
                                "not an output or its complement")
        cells[name] = cell
    return cells


def get(name, path=CELLS):
    cells = load(path)
    if name not in cells:
        raise CellError(f"unknown cell {name!r}; {path} has {', '.join(cells)}")
    return cells[name]


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
_INSTANCE = re.compile(r"^[Xx]\S*\s+(.*)$", re.M)


def _check_ports(cell, text):
    match = _SUBCKT.search(text)
    if not match or match.group(1) != cell.name:
        raise CellError(f"{cell.netlist}: no .subckt {cell.name}")
    ports = match.group(2).split()
    if ports != cell.ports:
        raise CellError(f"{cell.netlist}: ports {ports}, cells.toml gives {cell.ports}")


def resolve(name, path=CELLS):
    """Text of NAME's netlist with the netlists of every own subcell it uses."""
    cells = load(path)
    done = []
    order = []

    def visit(cell_name, stack):
        if cell_name in stack:
            raise CellError(f"subcell loop through {cell_name}")
        if cell_name in done:
            return
        cell = cells[cell_name]
        try:
            text = cell.netlist.read_text()
        except OSError as error:
            raise CellError(f"{cell.netlist}: {error.strerror}") from None
        _check_ports(cell, text)
        for line in _INSTANCE.findall(text):
            tokens = [token for token in line.split() if "=" not in token]
            if tokens and tokens[-1] in cells:
                visit(tokens[-1], stack + [cell_name])
        done.append(cell_name)
        order.append(text)

    if name not in cells:
        raise CellError(f"unknown cell {name!r}")
    visit(name, [])
    return "\n".join(order)


def write_netlist(name, folder=ROOT / "build" / "netlists"):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.spice"
    text = resolve(name)
    if not target.exists() or target.read_text() != text:
        temporary = target.with_suffix(f".tmp{id(text)}")
        temporary.write_text(text)
        temporary.replace(target)
    return target
