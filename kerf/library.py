# --------------------------------------------------------------------------
# library.py  results to Liberty groups
# --------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

from kerf import cells as cell_table
from kerf import kit
from kerf.kit import ROOT
from kerf.liberty.model import Group

LIBRARY_PREFIX = "kerf_sky130__"
DELAY_TEMPLATE = "kerf_delay_{0}_{1}"
CONSTRAINT_TEMPLATE = "kerf_constraint_{0}_{1}"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CLEAR_TABLES = ("cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_KINDS = ("setup", "hold", "recovery")
PG_PINS = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)


TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12}


class LibraryError(Exception):
    pass


def time_scale(header):
    """Factor from the nanoseconds of the results to the library's time_unit."""
    text = str(header.get("time_unit", "")).strip().strip('"')
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-z]+)", text)
    if not match or match.group(2) not in TIME_UNITS or float(match.group(1)) <= 0:
        raise LibraryError(f"time_unit {text!r} is not a time")
    return 1e-9 / (float(match.group(1)) * TIME_UNITS[match.group(2)])


def library_name(corner):
    return f"{LIBRARY_PREFIX}{corner}"


def cell_library_name(corner, cell):
    """Name of a per-cell file's library, so that any set of them reads together."""
    return f"{LIBRARY_PREFIX}{corner}__{cell}"


def _templates(axes):
    delay = DELAY_TEMPLATE.format(len(axes["delay"][0]), len(axes["delay"][1]))
    constraint = CONSTRAINT_TEMPLATE.format(len(axes["constraint"][0]), len(axes["constraint"][1]))
    return delay, constraint


def constraint_templates(data):
    """{template name: axes in ns} of every constraint index in the library: the
    results' own, and that of each arc of cells.toml with an added_index, so that
    every per-cell file has the same header. Two indexes of one size are refused."""
    base = data["axes"]["constraint"]
    found = {}
    indexes = [base] + [cell_table.arc_axes(arc, base) for cell in cell_table.load().values()
                        for arc in cell.arcs if "added_index" in arc]
    for axes in indexes:
        name = CONSTRAINT_TEMPLATE.format(len(axes[0]), len(axes[1]))
        if found.setdefault(name, axes) != axes:
            raise LibraryError(f"two constraint indexes of one size, {found[name]} and {axes}; "
                               f"template {name} can hold one")
    return found


def arc_template(data, arc):
    """Template name and axes in ns of a constraint arc's tables."""
    axes = arc.get("axes", data["axes"]["constraint"])
    name = CONSTRAINT_TEMPLATE.format(len(axes[0]), len(axes[1]))
    if constraint_templates(data).get(name) != axes:
        raise LibraryError(f"the {arc['kind']} arc of {arc['pin']} has the constraint index "
                           f"{axes}, which no template of the library holds")
    return name, axes


# ----------------------------------------------------------------------------
# header
# ----------------------------------------------------------------------------
def header(data, name=None):
    corner = data["corner"]
    values = data["header"]
    library = Group("library", name or library_name(corner["name"]))
    library.complex("technology", ["cmos"])
    library.simple("delay_model", "table_lookup")
    for name in UNITS:
        library.simple(name, values[name], quoted=True)
    scale, unit = values["capacitive_load_unit"]
    library.complex("capacitive_load_unit", [float(scale), unit])
    library.simple("default_max_transition", max_transition(data))
    for name in THRESHOLDS:
        library.simple(name, float(values[name]))
    library.simple("nom_process", 1.0)
    library.simple("nom_temperature", float(corner["temp"]))
    library.simple("nom_voltage", float(corner["vdd"]))
    library.simple("default_operating_conditions", corner["name"], quoted=True)
    conditions = library.group("operating_conditions", corner["name"])
    conditions.simple("process", 1.0)
    conditions.simple("temperature", float(corner["temp"]))
    conditions.simple("voltage", float(corner["vdd"]))
    conditions.simple("tree_type", "balanced_tree", quoted=True)
    for pin, kind in PG_PINS:
        level = 0.0 if kind in ("primary_ground", "pwell") else float(corner["vdd"])
        library.complex("voltage_map", [pin, level])

    delay, _ = _templates(data["axes"])
    delay_axes, _ = library_axes(data)
    template = library.group("lu_table_template", delay)
    template.simple("variable_1", "input_net_transition")
    template.simple("variable_2", "total_output_net_capacitance")
    template.complex("index_1", delay_axes[0])
    template.complex("index_2", delay_axes[1])
    scale = time_scale(values)
    for constraint, axes in constraint_templates(data).items():
        template = library.group("lu_table_template", constraint)
        template.simple("variable_1", "related_pin_transition")
        template.simple("variable_2", "constrained_pin_transition")
        template.complex("index_1", [value * scale for value in axes[0]])
        template.complex("index_2", [value * scale for value in axes[1]])
    return library


def max_transition(data):
    """Last input transition of the delay tables, in library time units."""
    return data["axes"]["delay"][0][-1] * time_scale(data["header"])


def library_axes(data):
    """Delay and constraint axes in the library's units; transitions are times."""
    scale = time_scale(data["header"])
    delay = data["axes"]["delay"]
    constraint = data["axes"]["constraint"]
    return ([[value * scale for value in delay[0]], list(delay[1])],
            [[value * scale for value in axis] for axis in constraint])


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------
def _check_rows(kind, rows, axes):
    for row in rows:
        if len(row) != len(axes[1]) or any(value is None for value in row):
            raise LibraryError(f"{kind} has a missing entry")
    if len(rows) != len(axes[0]):
        raise LibraryError(f"{kind} has {len(rows)} rows for {len(axes[0])} index values")


def _table(parent, kind, template, axes, rows, scale):
    table = parent.group(kind, template)
    table.complex("index_1", axes[0])
    table.complex("index_2", axes[1])
    _check_rows(kind, rows, axes)
    table.complex("values", [[float(value) * scale for value in row] for row in rows])


def constraint_history(figures):
    """Starting history whose constraint the Liberty takes, the greatest, and its
    figures; the preset start wins a tie."""
    chosen = ("preset", figures)
    for name, entry in figures.get("histories", {}).items():
        if entry["value"] > chosen[1]["value"]:
            chosen = (name, entry)
    return chosen


def constraint_value(figures):
    """Liberty value of one constraint point, in ns: the greatest over the
    starting histories that the point was searched under."""
    return constraint_history(figures)[1]["value"]


def slowest_state(arc, axes):
    """Tables of a clear arc, each entry the greatest over the side states that
    it was measured in, and the side state of each entry."""
    states = arc.get("states")
    if not states:
        raise LibraryError(f"the clear arc {arc['from']} to {arc['to']} has no side states")
    tables = {}
    chosen = {}
    for kind in CLEAR_TABLES:
        for state in states:
            _check_rows(kind, state["tables"][kind], axes)
        rows = []
        picks = []
        for i in range(len(axes[0])):
            row, pick = [], []
            for j in range(len(axes[1])):
                values = [state["tables"][kind][i][j] for state in states]
                k = max(range(len(values)), key=lambda index: values[index])
                row.append(values[k])
                pick.append(k)
            rows.append(row)
            picks.append(pick)
        tables[kind] = rows
        chosen[kind] = picks
    return tables, chosen


def output_tables(arc, axes):
    """Delay and transition tables that an arc writes on its output."""
    if arc["kind"] == "clear":
        return slowest_state(arc, axes)[0]
    return arc["tables"]


def max_capacitance(data, cell, pin):
    """Load in pF at which the slowest output transition of PIN reaches the limit."""
    transitions, loads = data["axes"]["delay"]
    limit = transitions[-1]
    rows = []
    for arc in data["arcs"]:
        if arc["kind"] not in ("edge", "combinational", "clear") or arc["to"] != pin:
            continue
        written = output_tables(arc, data["axes"]["delay"])
        for kind in ("rise_transition", "fall_transition"):
            if kind not in written:
                continue
            _check_rows(kind, written[kind], data["axes"]["delay"])
            rows.extend(written[kind])
    if not rows:
        raise LibraryError(f"{cell}: no transition table for pin {pin}")

    # worst row, load by load
    worst = [max(column) for column in zip(*rows)]
    if worst[0] > limit:
        raise LibraryError(f"{cell}: pin {pin} has a {worst[0]:.4g} ns transition at the first "
                           f"load, past the {limit:.4g} ns limit")

    # first crossing of the limit
    for j in range(1, len(loads)):
        if worst[j] > limit:
            fraction = (limit - worst[j - 1]) / (worst[j] - worst[j - 1])
            return float(loads[j - 1] + fraction * (loads[j] - loads[j - 1]))
    return float(loads[-1])


def _timing_type(arc):
    suffix = "rising" if arc["edge"] == "rise" else "falling"
    return f"{arc['kind']}_{suffix}"


# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------
def cell_group(data, cell):
    # a condition that cells.toml accepts is refused here, not dropped, until the
    # characterisation and the writer take conditional arcs
    for arc in data["arcs"]:
        if "when" in arc:
            raise LibraryError(f"{cell.name}: the {arc['kind']} arc carries when "
                               f"{arc['when']!r}, which is not characterised or written yet")
    delay_template, _ = _templates(data["axes"])
    delay_axes, _ = library_axes(data)
    scale = time_scale(data["header"])
    group = Group("cell", cell.name)
    group.simple("area", float(cell.area))
    if cell.ff:
        state = group.group("ff", ("IQ", "IQ_N"))
        if cell.clear:
            state.simple("clear", cell.clear, quoted=True)
        state.simple("clocked_on", cell.ff["clocked_on"], quoted=True)
        state.simple("next_state", cell.ff["next_state"], quoted=True)
    if cell.latch:
        state = group.group("latch", ("IQ", "IQ_N"))
        state.simple("data_in", cell.latch["data_in"], quoted=True)
        state.simple("enable", cell.latch["enable"], quoted=True)
    for pin, kind in PG_PINS:
        pg = group.group("pg_pin", pin)
        pg.simple("pg_type", kind)
        pg.simple("voltage_name", pin, quoted=True)

    arcs = data["arcs"]
    capacitance = data["capacitance"]
    for pin in cell.inputs:
        if pin not in capacitance:
            raise LibraryError(f"{cell.name}: no capacitance for pin {pin}")
        group_pin = group.group("pin", pin)
        if cell.clock.get("pin") == pin:
            group_pin.simple("clock", "true")
        rise = capacitance[pin]["rise"]
        fall = capacitance[pin]["fall"]
        group_pin.simple("capacitance", (rise + fall) / 2)
        group_pin.simple("direction", "input")
        group_pin.simple("fall_capacitance", fall)
        group_pin.simple("max_transition", max_transition(data))
        group_pin.simple("related_ground_pin", "VGND", quoted=True)
        group_pin.simple("related_power_pin", "VPWR", quoted=True)
        group_pin.simple("rise_capacitance", rise)
        for arc in arcs:
            if arc["kind"] in CONSTRAINT_KINDS and arc["pin"] == pin:
                timing = group_pin.group("timing", None)
                timing.simple("related_pin", arc["clock"], quoted=True)
                timing.simple("timing_type", _timing_type(arc), quoted=True)
                if arc["kind"] == "recovery" and set(arc["tables"]) != {"rise_constraint"}:
                    raise LibraryError(f"{cell.name}: the recovery arc of {pin} holds "
                                       f"{sorted(arc['tables'])}, not the rise_constraint alone")
                template, axes = arc_template(data, arc)
                axes = [[value * scale for value in axis] for axis in axes]
                for kind in CONSTRAINT_TABLES:
                    if kind not in arc["tables"]:
                        if arc["kind"] != "recovery":
                            raise LibraryError(f"{cell.name}: the {arc['kind']} arc of {pin} "
                                               f"has no {kind}")
                        continue
                    rows = [[constraint_value(figures) if figures else None for figures in row]
                            for row in arc["tables"][kind]]
                    _table(timing, kind, template, axes, rows, scale)

    for pin in cell.outputs:
        group_pin = group.group("pin", pin)
        group_pin.simple("direction", "output")
        group_pin.simple("function", cell.function[pin], quoted=True)
        group_pin.simple("max_capacitance", max_capacitance(data, cell.name, pin))
        group_pin.simple("related_ground_pin", "VGND", quoted=True)
        group_pin.simple("related_power_pin", "VPWR", quoted=True)
        for arc in arcs:
            if arc["kind"] not in ("edge", "combinational", "clear") or arc["to"] != pin:
                continue
            timing = group_pin.group("timing", None)
            timing.simple("related_pin", arc["from"], quoted=True)
            if arc["kind"] == "clear":
                # an active-low clear moves Q the way its pin moves
                sense = "positive_unate" if cell.clear_level == 0 else "negative_unate"
                timing.simple("timing_sense", sense, quoted=True)
                timing.simple("timing_type", "clear", quoted=True)
                written = output_tables(arc, data["axes"]["delay"])
                for kind in CLEAR_TABLES:
                    _table(timing, kind, delay_template, delay_axes, written[kind], scale)
                continue
            if arc["kind"] == "edge":
                timing.simple("timing_sense", "non_unate", quoted=True)
                edge = "rising_edge" if cell.edge_of(arc) == "rise" else "falling_edge"
                timing.simple("timing_type", edge, quoted=True)
            else:
                timing.simple("timing_sense", arc["sense"], quoted=True)
                timing.simple("timing_type", "combinational", quoted=True)
            for kind in DELAY_TABLES:
                _table(timing, kind, delay_template, delay_axes, arc["tables"][kind], scale)

    _check_pins(cell, group)
    return group


def _check_pins(cell, group):
    pins = {item.name for item in group.groups("pin")}
    for arc in cell.arcs:
        for key in ("from", "to", "pin", "clock"):
            if key in arc and arc[key] not in pins:
                raise LibraryError(f"{cell.name}: arc names pin {arc[key]!r} that the cell lacks")


def cell_library(data, left=None):
    cell = cell_table.get(data["cell"])
    corner = data["corner"]["name"]
    library = header(data, cell_library_name(corner, cell.name))
    group = cell_group(data, cell)
    leave_out(group, cell.name, corner, left_out() if left is None else left)
    library.items.append(group)
    return library


# ----------------------------------------------------------------------------
# constraint tables left out
# ----------------------------------------------------------------------------
LEFT_OUT = ROOT / "cells" / "left_out.toml"
LEFT_OUT_KEYS = ("cell", "corner", "arc", "table", "reason")
TIMING_TYPES = {"setup": ("setup_rising", "setup_falling"), "hold": ("hold_rising", "hold_falling"),
                "recovery": ("recovery_rising", "recovery_falling")}


def left_out(path=LEFT_OUT):
    """{(cell, corner, arc, table): reason} of the constraint tables that miss a gate
    and are left out of the written library."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise LibraryError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"table"})
    if unknown:
        raise LibraryError(f"{path}: unknown key {unknown[0]!r}")
    corners = list(kit.corners())
    found = {}
    for number, entry in enumerate(data.get("table", []), 1):
        where = f"{path}: table {number}"
        if sorted(entry) != sorted(LEFT_OUT_KEYS):
            raise LibraryError(f"{where} needs exactly the keys {', '.join(LEFT_OUT_KEYS)}")
        if not all(isinstance(entry[key], str) and entry[key].strip() for key in LEFT_OUT_KEYS):
            raise LibraryError(f"{where}: every key needs a text")
        try:
            cell = cell_table.get(entry["cell"])
        except cell_table.CellError as error:
            raise LibraryError(f"{where}: {error}") from None
        if entry["corner"] not in corners:
            raise LibraryError(f"{where}: corner {entry['corner']!r} is none of {corners}")
        if entry["arc"] not in [arc["kind"] for arc in cell.arcs if arc["kind"] in TIMING_TYPES]:
            raise LibraryError(f"{where}: {cell.name} has no {entry['arc']!r} arc")
        if entry["table"] not in CONSTRAINT_TABLES:
            raise LibraryError(f"{where}: table {entry['table']!r} is none of "
                               f"{', '.join(CONSTRAINT_TABLES)}")
        key = (entry["cell"], entry["corner"], entry["arc"], entry["table"])
        if key in found:
            raise LibraryError(f"{where} repeats {'/'.join(key)}")
        found[key] = entry["reason"].strip()
    return found


def leave_out(group, cell, corner, left):
    """Drop the left-out constraint tables of CELL at CORNER from its cell GROUP, and a
    timing group that is left with no table."""
    for pin in group.groups("pin"):
        for timing in pin.groups("timing"):
            kind = next((arc for arc, types in TIMING_TYPES.items()
                         if timing.attribute("timing_type") in types), None)
            if kind is None:
                continue
            timing.items = [item for item in timing.items
                            if not (isinstance(item, Group)
                                    and (cell, corner, kind, item.kind) in left)]
        pin.items = [item for item in pin.items
                     if not (isinstance(item, Group) and item.kind == "timing"
                             and item.attribute("timing_type") in sum(TIMING_TYPES.values(), ())
                             and not item.groups())]
