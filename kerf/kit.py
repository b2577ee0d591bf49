# --------------------------------------------------------------------------
# kit.py  sky130 kit files, corners and the tt Liberty header
# --------------------------------------------------------------------------
import codecs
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
HEADER_BYTES = 200_000

_SIMPLE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*:\s*(.*?)\s*;\s*$", re.M)
_CAPACITIVE = re.compile(r"capacitive_load_unit\s*\(\s*([^,]+)\s*,\s*\"?(\w+)\"?\s*\)")
_BRACE = re.compile(r"[{}]")


class _Text:
    """Liberty text and the file it came from, so that errors give file and line."""

    def __init__(self, text, path="Liberty text"):
        self.text = text
        self.path = path

    def at(self, position):
        return f"{self.path}:{self.text.count(chr(10), 0, position) + 1}"

    def unclosed(self, opening):
        """Error for the group whose brace is at OPENING, open at the end of the text."""
        start = self.text.rfind("\n", 0, opening) + 1
        group = self.text[start:opening].strip()
        last = self.text.count("\n") + 1
        return KitError(f"{self.at(opening)}: {group} is not closed before the file ends "
                        f"at line {last}")


def _read(path, size=-1):
    """A Liberty file, or its first SIZE bytes, as UTF-8; returns the text and
    whether the whole file was read."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read(size)
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from None
    whole = size < 0 or len(blob) < size

    # a character cut by SIZE is left out, not taken for a bad byte
    try:
        text = codecs.getincrementaldecoder("utf-8")().decode(blob, final=whole)
    except UnicodeDecodeError as error:
        line = blob.count(b"\n", 0, error.start) + 1
        raise KitError(f"{path}:{line}: byte 0x{blob[error.start]:02x} is not UTF-8") from None
    return _Text(text, path), whole


def _check_closed(source):
    """Raise if the text ends inside a group, naming the outermost one under the library."""
    open_braces = []
    for match in _BRACE.finditer(source.text):
        if match.group() == "{":
            open_braces.append(match.start())
        elif open_braces:
            open_braces.pop()
    if len(open_braces) > 1:
        raise source.unclosed(open_braces[1])
    if open_braces:
        raise source.unclosed(open_braces[0])


def _strip(value):
    return value.strip().strip('"')


def read_header(path):
    """Thresholds, derate and units of a kit Liberty, from its library header."""
    source, whole = _read(path, HEADER_BYTES)
    cut = source.text.find("cell (")
    if cut < 0 and whole:
        _check_closed(source)
    head = source.text if cut < 0 else source.text[:cut]
    values = {}
    for match in _SIMPLE.finditer(head):
        values.setdefault(match.group(1), (_strip(match.group(2)), match.start(2)))
    match = _CAPACITIVE.search(head)
    if match:
        try:
            scale = float(match.group(1))
        except ValueError:
            raise KitError(f"{source.at(match.start())}: capacitive_load_unit scale "
                           f"{match.group(1).strip()!r} is not a number") from None
        values["capacitive_load_unit"] = ((scale, match.group(2)), match.start())
    missing = [name for name in HEADER_ATTRIBUTES if name not in values]
    if missing:
        raise KitError(f"{path}: header lacks {', '.join(missing)}")

    header = {}
    for name in HEADER_ATTRIBUTES:
        value, position = values[name]
        if name.endswith("_pct_rise") or name.endswith("_pct_fall") or name == "slew_derate_from_library":
            try:
                value = float(value)
            except ValueError:
                raise KitError(f"{source.at(position)}: {name} is not a number: "
                               f"{value!r}") from None
        header[name] = value
    if header["time_unit"] != "1ns":
        raise KitError(f"{source.at(values['time_unit'][1])}: time_unit "
                       f"{header['time_unit']!r}, expected 1ns")
    if header["capacitive_load_unit"] != (1.0, "pf"):
        raise KitError(f"{source.at(values['capacitive_load_unit'][1])}: capacitive_load_unit "
                       f"{header['capacitive_load_unit']!r}, expected 1 pf")
    return header


def _group_end(source, start):
    """Position after the brace that closes the group whose name starts at START."""
    opening = source.text.index("{", start)
    depth = 0
    for match in _BRACE.finditer(source.text, opening):
        if match.group() == "{":
            depth += 1
        else:
            depth -= 1
            if depth == 0:
                return match.end()
    raise source.unclosed(opening)


def _groups(source, kind, name=None):
    """(name, body start, body end) of every group KIND(NAME) at any depth."""
    pattern = re.compile(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{")
    for match in pattern.finditer(source.text):
        if name is None or match.group(1) == name:
            end = _group_end(source, match.start())
            yield match.group(1), match.end(), end - 1


def _children(source, start, end):
    """Top-level groups between START and END as (kind, name, body start, body end)."""
    pattern = re.compile(r"\b(\w+)\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{")
    position = start
    while True:
        match = pattern.search(source.text, position, end)
        if not match:
            return
        close = _group_end(source, match.start())
        yield match.group(1), match.group(2), match.end(), close - 1
        position = close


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


def _index(source, start, end, number):
    pattern = re.compile(rf"index_{number}\s*\(\s*\"([^\"]*)\"\s*\)")
    match = pattern.search(source.text, start, end)
    if not match:
        return None
    values = []
    for value in match.group(1).split(","):
        try:
            values.append(float(value))
        except ValueError:
            raise KitError(f"{source.at(match.start())}: index_{number} holds "
                           f"{value.strip()!r}, which is not a number") from None
    return values


def _cell(source, cell):
    """Body span of CELL; a text cut before the cell ends is named as such."""
    for _, start, end in _groups(source, "cell", cell):
        return start, end
    _check_closed(source)
    raise KitError(f"{source.path}: no cell {cell!r}")


def _templates(source):
    counts = {}
    for name, start, end in _groups(source, "lu_table_template"):
        counts[name] = tuple(len(_index(source, start, end, n) or []) for n in (1, 2))
    return counts


def templates(text, path="Liberty text"):
    """Index counts of every lu_table_template, by name."""
    return _templates(_Text(text, path))


def named_table(liberty, cell, pin, related, timing_type, table):
    """Index axes of one kit table, checked against its template's index count."""
    source, _ = _read(liberty)
    counts = _templates(source)
    cell_start, cell_end = _cell(source, cell)
    for kind, name, pin_start, pin_end in _children(source, cell_start, cell_end):
        if kind != "pin" or name != pin:
            continue
        for child, _, timing_start, timing_end in _children(source, pin_start, pin_end):
            if child != "timing":
                continue
            attributes = _top_simple(source.text[timing_start:timing_end])
            if attributes.get("related_pin") != related or attributes.get("timing_type") != timing_type:
                continue
            for group, template, start, end in _children(source, timing_start, timing_end):
                if group != table:
                    continue
                axes = [_index(source, start, end, 1), _index(source, start, end, 2)]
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
