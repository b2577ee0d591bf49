# --------------------------------------------------------------------------
# kit.py  sky130 kit files, corners and the tt Liberty header
# --------------------------------------------------------------------------
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kerf.limits.toml"

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
REFERENCE_HEADER = "tt_025C_1v80"

HEADER_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "time_unit", "voltage_unit", "current_unit",
    "leakage_power_unit", "pulling_resistance_unit", "capacitive_load_unit",
)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# ----------------------------------------------------------------------------
# paths
# ----------------------------------------------------------------------------
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found at {path}")
    return path


def model_library(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library missing: {path}")
    return path


def model_section(process, kit=KIT):
    """The PROCESS section of the model library, with its includes made absolute.

    ngspice's .lib statement spends about 9 s reading the whole library for one
    section, so decks take the section's lines as they stand instead; the models
    are the same.
    """
    path = model_library(kit)
    text = path.read_text()
    name = re.escape(process)
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no section {process!r}")
    lines = []
    for line in match.group(1).strip().splitlines():
        if re.match(r"\s*\.lib\b", line, re.I):
            raise KitError(f"{path}: section {process!r} calls another section: {line.strip()}")
        include = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if not target.is_file():
                raise KitError(f"{path}: section {process!r} includes {target}, which is missing")
            line = f'.include "{target}"'
        lines.append(line)
    return "\n".join(lines)


def kit_liberty(header=REFERENCE_HEADER, kit=KIT):
    path = kit_dir(kit) / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{header}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty missing: {path}")
    return path


def kit_netlist(kit=KIT):
    path = kit_dir(kit) / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"kit netlist missing: {path}")
    return path


# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{limits}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]))
        except KeyError as error:
            raise KitError(f"{limits}: corner without {error}") from None
        found[corner.name] = corner
    if not found:
        raise KitError(f"{limits}: no corners")
    return found


def corner(name, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise KitError(f"unknown corner {name!r}; {limits} names {', '.join(table)}")
    return table[name]


# ----------------------------------------------------------------------------
# Liberty text scanning
# ----------------------------------------------------------------------------
_SIMPLE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*:\s*(.*?)\s*;\s*$", re.M)
_CAPACITIVE = re.compile(r"capacitive_load_unit\s*\(\s*([^,]+)\s*,\s*\"?(\w+)\"?\s*\)")


def _strip(value):
    return value.strip().strip('"')


def read_header(path):
    """Thresholds, derate and units of a kit Liberty, from its library header."""
    path = Path(path)
    try:
        with open(path, encoding="latin-1") as handle:
            text = handle.read(200_000)
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from None
    cut = text.find("cell (")
    head = text if cut < 0 else text[:cut]
    values = {}
    for name, value in _SIMPLE.findall(head):
        values.setdefault(name, _strip(value))
    match = _CAPACITIVE.search(head)
    if match:
        values["capacitive_load_unit"] = (float(match.group(1)), match.group(2))
    missing = [name for name in HEADER_ATTRIBUTES if name not in values]
    if missing:
        raise KitError(f"{path}: header lacks {', '.join(missing)}")
    header = {}
    for name in HEADER_ATTRIBUTES:
        value = values[name]
        if name.endswith("_pct_rise") or name.endswith("_pct_fall") or name == "slew_derate_from_library":
            try:
                value = float(value)
            except ValueError:
                raise KitError(f"{path}: {name} is not a number: {value!r}") from None
        header[name] = value
    if header["time_unit"] != "1ns":
        raise KitError(f"{path}: time_unit {header['time_unit']!r}, expected 1ns")
    if header["capacitive_load_unit"] != (1.0, "pf"):
        raise KitError(f"{path}: capacitive_load_unit {header['capacitive_load_unit']!r}, expected 1 pf")
    return header


def _group_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        char = text[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise KitError("unbalanced braces")


def _groups(text, kind, name=None):
    """Yield (name, body) of every group KIND(NAME) at any depth of TEXT."""
    pattern = re.compile(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{")
    for match in pattern.finditer(text):
        if name is None or match.group(1) == name:
            end = _group_end(text, match.start())
            yield match.group(1), text[match.end():end - 1]


def _children(body):
    """Top-level groups of BODY as (kind, name, text)."""
    pattern = re.compile(r"\b(\w+)\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{")
    position = 0
    while True:
        match = pattern.search(body, position)
        if not match:
            return
        end = _group_end(body, match.start())
        yield match.group(1), match.group(2), body[match.end():end - 1]
        position = end


def _top_simple(body):
    """Simple attributes of BODY outside nested groups."""
    flat = []
    depth = 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            flat.append(char)
    return {name: _strip(value) for name, value in _SIMPLE.findall("".join(flat))}


def _index(body, number):
    match = re.search(rf"index_{number}\s*\(\s*\"([^\"]*)\"\s*\)", body)
    if not match:
        return None
    return [float(value) for value in match.group(1).split(",")]


def cell_text(liberty, cell):
    with open(liberty, encoding="latin-1") as handle:
        text = handle.read()
    for _, body in _groups(text, "cell", cell):
        return text, body
    raise KitError(f"{liberty}: no cell {cell!r}")


def templates(text):
    """Index counts of every lu_table_template, by name."""
    counts = {}
    for name, body in _groups(text, "lu_table_template"):
        counts[name] = tuple(len(_index(body, n) or []) for n in (1, 2))
    return counts


def named_table(liberty, cell, pin, related, timing_type, table):
    """Index axes of one kit table, checked against its template's index count."""
    text, body = cell_text(liberty, cell)
    counts = templates(text)
    for kind, name, pin_body in _children(body):
        if kind != "pin" or name != pin:
            continue
        for child, _, timing in _children(pin_body):
            if child != "timing":
                continue
            attributes = _top_simple(timing)
            if attributes.get("related_pin") != related or attributes.get("timing_type") != timing_type:
                continue
            for group, template, values in _children(timing):
                if group != table:
                    continue
                axes = [_index(values, 1), _index(values, 2)]
                axes = [axis for axis in axes if axis is not None]
                expected = counts.get(template)
                if expected is None:
                    raise KitError(f"{liberty}: {cell}/{pin} {table} names unknown template {template!r}")
                found = tuple(len(axis) for axis in axes) + (0,) * (2 - len(axes))
                if found != expected:
                    raise KitError(
                        f"{liberty}: {cell}/{pin} {timing_type} {table} has index counts "
                        f"{found}, template {template!r} has {expected}")
                return axes
    raise KitError(f"{liberty}: {cell}/{pin} has no {table} of {timing_type} related to {related}")


# ----------------------------------------------------------------------------
# characterisation axes
# ----------------------------------------------------------------------------
AXIS_CELL = "sky130_fd_sc_hd__dfrtn_1"


def delay_axes(liberty=None):
    liberty = liberty or kit_liberty()
    return named_table(liberty, AXIS_CELL, "Q", "CLK_N", "falling_edge", "cell_rise")


def constraint_axes(liberty=None):
    liberty = liberty or kit_liberty()
    return named_table(liberty, AXIS_CELL, "D", "CLK_N", "setup_falling", "rise_constraint")
