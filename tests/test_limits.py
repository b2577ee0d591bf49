# --------------------------------------------------------------------------
# test_limits.py  transition and load limits in written Liberty
# --------------------------------------------------------------------------
import copy

import pytest

from kerf import library
from kerf.library import LibraryError
from kerf.liberty import parser, toolkit, writer
from kerf.liberty.model import Simple
from tests.test_library import flop_results, latch_results
from tests.test_mapping import run

LIMIT = 1.5
LOADS = flop_results()["axes"]["delay"][1]

NETLIST = """\
module top (clk_n, d, q);
  input clk_n;
  input d;
  output q;
  kerf__dfntg_1 flop (.CLK_N(clk_n), .D(d), .Q(q));
endmodule
"""

STA_SCRIPT = """\
read_liberty {{{lib}}}
read_verilog {{{netlist}}}
link_design top
create_clock -name clk_n -period 10 [get_ports clk_n]
set_input_delay 0 -clock clk_n [get_ports d]
set_input_transition 3 [get_ports d]
report_check_types -max_slew -violators
puts "kerf: sta script done"
"""


def linear(offset, slope):
    """Transition rows of offset + slope * load, the same at every input transition."""
    return [[offset + slope * load for load in LOADS] for _ in LOADS]


def flat(value):
    return [[value] * len(LOADS) for _ in LOADS]


def output_pin(group, name="Q"):
    cell = toolkit.cells(group)[0]
    return next(pin for pin in cell.groups("pin") if pin.name == name)


def max_capacitance(data):
    return output_pin(library.cell_library(data)).attribute("max_capacitance")


def with_transitions(data, arc, rise, fall):
    # latch_results gives both of its delay arcs one tables dict, so copy it first
    tables = copy.deepcopy(data["arcs"][arc]["tables"])
    tables["rise_transition"] = rise
    tables["fall_transition"] = fall
    data["arcs"][arc]["tables"] = tables
    return data


# ----------------------------------------------------------------------------
# max_capacitance of an output
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("row", [0, 3, 6])
def test_crossing_of_a_linear_transition(row):
    """0.16 ns + 20 ns/pF reaches 1.5 ns at 1.34 / 20 = 0.067 pF."""
    rise = flat(0.1)
    rise[row] = [0.16 + 20 * load for load in LOADS]
    data = with_transitions(flop_results(), 0, rise, linear(0.05, 10))
    assert max_capacitance(data) == pytest.approx(0.067, rel=1e-9)


def test_just_below_the_limit_at_the_first_load():
    rows = flat(2.0)
    for row in rows:
        row[0] = LIMIT - 1e-6
    data = with_transitions(flop_results(), 0, rows, flat(0.1))
    expected = LOADS[0] + 1e-6 / (2.0 - LIMIT + 1e-6) * (LOADS[1] - LOADS[0])
    assert max_capacitance(data) == pytest.approx(expected, rel=1e-9)
    assert LOADS[0] < max_capacitance(data) < LOADS[1]


def test_just_past_the_limit_at_the_first_load():
    rows = flat(0.1)
    rows[4][0] = LIMIT + 1e-6
    data = with_transitions(flop_results(), 0, flat(0.1), rows)
    with pytest.raises(LibraryError, match="kerf__dfntg_1: pin Q .* first load"):
        library.cell_library(data)


def test_transitions_below_the_limit_give_the_last_load():
    assert max_capacitance(flop_results()) == pytest.approx(LOADS[-1], rel=1e-12)


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("steep", [0, 1])
def test_worst_of_both_tables_and_both_arcs(table, steep):
    """Slopes of 20 and 25 ns/pF from 0.1 ns cross 1.5 ns at 0.07 and 0.056 pF."""
    data = latch_results()
    for arc in (0, 1):
        with_transitions(data, arc, linear(0.1, 20), linear(0.1, 20))
    data["arcs"][steep]["tables"][table] = linear(0.1, 25)
    assert max_capacitance(data) == pytest.approx(0.056, rel=1e-9)

    data["arcs"][0], data["arcs"][1] = data["arcs"][1], data["arcs"][0]
    assert max_capacitance(data) == pytest.approx(0.056, rel=1e-9)


# ----------------------------------------------------------------------------
# transition limits in the written text
# ----------------------------------------------------------------------------
def test_limits_in_the_written_text():
    text = writer.text(library.cell_library(flop_results()))
    assert "    default_max_transition : 1.5000000000;" in text
    assert text.count("            max_transition : 1.5000000000;") == 2
    assert "            max_capacitance : 0.1748760000;" in text

    parsed = parser.parse(text)
    names = [item.name for item in parsed.items]
    assert names.index("default_max_transition") == names.index("capacitive_load_unit") + 1
    for pin in toolkit.cells(parsed)[0].groups("pin"):
        names = [item.name for item in pin.items]
        before = "fall_capacitance" if pin.attribute("direction") == "input" else "function"
        limit = "max_transition" if pin.attribute("direction") == "input" else "max_capacitance"
        assert names[names.index(before) + 1:names.index("related_ground_pin")] == [limit], names


def test_limits_in_picoseconds_and_read_back(tmp_path):
    data = flop_results()
    data["header"]["time_unit"] = "1ps"
    path = writer.write(library.cell_library(data), tmp_path / "flop.lib")
    parsed = parser.read(path)
    assert parsed.attribute("default_max_transition") == pytest.approx(1500.0)
    cell = toolkit.cells(parsed)[0]
    inputs = [pin for pin in cell.groups("pin") if pin.attribute("direction") == "input"]
    assert [pin.attribute("max_transition") for pin in inputs] == pytest.approx([1500.0] * 2)
    assert output_pin(parsed).attribute("max_capacitance") == pytest.approx(LOADS[-1])


# ----------------------------------------------------------------------------
# OpenSTA flags a 3 ns input transition
# ----------------------------------------------------------------------------
def without_transition_limits(group):
    group.items = [item for item in group.items if not (
        isinstance(item, Simple) and item.name in ("default_max_transition", "max_transition"))]
    for child in group.groups():
        without_transition_limits(child)
    return group


def sta_report(tmp_path, group):
    writer.write(group, tmp_path / "flop.lib")
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "limits.tcl").write_text(STA_SCRIPT.format(lib="flop.lib", netlist="top.v"))
    output = run(["sta", "-no_init", "-no_splash", "-exit", "limits.tcl"], tmp_path, "sta.log")
    assert "kerf: sta script done" in output, output
    flagged = [line for line in output.splitlines() if "Error" in line]
    assert not flagged, output
    return output


def test_opensta_reports_the_input_transition_past_the_limit(tmp_path):
    output = sta_report(tmp_path, library.cell_library(flop_results()))
    violations = [line.split() for line in output.splitlines() if "(VIOLATED)" in line]
    assert "max slew" in output, output
    assert violations == [["flop/D", "1.50", "3.00", "-1.50", "(VIOLATED)"]], output


def test_opensta_is_silent_without_the_limits(tmp_path):
    group = without_transition_limits(library.cell_library(flop_results()))
    assert "max_transition" not in writer.text(group)
    output = sta_report(tmp_path, group)
    assert "VIOLATED" not in output and "max slew" not in output, output
