# --------------------------------------------------------------------------
# test_library.py  results to Liberty: mapping, units, picks and bad input
# --------------------------------------------------------------------------
import json
import re

import pytest

from kerf import cells, kit, library, liberty_files, pending, results
from kerf.library import LibraryError
from kerf.liberty import LibertyError, parser, toolkit, writer
from kerf.liberty.compare import same
from kerf.measure.constraint import STORED
from kerf.results import ResultsError

CORNER = "tt_025C_1v80"


def figures(value, failing):
    return {"tcq_min": 0.3, "t_far": 2.0, "failing": failing, "passing_at_failure": failing + 0.001,
            "value": value, "least_tdq_at": value + 0.01, "least_tdq": 0.4, "dip_pct": -0.1,
            "gap": value - failing, "curve": [], "runs": 40, "rounds": 8}


def flop_results(rise=0.010, fall=0.050):
    """kerf__dfntg_1 results whose every table entry differs."""
    axes = {"delay": kit.delay_axes(), "constraint": kit.constraint_axes()}
    delay = {name: [[offset + 0.001 * (7 * i + j) for j in range(7)] for i in range(7)]
             for name, offset in (("cell_rise", 0.3), ("cell_fall", 0.2),
                                  ("rise_transition", 0.05), ("fall_transition", 0.04))}

    def grid(base):
        return [[figures(base + 0.1 * i + 0.01 * j, base + 0.1 * i + 0.01 * j - 0.02)
                 for j in range(3)] for i in range(3)]

    arcs = [
        {"kind": "edge", "from": "CLK_N", "to": "Q", "tables": delay},
        {"kind": "setup", "pin": "D", "clock": "CLK_N", "edge": "fall",
         "tables": {"rise_constraint": grid(rise), "fall_constraint": grid(fall)}},
        {"kind": "hold", "pin": "D", "clock": "CLK_N", "edge": "fall",
         "tables": {"rise_constraint": grid(-rise), "fall_constraint": grid(-fall)}},
    ]
    return results.make("kerf__dfntg_1", kit.corner(CORNER), kit.read_header(kit.kit_liberty()),
                        axes, arcs, {"CLK_N": {"rise": 0.0021, "fall": 0.0019},
                                     "D": {"rise": 0.0015, "fall": 0.0016}}, {})


def table_values(text, timing_type, kind):
    """Rows of one table of a written cell, as floats."""
    block = text[text.index(f'timing_type : "{timing_type}";'):]
    block = block[block.index(f"{kind} ("):]
    start = block.index("values(")
    values = block[start:block.index(");", start)]
    return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', values)]


# ----------------------------------------------------------------------------
# mapping and units
# ----------------------------------------------------------------------------
def test_stored_value_of_each_case():
    assert STORED[("setup", "rise_constraint")] == 1
    assert STORED[("setup", "fall_constraint")] == 0
    assert STORED[("hold", "rise_constraint")] == 0
    assert STORED[("hold", "fall_constraint")] == 1


@pytest.mark.parametrize("rise, fall", [(0.010, 0.050), (0.050, 0.010)])
def test_rise_and_fall_tables_keep_their_cases(rise, fall):
    text = writer.text(library.cell_library(flop_results(rise, fall)))
    assert table_values(text, "setup_falling", "rise_constraint")[0][0] == pytest.approx(rise)
    assert table_values(text, "setup_falling", "fall_constraint")[0][0] == pytest.approx(fall)
    assert table_values(text, "hold_falling", "rise_constraint")[0][0] == pytest.approx(-rise)
    assert table_values(text, "hold_falling", "fall_constraint")[0][0] == pytest.approx(-fall)


def test_constraint_axes_order():
    """index_1 is the clock transition, index_2 the data transition."""
    rows = table_values(writer.text(library.cell_library(flop_results())), "setup_falling",
                        "rise_constraint")
    assert rows[1][0] == pytest.approx(0.110) and rows[0][1] == pytest.approx(0.020)


def test_value_is_pushout_point_not_failing_point():
    rows = table_values(writer.text(library.cell_library(flop_results())), "setup_falling",
                        "rise_constraint")
    assert rows[0][0] == pytest.approx(0.010)


def test_times_written_in_nanoseconds():
    text = writer.text(library.cell_library(flop_results()))
    assert 'time_unit : "1ns";' in text
    assert table_values(text, "falling_edge", "cell_rise")[0][0] == pytest.approx(0.3)
    assert "0.3000000000" in text


def test_capacitance_is_mean_with_rise_and_fall():
    text = writer.text(library.cell_library(flop_results()))
    pin = text[text.index('pin ("CLK_N")'):]
    assert "capacitance : 0.0020000000;" in pin
    assert "rise_capacitance : 0.0021000000;" in pin
    assert "fall_capacitance : 0.0019000000;" in pin


def test_header_from_kit_and_corner():
    text = writer.text(library.cell_library(flop_results()))
    assert 'library ("kerf_sky130__tt_025C_1v80__kerf__dfntg_1")' in text
    assert "slew_upper_threshold_pct_rise : 80.0000000000;" in text
    assert "voltage : 1.8000000000;" in text
    assert 'clocked_on : "!CLK_N";' in text


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------
def test_missing_table_entry():
    data = flop_results()
    data["arcs"][1]["tables"]["rise_constraint"][1][2] = None
    with pytest.raises(LibraryError, match="rise_constraint has a missing entry"):
        library.cell_library(data)


def test_missing_capacitance():
    data = flop_results()
    del data["capacitance"]["D"]
    with pytest.raises(LibraryError, match="pin D"):
        library.cell_library(data)


def test_arc_naming_a_missing_pin(tmp_path, monkeypatch):
    from kerf import cells
    text = cells.CELLS.read_text().replace('{ kind = "setup",  pin = "D"',
                                           '{ kind = "setup",  pin = "SCD"')
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(cells.CellError, match="SCD"):
        cells.load(path)


def test_missing_results_file(tmp_path):
    with pytest.raises(ResultsError, match="kerf__dfntg_1.json"):
        results.load("kerf__dfntg_1", CORNER, tmp_path)


def test_garbled_results_file(tmp_path):
    path = results.write(flop_results(), tmp_path)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(ResultsError, match="garbled"):
        results.load("kerf__dfntg_1", CORNER, tmp_path)


def test_results_file_without_arcs(tmp_path):
    path = results.write(flop_results(), tmp_path)
    data = json.loads(path.read_text())
    del data["arcs"]
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match="missing arcs"):
        results.load("kerf__dfntg_1", CORNER, tmp_path)


def test_non_finite_figure_refused_and_nothing_written(tmp_path):
    data = flop_results()
    data["arcs"][0]["tables"]["cell_rise"][0][0] = float("nan")
    with pytest.raises(ResultsError, match="non-finite"):
        results.write(data, tmp_path)
    assert not list(tmp_path.rglob("*.json")) and not list(tmp_path.rglob(".tmp-*"))


def test_failed_liberty_write_leaves_no_file(tmp_path):
    data = flop_results()
    data["arcs"][1]["tables"]["fall_constraint"][0][0] = None
    with pytest.raises(LibraryError):
        writer.write(library.cell_library(data), tmp_path / "cell.lib")
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# merge
# ----------------------------------------------------------------------------
def _cell_files(tmp_path, monkeypatch):
    """Per-cell files of the test flop and latch, the only cells of a stubbed cells.toml."""
    flop = writer.write(library.cell_library(flop_results()),
                        tmp_path / CORNER / "kerf__dfntg_1.lib")
    latch = writer.write(library.cell_library(latch_results()),
                         tmp_path / CORNER / "kerf__dlxtg_1.lib")
    names = {"kerf__dfntg_1": None, "kerf__dlxtg_1": None}
    monkeypatch.setattr(liberty_files.cells, "load", lambda *args: names)
    return flop, latch


def test_merge_in_cells_toml_order_under_the_corner_name(tmp_path, monkeypatch):
    flop, latch = _cell_files(tmp_path, monkeypatch)
    merged = parser.read(liberty_files.merge(CORNER, tmp_path))
    assert merged.name == library.library_name(CORNER)
    assert [cell.name for cell in toolkit.cells(merged)] == ["kerf__dfntg_1", "kerf__dlxtg_1"]
    assert same(toolkit.header(merged), toolkit.header(parser.read(flop), merged.name)) is None


def test_per_cell_files_carry_names_of_their_own(tmp_path, monkeypatch):
    flop, latch = _cell_files(tmp_path, monkeypatch)
    names = {parser.read(flop).name, parser.read(latch).name, library.library_name(CORNER)}
    assert len(names) == 3


def test_merge_refuses_duplicate_cell(tmp_path, monkeypatch):
    flop, latch = _cell_files(tmp_path, monkeypatch)
    both = toolkit.merge([(flop, parser.read(flop)), (latch, parser.read(latch))], "two")
    writer.write(both, latch)
    with pytest.raises(LibraryError, match=r"cell kerf__dfntg_1 is in both .*kerf__dfntg_1.lib "
                                           r"and .*kerf__dlxtg_1.lib"):
        liberty_files.merge(CORNER, tmp_path)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merge_refuses_headers_that_differ_in_one_threshold(tmp_path, monkeypatch, order):
    files = _cell_files(tmp_path, monkeypatch)
    changed = files[order[1]]
    changed.write_text(changed.read_text().replace("input_threshold_pct_rise : 50.0",
                                                   "input_threshold_pct_rise : 40.0"))
    with pytest.raises(LibraryError, match=r"headers differ between .*kerf__dfntg_1.lib and "
                                           r".*kerf__dlxtg_1.lib: .*input_threshold_pct_rise"):
        liberty_files.merge(CORNER, tmp_path)


def test_merge_refuses_a_missing_cell_and_an_unknown_file(tmp_path, monkeypatch):
    flop, latch = _cell_files(tmp_path, monkeypatch)
    latch.unlink()
    with pytest.raises(LibraryError, match="no Liberty file of cell kerf__dlxtg_1"):
        liberty_files.merge(CORNER, tmp_path)
    (tmp_path / CORNER / "kerf__dlxtg_2.lib").write_text(flop.read_text())
    with pytest.raises(LibraryError, match="kerf__dlxtg_2 is not a cell"):
        liberty_files.merge(CORNER, tmp_path)


def test_merge_refuses_a_file_cut_at_a_closing_brace(tmp_path, monkeypatch):
    flop, latch = _cell_files(tmp_path, monkeypatch)
    lines = latch.read_text().splitlines()
    cut = max(number for number, line in enumerate(lines) if line.strip() == "}" and
              number < len(lines) // 2)
    latch.write_text("\n".join(lines[:cut + 1]) + "\n")
    merged = liberty_files.merged_path(CORNER, tmp_path)
    with pytest.raises(LibraryError, match=rf"{re.escape(str(latch))}:\d+: "):
        liberty_files.merge(CORNER, tmp_path)
    assert not merged.exists()


def test_merge_without_files(tmp_path):
    (tmp_path / CORNER).mkdir()
    with pytest.raises(LibraryError, match="no per-cell"):
        liberty_files.merge(CORNER, tmp_path)


def test_subset_keeps_the_order_asked_for_and_refuses_a_missing_cell(tmp_path, monkeypatch):
    flop, latch = _cell_files(tmp_path, monkeypatch)
    both = toolkit.merge([(flop, parser.read(flop)), (latch, parser.read(latch))], "two")
    chosen = toolkit.subset(both, ["kerf__dlxtg_1", "kerf__dfntg_1"])
    assert [cell.name for cell in toolkit.cells(chosen)] == ["kerf__dlxtg_1", "kerf__dfntg_1"]
    assert toolkit.subset(both, ["kerf__dlxtg_1"], "one").name == "one"
    with pytest.raises(LibertyError, match="has no cell kerf__inv_1"):
        toolkit.subset(both, ["kerf__inv_1"])


# ----------------------------------------------------------------------------
# time unit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("unit, scale", [("1ns", 1.0), ("1ps", 1000.0), ("100ps", 10.0),
                                         (" 1ns ", 1.0)])
def test_time_scale(unit, scale):
    assert library.time_scale({"time_unit": unit}) == pytest.approx(scale, rel=1e-12)


@pytest.mark.parametrize("header", [{"time_unit": "fortnight"}, {}])
def test_time_scale_refuses_garbled_or_missing_unit(header):
    with pytest.raises(LibraryError, match="time_unit"):
        library.time_scale(header)


def table_index(text, timing_type, kind, name):
    block = text[text.index(f'timing_type : "{timing_type}";'):]
    block = block[block.index(f"{kind} ("):]
    start = block.index(f"{name}(")
    return [float(v) for v in re.search(r'"([^"]+)"', block[start:]).group(1).split(",")]


def test_picoseconds_scale_times_but_not_capacitance():
    nanoseconds = writer.text(library.cell_library(flop_results()))
    data = flop_results()
    data["header"]["time_unit"] = "1ps"
    picoseconds = writer.text(library.cell_library(data))
    assert 'time_unit : "1ps";' in picoseconds

    for timing_type in ("setup_falling", "hold_falling"):
        for kind in ("rise_constraint", "fall_constraint"):
            for name in ("index_1", "index_2"):
                assert table_index(picoseconds, timing_type, kind, name) == pytest.approx(
                    [1000 * v for v in table_index(nanoseconds, timing_type, kind, name)])
            for scaled, row in zip(table_values(picoseconds, timing_type, kind),
                                   table_values(nanoseconds, timing_type, kind)):
                assert scaled == pytest.approx([1000 * v for v in row])

    assert table_index(picoseconds, "falling_edge", "cell_rise", "index_1") == pytest.approx(
        [1000 * v for v in table_index(nanoseconds, "falling_edge", "cell_rise", "index_1")])
    assert table_index(picoseconds, "falling_edge", "cell_rise", "index_2") == pytest.approx(
        table_index(nanoseconds, "falling_edge", "cell_rise", "index_2"))
    capacitance = re.compile(r"^\s*(\w*capacitance) : (\S+);", re.M)
    assert capacitance.findall(picoseconds) == capacitance.findall(nanoseconds)
    assert len(capacitance.findall(nanoseconds)) == 7


# ----------------------------------------------------------------------------
# latch
# ----------------------------------------------------------------------------
def latch_figures(value, failing):
    return {"tdq_far": 0.16, "t_far": 2.0, "failing": failing,
            "passing_at_failure": failing + 0.001, "value": value, "gap": value - failing,
            "curve": [], "runs": 25, "rounds": 11, "minimiser_runs": 0}


def latch_results(rise=0.020, fall=0.100):
    """kerf__dlxtg_1 results whose latching 1 and latching 0 differ."""
    data = flop_results()
    delay = data["arcs"][0]["tables"]

    def grid(base):
        return [[latch_figures(base + 0.1 * i + 0.01 * j, base + 0.1 * i + 0.01 * j - 0.02)
                 for j in range(3)] for i in range(3)]

    data["cell"] = "kerf__dlxtg_1"
    data["arcs"] = [
        {"kind": "combinational", "from": "D", "to": "Q", "sense": "positive_unate",
         "side": {"GATE": 1}, "tables": delay},
        {"kind": "edge", "from": "GATE", "to": "Q", "edge": "rise", "tables": delay},
        {"kind": "setup", "pin": "D", "clock": "GATE", "edge": "fall", "mode": "latch",
         "tables": {"rise_constraint": grid(rise), "fall_constraint": grid(fall)}},
        {"kind": "hold", "pin": "D", "clock": "GATE", "edge": "fall", "mode": "latch",
         "tables": {"rise_constraint": grid(-rise), "fall_constraint": grid(-fall)}},
    ]
    data["capacitance"] = {"D": {"rise": 0.0015, "fall": 0.0015},
                           "GATE": {"rise": 0.0015, "fall": 0.0015}}
    return data


def test_latch_groups_in_the_kit_convention():
    text = writer.text(library.cell_library(latch_results()))
    assert 'latch ("IQ","IQ_N") {' in text
    state = text[text.index("latch ("):]
    assert 'data_in : "D";' in state[:200] and 'enable : "GATE";' in state[:200]
    assert "ff (" not in text
    output = text[text.index('pin ("Q")'):]
    assert 'function : "IQ";' in output
    through = output[output.index('related_pin : "D";'):]
    assert through.index('timing_sense : "positive_unate";') < through.index("cell_rise")
    assert 'timing_type : "combinational";' in through[:200]
    opening = output[output.index('related_pin : "GATE";'):]
    assert 'timing_sense : "non_unate";' in opening[:200]
    assert 'timing_type : "rising_edge";' in opening[:200]
    data_pin = text[text.index('pin ("D")'):text.index('pin ("GATE")')]
    assert 'timing_type : "setup_falling";' in data_pin
    assert 'timing_type : "hold_falling";' in data_pin
    assert data_pin.count('related_pin : "GATE";') == 2
    gate_pin = text[text.index('pin ("GATE")'):text.index('pin ("Q")')]
    assert "clock : true;" in gate_pin


@pytest.mark.parametrize("rise, fall", [(0.020, 0.100), (0.100, 0.020)])
def test_latch_tables_keep_their_cases(rise, fall):
    text = writer.text(library.cell_library(latch_results(rise, fall)))
    assert table_values(text, "setup_falling", "rise_constraint")[0][0] == pytest.approx(rise)
    assert table_values(text, "setup_falling", "fall_constraint")[0][0] == pytest.approx(fall)
    assert table_values(text, "hold_falling", "rise_constraint")[0][0] == pytest.approx(-rise)
    assert table_values(text, "hold_falling", "fall_constraint")[0][0] == pytest.approx(-fall)


# ----------------------------------------------------------------------------
# constraint tables left out of the written library
# ----------------------------------------------------------------------------
LEFT = """
[[table]]
cell   = "kerf__dfntg_1"
corner = "tt_025C_1v80"
arc    = "setup"
table  = "rise_constraint"
reason = "a test miss"
"""


def left_file(tmp_path, text):
    path = tmp_path / "left_out.toml"
    path.write_text(text)
    return path


def test_left_out_read(tmp_path):
    assert library.left_out(left_file(tmp_path, LEFT)) == {
        ("kerf__dfntg_1", "tt_025C_1v80", "setup", "rise_constraint"): "a test miss"}


def test_no_left_out_file(tmp_path):
    assert library.left_out(tmp_path / "none.toml") == {}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('"kerf__dfntg_1"', '"kerf__nope_1"'), "kerf__nope_1"),
    (lambda text: text.replace('"tt_025C_1v80"', '"nokit_tt"'), "corner 'nokit_tt' is none"),
    (lambda text: text.replace('"setup"', '"recovery"'), "has no 'recovery' arc"),
    (lambda text: text.replace('"rise_constraint"', '"cell_rise"'), "table 'cell_rise' is none"),
    (lambda text: text.replace('reason = "a test miss"', 'reason = " "'), "needs a text"),
    (lambda text: text.replace('reason = "a test miss"\n', ""), "needs exactly the keys"),
    (lambda text: text + text, "repeats kerf__dfntg_1/tt_025C_1v80/setup/rise_constraint"),
    (lambda text: text + "\n[other]\n", "unknown key 'other'"),
    (lambda text: text.replace("[[table]]", "[[table]"), "left_out.toml"),
])
def test_garbled_left_out(tmp_path, change, message):
    with pytest.raises(LibraryError, match=re.escape(message)):
        library.left_out(left_file(tmp_path, change(LEFT)))


def constraint_groups(group):
    """(timing_type, table) of every constraint table of the cell group."""
    found = []
    for pin in group.groups("pin"):
        for timing in pin.groups("timing"):
            kind = timing.attribute("timing_type")
            if kind.startswith(("setup", "hold")):
                found += [(kind, table.kind) for table in timing.groups()]
    return found


def test_left_out_table_not_written():
    key = ("kerf__dfntg_1", CORNER, "setup", "rise_constraint")
    cell = library.cell_library(flop_results(), {key: "a test miss"}).groups("cell")[0]
    assert constraint_groups(cell) == [("setup_falling", "fall_constraint"),
                                       ("hold_falling", "rise_constraint"),
                                       ("hold_falling", "fall_constraint")]


def test_both_tables_left_out_drop_the_timing_group():
    left = {("kerf__dfntg_1", CORNER, "hold", table): "a test miss"
            for table in library.CONSTRAINT_TABLES}
    cell = library.cell_library(flop_results(), left).groups("cell")[0]
    assert constraint_groups(cell) == [("setup_falling", "rise_constraint"),
                                       ("setup_falling", "fall_constraint")]


def test_left_out_at_another_corner_is_written():
    key = ("kerf__dfntg_1", "ss_125C_1v60", "setup", "rise_constraint")
    cell = library.cell_library(flop_results(), {key: "a test miss"}).groups("cell")[0]
    assert len(constraint_groups(cell)) == 4


def test_every_left_out_table_stands_on_the_pending_list():
    listed = {key.split(":", 2)[2] for key, _ in pending.rows() if key.startswith("brief:left_out:")}
    left = {"/".join(key) for key in library.left_out()}
    assert left == listed


def test_conditional_arc_refused_not_dropped():
    data = flop_results()
    data["arcs"][1]["when"] = "!SCE"
    with pytest.raises(LibraryError, match="setup arc carries when '!SCE'"):
        library.cell_group(data, cells.get("kerf__dfntg_1"))
