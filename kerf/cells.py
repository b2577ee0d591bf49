# --------------------------------------------------------------------------
# cells.py  cell descriptions and resolved netlists
# --------------------------------------------------------------------------
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kerf import expression
from kerf.kit import ROOT

CELLS = ROOT / "cells" / "cells.toml"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# state variables of the ff or latch group that the Liberty writer declares
STATES = ("IQ", "IQ_N")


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
    latch: dict = field(default_factory=dict)
    clock: dict = field(default_factory=dict)
    preset: dict = field(default_factory=dict)

    @property
    def ports(self):
        return [*self.inputs, *SUPPLIES, *self.outputs]

    @property
    def sequential(self):
        return bool(self.ff or self.latch)

    @property
    def mode(self):
        """Search mode of the constraint arcs: flop or latch."""
        return "latch" if self.latch else "flop"

    def edge_of(self, arc):
        """Edge of the related pin that an edge arc times."""
        return arc.get("edge", self.clock.get("edge"))

    def arcs_of(self, kind):
        return [arc for arc in self.arcs if arc["kind"] == kind]

    @property
    def clear(self):
        """The ff group's clear expression, or an empty string."""
        return self.ff.get("clear", "")

    @property
    def clear_pin(self):
        return self.clear.lstrip("!")

    @property
    def clear_level(self):
        """Level of the clear pin that clears the flop."""
        return 0 if self.clear.startswith("!") else 1


# keys of a cell and of each kind of arc; any other key is an error
CELL_KEYS = {"netlist", "area", "inputs", "outputs", "function", "arcs", "ff", "latch", "clock",
             "preset"}
ARC_KEYS = {
    "combinational": ({"kind", "from", "to", "sense"}, {"side"}),
    "edge":          ({"kind", "from", "to"}, {"edge", "when", "side"}),
    "clear":         ({"kind", "from", "to"}, set()),
    "setup":         ({"kind", "pin", "clock"}, {"when", "side"}),
    "hold":          ({"kind", "pin", "clock"}, {"when", "side"}),
    "recovery":      ({"kind", "pin", "clock"}, {"side", "added_index"}),
}

# axes of a constraint arc's tables that added_index may extend
INDEX_AXES = ("related", "constrained")
CONSTRAINT_KINDS = ("setup", "hold", "recovery")

# keys that each group needs, and those that it may add
GROUP_KEYS = {
    "ff":    ({"clocked_on", "next_state"}, {"clear"}),
    "latch": ({"enable", "data_in"}, set()),
    "clock": ({"pin", "edge"}, set()),
}
SENSES = ("positive_unate", "negative_unate")
EDGES = ("rise", "fall")


def load(path=CELLS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None
    except UnicodeDecodeError as error:
        raise CellError(f"{path}: not text: {error.reason}") from None
    cells = {}
    for name, entry in data.items():
        cell = _cell(name, entry, path)
        _check(cell, path)
        cells[name] = cell
    return cells


def _cell(name, entry, path):
    """One cell's entry, each key of the type it must have."""
    def fail(text):
        raise CellError(f"{path}: cell {name} {text}")

    if not isinstance(entry, dict):
        fail("is not a table")
    unknown = sorted(set(entry) - CELL_KEYS)
    if unknown:
        fail(f"has unknown key {unknown[0]!r}")
    for key in ("netlist", "area", "inputs", "outputs", "function", "arcs"):
        if key not in entry:
            fail(f"lacks {key!r}")
    if not isinstance(entry["netlist"], str):
        fail("netlist is not a path")
    if isinstance(entry["area"], bool) or not isinstance(entry["area"], (int, float)) \
            or entry["area"] <= 0:
        fail(f"area {entry['area']!r} is not a positive number")
    for key in ("inputs", "outputs"):
        value = entry[key]
        if not isinstance(value, list) or not value or \
                not all(isinstance(pin, str) and pin for pin in value):
            fail(f"{key} is not a list of pin names")
    if not isinstance(entry["arcs"], list) or not all(isinstance(arc, dict) for arc in entry["arcs"]):
        fail("arcs is not a list of tables")
    for key in ("function", "ff", "latch", "clock", "preset"):
        value = entry.get(key, None)
        if value is None:
            continue
        if not isinstance(value, dict) or not value:
            fail(f"{key} group is not a table of keys")
        if not all(isinstance(item, str) for item in value.values()):
            fail(f"{key} group holds a value that is not a string")
    for arc in entry["arcs"]:
        side = arc.get("side", {})
        if not isinstance(side, dict):
            fail(f"arc {arc} has a side that is not a table")
    return Cell(name=name, netlist=ROOT / entry["netlist"], area=float(entry["area"]),
                inputs=list(entry["inputs"]), outputs=list(entry["outputs"]),
                function=dict(entry["function"]), arcs=list(entry["arcs"]),
                ff=dict(entry.get("ff", {})), latch=dict(entry.get("latch", {})),
                clock=dict(entry.get("clock", {})), preset=dict(entry.get("preset", {})))


def _check(cell, path):
    name = cell.name

    def fail(text):
        raise CellError(f"{path}: {name} {text}")

    pins = set(cell.inputs) | set(cell.outputs)
    if len(pins) != len(cell.inputs) + len(cell.outputs):
        fail("lists a pin twice, or as both input and output")
    if set(cell.function) != set(cell.outputs):
        fail(f"function names {sorted(cell.function)}, where the outputs are {cell.outputs}")
    for group, (keys, optional) in GROUP_KEYS.items():
        value = getattr(cell, group)
        if value and not keys <= set(value) <= keys | optional:
            wanted = f"{sorted(keys)}" + (f" and optionally {sorted(optional)}" if optional else "")
            fail(f"{group} group has keys {sorted(value)}, where {wanted} are wanted")
    if cell.ff and cell.latch:
        fail("has both an ff and a latch group")
    if cell.sequential and not cell.clock:
        fail("is a flop or latch without a clock group")
    if cell.clock and not cell.sequential:
        fail("has a clock group but no ff or latch group")
    _check_functions(cell, fail)
    if cell.ff:
        if cell.ff["clocked_on"].lstrip("!") not in cell.inputs:
            fail(f"ff clocked_on {cell.ff['clocked_on']!r} is not an input")
        if cell.ff["next_state"] not in cell.inputs:
            fail(f"ff next_state {cell.ff['next_state']!r} is not an input")
        if "clear" in cell.ff and (cell.clear_pin not in cell.inputs or cell.clear.count("!") > 1
                                   or cell.clear_pin in (cell.ff["next_state"],
                                                         cell.ff["clocked_on"].lstrip("!"))):
            fail(f"ff clear {cell.clear!r} is not a pin or its complement apart from clock "
                 "and data")
    if cell.clock:
        if cell.clock["pin"] not in cell.inputs or cell.clock["edge"] not in EDGES:
            fail(f"clock group {cell.clock} names no input and edge")
    if cell.latch:
        for key in ("enable", "data_in"):
            if cell.latch[key] not in cell.inputs:
                fail(f"latch {key} {cell.latch[key]!r} is not an input")
        if cell.latch["enable"] != cell.clock["pin"]:
            fail(f"latch enable {cell.latch['enable']} is not the clock pin {cell.clock['pin']}")

    for arc in cell.arcs:
        kind = arc.get("kind")
        if kind not in ARC_KEYS:
            fail(f"arc kind {kind!r} is none of {', '.join(ARC_KEYS)}")
        needed, optional = ARC_KEYS[kind]
        if not needed <= set(arc):
            fail(f"{kind} arc lacks {sorted(needed - set(arc))[0]!r}")
        unknown = sorted(set(arc) - needed - optional)
        if unknown:
            fail(f"{kind} arc has unknown key {unknown[0]!r}")
        if "when" in arc:
            if kind == "edge":
                label = f"edge arc {arc['from']} to {arc['to']} when"
            else:
                label = f"{kind} arc of {arc['pin']} on {arc['clock']} when"
            if not isinstance(arc["when"], str):
                fail(f"{label} {arc['when']!r} is not a string")
            _parse(label, arc["when"], cell.inputs, fail)
        for key in ("from", "to", "pin", "clock"):
            if key in arc and arc[key] not in pins:
                fail(f"arc names pin {arc[key]!r} that the cell lacks")
        for key, side in (("from", cell.inputs), ("pin", cell.inputs), ("clock", cell.inputs),
                          ("to", cell.outputs)):
            if key in arc and arc[key] not in side:
                fail(f"{kind} arc {key} {arc[key]!r} is not an "
                     f"{'output' if key == 'to' else 'input'}")
        if kind == "combinational" and arc["sense"] not in SENSES:
            fail(f"arc {arc['from']} to {arc['to']} has sense {arc['sense']!r}")
        own = {arc.get(key) for key in ("from", "pin", "clock")}
        for pin, level in arc.get("side", {}).items():
            if pin not in cell.inputs or pin in own or isinstance(level, bool) \
                    or level not in (0, 1):
                fail(f"{kind} arc {_arc_name(arc)} holds side input {pin!r} at {level!r}")
        if kind in ("clear", "recovery"):
            pin = arc.get("from", arc.get("pin"))
            if not cell.clear or pin != cell.clear_pin:
                fail(f"{kind} arc of {pin} names no clear pin of the ff group")
        if kind in CONSTRAINT_KINDS:
            moved = {arc["pin"], arc["clock"]}
            held = set(arc.get("side", {}))
            unheld = [pin for pin in cell.inputs if pin not in moved | held]
            if unheld:
                fail(f"{kind} arc of {arc['pin']} does not hold side input {unheld[0]!r}")
        if cell.clear and kind in ("edge", "setup", "hold") and \
                arc.get("side", {}).get(cell.clear_pin) != 1 - cell.clear_level:
            fail(f"{kind} arc {_arc_name(arc)} does not hold {cell.clear_pin} at its inactive "
                 f"level {1 - cell.clear_level}")
        if "added_index" in arc:
            _check_added_index(arc, fail)
        if kind == "recovery":
            data = cell.ff["next_state"]
            if arc.get("side", {}).get(data) != 1:
                fail(f"recovery arc of {arc['pin']} must hold {data} at 1, so that the "
                     "released flop stores 1")
        if kind == "edge" and cell.edge_of(arc) not in EDGES:
            fail(f"edge arc {arc['from']} to {arc['to']} has no edge")
        if kind != "combinational" and not cell.sequential:
            fail(f"is combinational but has {kind} arcs")
        if kind in CONSTRAINT_KINDS and arc["clock"] != cell.clock["pin"]:
            fail(f"{kind} arc is related to {arc['clock']}, not the clock pin")
    _check_storage_arcs(cell, fail)

    for node, sense in cell.preset.items():
        if sense.lstrip("!") not in cell.outputs or sense.count("!") > 1:
            fail(f"preset node {node} follows {sense!r}, which is not an output or its complement")


def arc_axes(arc, axes):
    """The constraint index of one arc's tables: the cell's AXES, with the points that
    the arc's added_index gives on its related and constrained axes."""
    added = arc.get("added_index", {})
    return [sorted(set(axes[0]) | set(added.get("related", []))),
            sorted(set(axes[1]) | set(added.get("constrained", [])))]


def _check_added_index(arc, fail):
    """added_index maps related or constrained to rising positive transitions in ns."""
    added = arc["added_index"]
    name = f"{arc['kind']} arc {_arc_name(arc)} added_index"
    if not isinstance(added, dict) or not added or not set(added) <= set(INDEX_AXES):
        fail(f"{name} {added!r} is not a table of {' and '.join(INDEX_AXES)}")
    for axis, values in added.items():
        if not isinstance(values, list) or not values or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                for value in values) or any(b <= a for a, b in zip(values, values[1:])):
            fail(f"{name} {axis} {values!r} is not a rising list of positive transitions")


def _arc_name(arc):
    if "from" in arc:
        return f"{arc['from']} to {arc['to']}"
    return f"of {arc['pin']} on {arc['clock']}"


def _parse(label, text, pins, fail):
    try:
        expression.parse(text, pins)
    except expression.ExpressionError as error:
        fail(f"{label} {text!r}: {error}")


def _check_functions(cell, fail):
    """Output functions over the inputs and state; ff and latch keys over the inputs."""
    states = STATES if cell.sequential else ()
    for pin in cell.outputs:
        _parse(f"function of {pin}", cell.function[pin], [*cell.inputs, *states], fail)
    for group in ("ff", "latch"):
        for key, text in sorted(getattr(cell, group).items()):
            _parse(f"{group} {key}", text, cell.inputs, fail)


def _check_storage_arcs(cell, fail):
    """A latch times D to Q and the opening edge; a flop times only its active edge."""
    if not cell.sequential:
        return
    closing = cell.clock["edge"]
    edges = [arc for arc in cell.arcs if arc["kind"] == "edge"]
    through = [arc for arc in cell.arcs if arc["kind"] == "combinational"]
    if cell.latch:
        data_in = cell.latch["data_in"]
        if not any(arc["from"] == data_in for arc in through):
            fail(f"is a latch but has no combinational arc from {data_in}: flop arcs on a latch")
        enable = cell.latch["enable"]
        opened = 1 if closing == "fall" else 0
        for arc in through:
            if arc.get("side", {}).get(enable, opened) != opened:
                fail(f"holds {enable} closed on its {arc['from']} to {arc['to']} arc")
        if any(cell.edge_of(arc) == closing for arc in edges):
            fail(f"is a latch but has an edge arc on its closing {closing} edge: flop arcs on a "
                 "latch")
    else:
        if through:
            fail("is a flop but has a combinational arc: latch arcs on a flop")
        if any(cell.edge_of(arc) != closing for arc in edges):
            fail(f"is a flop but has an edge arc off its active {closing} edge: latch arcs on a "
                 "flop")


def get(name, path=CELLS):
    cells = load(path)
    if name not in cells:
        raise CellError(f"unknown cell {name!r}; {path} has {', '.join(cells)}")
    return cells[name]


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------
# ngspice ends a line at a $ that opens it or follows a blank or comma
_DOLLAR = re.compile(r"(^|[ \t,])\$.*$")


def _cards(text):
    """Statements of a netlist as ngspice reads them, comments dropped and + lines joined."""
    found = []
    for line in text.splitlines():
        line = _DOLLAR.sub(r"\1", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def _subckts(statements):
    """Name and ports of each .subckt card, parameters left off."""
    for card in statements:
        tokens = card.split()
        if tokens[0].lower() != ".subckt" or len(tokens) < 2:
            continue
        ports = []
        for token in tokens[2:]:
            if token.lower() == "params:" or "=" in token:
                break
            ports.append(token)
        yield tokens[1], ports


def _check_ports(cell, statements):
    subckts = list(_subckts(statements))
    ports = next((ports for name, ports in subckts if name.lower() == cell.name.lower()), None)
    if ports is None:
        others = f"; it defines {', '.join(name for name, _ in subckts)}" if subckts else ""
        raise CellError(f"{cell.netlist}: no .subckt {cell.name}{others}")
    if ports != cell.ports:
        raise CellError(f"{cell.netlist}: ports {ports}, cells.toml gives {cell.ports}")


def _instances(statements):
    """Subcircuit named by each X card."""
    for card in statements:
        if card[0] not in "Xx":
            continue
        tokens = [token for token in card.split()[1:]
                  if "=" not in token and token.lower() != "params:"]
        if tokens:
            yield tokens[-1]


def resolve(name, path=CELLS):
    """Text of NAME's netlist with the netlists of every own subcell it uses."""
    cells = load(path)
    names = {cell_name.lower(): cell_name for cell_name in cells}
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
        statements = _cards(text)
        _check_ports(cell, statements)
        for subcell in _instances(statements):
            if subcell.lower() in names:
                visit(names[subcell.lower()], stack + [cell_name])
        done.append(cell_name)
        order.append(text)

    if name not in cells:
        raise CellError(f"unknown cell {name!r}")
    visit(name, [])
    return "\n".join(order)


def write_netlist(name, folder=ROOT / "build" / "netlists", path=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.spice"
    text = resolve(name, path)
    if not target.exists() or target.read_text() != text:
        temporary = target.with_suffix(f".tmp{id(text)}")
        temporary.write_text(text)
        temporary.replace(target)
    return target
