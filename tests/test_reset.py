# --------------------------------------------------------------------------
# test_reset.py  the reset flop: cells.toml rules, recovery search, clear arc
# --------------------------------------------------------------------------
import copy
import dataclasses
import re

import numpy as np
import pytest

from kerf import cells, characterise, kit, library, results
from kerf.library import LibraryError
from kerf.liberty import writer
from kerf.measure import constraint, search, tables
from kerf.measure.edges import MeasureError, Thresholds
from kerf.measure.search import Outcome, PointSearch, SearchError
from kerf.spice import session as spice
from tests.test_cells import faulty
from tests.test_library import figures, flop_results, table_values
from tests.test_search import pushout_crossing, regeneration, run

CELL = "kerf__dfrtntg_1"
CORNER = "tt_025C_1v80"
THRESHOLDS = Thresholds()


# ----------------------------------------------------------------------------
# cells.toml
# ----------------------------------------------------------------------------
def test_reset_flop_entry():
    cell = cells.get(CELL)
    assert (cell.clear, cell.clear_pin, cell.clear_level) == ("!RESET_B", "RESET_B", 0)
    assert cell.ports == ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert [arc["kind"] for arc in cell.arcs] == ["edge", "clear", "setup", "hold", "recovery"]


RECOVERY = '{ kind = "recovery", pin = "RESET_B", clock = "CLK_N", side = { D = 1 }'
ADDED = 'added_index = { constrained = [1.25, 1.375] }'
SETUP = '{ kind = "setup",    pin = "D", clock = "CLK_N", side = { RESET_B = 1 } }'
CLEAR_FF = 'ff       = { clear = "!RESET_B", clocked_on = "!CLK_N", next_state = "D" }'


@pytest.mark.parametrize("old, new, words", [
    (RECOVERY, RECOVERY.replace("D = 1", "D = 0"), "must hold D at 1"),
    (RECOVERY, RECOVERY.replace(", side = { D = 1 }", ""), "does not hold side input 'D'"),
    (SETUP, SETUP.replace("RESET_B = 1", "RESET_B = 0"), "does not hold RESET_B at its inactive"),
    (SETUP, SETUP.replace(", side = { RESET_B = 1 }", ""), "does not hold side input 'RESET_B'"),
    (SETUP, SETUP.replace("RESET_B = 1", "RESET_B = 2"), "holds side input 'RESET_B' at 2"),
    (SETUP, SETUP.replace("RESET_B = 1", "D = 1"), "holds side input 'D'"),
    (CLEAR_FF, CLEAR_FF.replace('clear = "!RESET_B", ', ""), "names no clear pin"),
    (CLEAR_FF, CLEAR_FF.replace('"!RESET_B"', '"!RESET"'), "ff clear '!RESET'"),
    (CLEAR_FF, CLEAR_FF.replace('"!RESET_B"', '"!!RESET_B"'), "ff clear"),
    (CLEAR_FF, CLEAR_FF.replace('"!RESET_B"', '"!D"'), "apart from clock and data"),
    (CLEAR_FF, CLEAR_FF.replace("clear", "preset"), "ff group has keys"),
    (ADDED, 'added_index = { data = [1.25] }', "is not a table of related and constrained"),
    (ADDED, 'added_index = { constrained = [] }', "is not a rising list"),
    (ADDED, 'added_index = { constrained = [1.25, 1.2] }', "is not a rising list"),
    (ADDED, 'added_index = { constrained = [-0.2] }', "is not a rising list"),
    (ADDED, 'added_index = { constrained = [true] }', "is not a rising list"),
    (ADDED, 'added_index = [1.25]', "is not a table"),
    (SETUP, SETUP[:-2] + ", added_index = { constrained = [1.25] } }",
     "has unknown key 'added_index'"),
])
def test_faulty_reset_entry_is_named(tmp_path, old, new, words):
    path = faulty(tmp_path, old, new)
    with pytest.raises(cells.CellError, match=re.escape(words)):
        cells.load(path)


def test_added_index_of_the_recovery_arc():
    cell = cells.get(CELL)
    base = characterise.constraint_index(kit.constraint_axes())
    recovery = cell.arcs_of("recovery")[0]
    assert cells.arc_axes(recovery, base) == [base[0], sorted(base[1] + [1.25, 1.375])]
    assert cells.arc_axes(cell.arcs_of("setup")[0], base) == base
    points = characterise.constraint_points(cell, kit.corner(CORNER), base)
    grid = [point for point in points if not point.reference]
    assert len(grid) == 4 * 100 + 120


def test_capacitance_holds_the_clear_pin_inactive():
    cell = cells.get(CELL)
    assert characterise.input_levels(cell, "D") == {"CLK_N": 1, "RESET_B": 1}
    assert characterise.input_levels(cell, "RESET_B") == {"CLK_N": 1}


# ----------------------------------------------------------------------------
# constraint points and runs
# ----------------------------------------------------------------------------
def test_points_of_the_reset_flop():
    cell = cells.get(CELL)
    axes = [[0.01, 0.5], [0.01, 0.5]]
    points = characterise.constraint_points(cell, kit.corner(CORNER), axes)
    kinds = [(point.kind, point.table) for point in points if point.reference]
    assert kinds == [("setup", "rise_constraint"), ("setup", "fall_constraint"),
                     ("hold", "rise_constraint"), ("hold", "fall_constraint"),
                     ("recovery", "rise_constraint")]
    recovery = [point for point in points if point.kind == "recovery"]
    assert {(point.pin, point.side, point.value, point.start) for point in recovery} == \
        {("RESET_B", (("D", 1),), 1, 0)}
    assert {point.side for point in points if point.kind != "recovery"} == {(("RESET_B", 1),)}


def test_histories_of_each_kind():
    cell = cells.get(CELL)
    points = characterise.constraint_points(cell, kit.corner(CORNER), [[0.01], [0.01]])
    names = characterise.with_histories(points, list(constraint.HISTORIES))
    found = {(point.kind, point.history) for point in names}
    assert found == {(kind, name) for kind, histories in constraint.KIND_HISTORIES.items()
                     for name in histories}


def point(history="preset", clock=0.1, data=0.1):
    return constraint.Point(CELL, CORNER, "recovery", "rise_constraint", "RESET_B", "CLK_N",
                            "fall", "Q", clock, data, history=history, side=(("D", 1),))


def test_recovery_release_rises_before_the_edge():
    line = constraint.timeline(point(), 0.2, 1.2, THRESHOLDS, 1.8)
    assert line.data[0] == (0.0, 0.0)
    release = 0.5 * (line.data[-2][0] + line.data[-1][0])
    assert line.data[-1][1] == 1.8 and line.edge - release == pytest.approx(0.2)


def test_pulse_history_clears_a_stored_one_before_the_release():
    chosen = point("pulse")
    assert chosen.initial == 1 and chosen.start == 0
    line = constraint.timeline(chosen, 0.2, 1.2, THRESHOLDS, 1.8)
    levels = [level for _, level in line.data]
    assert levels == [1.8, 1.8, 0.0, 0.0, 1.8]
    # the pin is held asserted a full gap before its release ramp starts
    assert line.data[3][0] - line.data[2][0] >= constraint.HISTORY_GAP


def test_a_clocked_history_is_refused_for_recovery():
    with pytest.raises(MeasureError, match="history 'cycle' is none of preset, pulse"):
        constraint.timeline(point("cycle"), 0.2, 1.2, THRESHOLDS, 1.8)


def test_side_levels_are_held_through_the_run():
    line = constraint.timeline(point(), 0.2, 1.2, THRESHOLDS, 1.6)
    sources = characterise.run_sources(point(), line, 1.6)
    assert sources["v_d"] == [(0.0, 1.6), (line.stop, 1.6)]
    assert set(sources) == {"v_clk_n", "v_reset_b", "v_d"}


@pytest.mark.parametrize("clock, data, start", [
    (0.01, 0.01, constraint.RECOVERY_FAR_START),
    (1.5, 1.5, 5.0),
    (1.5, 0.9, 4.0),
    (1.5, 1.0, 2.5 + 1.0 / 0.6),
])
def test_recovery_far_start(clock, data, start):
    assert constraint.far_start(point(clock=clock, data=data), THRESHOLDS) == pytest.approx(start)
    setup = constraint.Point(CELL, CORNER, "setup", "rise_constraint", "D", "CLK_N", "fall", "Q",
                             clock, data)
    assert constraint.far_start(setup, THRESHOLDS) == search.FAR_START


# ----------------------------------------------------------------------------
# far runs that start in the failing window (design review, finding 18)
# ----------------------------------------------------------------------------
def recovery_search(**kwargs):
    return PointSearch("synthetic recovery", 1.5, 1.5, far_start=4.0, **kwargs)


def test_far_run_inside_the_failing_window_goes_on_doubling():
    """The first far run does not latch, the next two agree: t_far is the third."""
    found = run(regeneration(5.0), search_object=recovery_search(confirm=False))
    assert found["t_far"] == 16.0
    assert found["failing"] == pytest.approx(5.0, abs=0.001)
    assert found["tcq_min"] == pytest.approx(0.300, abs=1e-6)


def test_far_runs_planned_from_the_point_start():
    chosen = recovery_search()
    assert chosen.plan() == [4.0, 8.0]
    chosen.feed({4.0: Outcome(False), 8.0: Outcome(True, 0.3)})
    assert chosen.plan() == [16.0, 32.0, 64.0]


def far_phase(model, chosen):
    """Feed CHOSEN's far runs from MODEL until its far phase ends."""
    while chosen.phase == "far":
        chosen.feed({x: model(x) for x in chosen.plan()})
    return chosen


@pytest.mark.parametrize("failing, t_far", [(30.0, 64.0), (15.0, 32.0)])
def test_last_doubling_agrees_just_inside_the_limit(failing, t_far):
    chosen = far_phase(regeneration(failing), recovery_search())
    assert chosen.t_far == t_far and chosen.tcq_min == pytest.approx(0.300, abs=1e-6)


def test_one_latching_far_run_is_just_past_the_limit():
    with pytest.raises(SearchError, match="only the last far run, at t = 64 ns, latches"):
        far_phase(regeneration(33.0), recovery_search())


def test_far_loop_that_never_latches_fails_at_the_last_doubling():
    with pytest.raises(SearchError, match=r"synthetic recovery: does not latch at the far point "
                                          r"t = 64 ns, the last of 4 doublings from 4 ns"):
        far_phase(regeneration(100.0), recovery_search())


def test_recovery_search_of_a_slow_release():
    """A release that fails 1.18 ns before the edge, as the kit's dfrtn_1 does at ss 100 C:
    the far runs start at 4 ns, and recovery is the 10% crossing nearest the failure."""
    found = run(regeneration(1.18), search_object=recovery_search())
    assert found["t_far"] == 8.0
    assert found["failing"] == pytest.approx(1.18, abs=0.001)
    assert found["value"] == pytest.approx(pushout_crossing(1.18), abs=0.001)


def test_recovery_minimiser_limit_just_inside_and_past(monkeypatch):
    needed = run(regeneration(1.18), search_object=recovery_search())["minimiser_runs"]
    monkeypatch.setattr(search, "MINIMISER_RUNS", needed)
    assert run(regeneration(1.18), search_object=recovery_search())["minimiser_runs"] == needed
    monkeypatch.setattr(search, "MINIMISER_RUNS", needed - 1)
    with pytest.raises(SearchError, match="synthetic recovery: least t_dq not within 1 ps"):
        run(regeneration(1.18), search_object=recovery_search())


def test_recovery_halving_limit_just_inside_and_past(monkeypatch):
    """The wider brackets of recovery's longer far runs close inside the halving limit,
    and a limit one short of the halvings they take stops the point."""
    def closes(limit):
        monkeypatch.setattr(search, "HALVINGS", limit)
        try:
            run(regeneration(1.18), search_object=recovery_search(confirm=False))
        except SearchError as error:
            assert "synthetic recovery: brackets still wider than 1 ps" in str(error)
            return False
        return True

    needed = next(limit for limit in range(1, search.HALVINGS + 1) if closes(limit))
    assert needed > 1 and not closes(needed - 1) and closes(needed)


def test_setup_far_runs_unchanged():
    chosen = PointSearch("synthetic", 0.1, 0.1)
    assert chosen.plan() == [1.0, 2.0]


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def clear_state(side, base):
    values = {name: [[base + offset + 0.001 * (7 * i + j) for j in range(7)] for i in range(7)]
              for name, offset in (("cell_fall", 0.2), ("fall_transition", 0.04))}
    return {"side": side, "tables": values}


def reset_results(first=0.0, second=0.003):
    """kerf__dfrtntg_1 results whose every table entry differs; the clear arc's second
    side state is SECOND - FIRST slower than its first. The CLK_N-to-Q tables and the
    setup and hold grids are those of the flop results of tests/test_library.py."""
    flop = flop_results()
    axes = flop["axes"]
    delay = flop["arcs"][0]["tables"]
    recovery = [[figures(0.2 + 0.1 * i + 0.01 * j, 0.18 + 0.1 * i + 0.01 * j)
                 for j in range(3)] for i in range(3)]

    arcs = [
        {"kind": "edge", "from": "CLK_N", "to": "Q", "side": {"RESET_B": 1}, "tables": delay},
        {"kind": "clear", "from": "RESET_B", "to": "Q",
         "states": [clear_state({"CLK_N": 0, "D": 0}, first),
                    clear_state({"CLK_N": 0, "D": 1}, second),
                    clear_state({"CLK_N": 1, "D": 0}, -0.010),
                    clear_state({"CLK_N": 1, "D": 1}, -0.020)]},
        {"kind": "setup", "pin": "D", "clock": "CLK_N", "edge": "fall",
         "tables": copy.deepcopy(flop["arcs"][1]["tables"])},
        {"kind": "hold", "pin": "D", "clock": "CLK_N", "edge": "fall",
         "tables": copy.deepcopy(flop["arcs"][2]["tables"])},
        {"kind": "recovery", "pin": "RESET_B", "clock": "CLK_N", "edge": "fall",
         "tables": {"rise_constraint": recovery}},
    ]
    capacitance = {pin: {"rise": 0.002, "fall": 0.0019} for pin in ("CLK_N", "D", "RESET_B")}
    return results.make(CELL, kit.corner(CORNER), kit.read_header(kit.kit_liberty()), axes, arcs,
                        capacitance, {})


def extended_results():
    """reset_results() with the recovery arc on its own index, the points that
    cells.toml adds on its constrained axis added to the kit's."""
    data = reset_results()
    base = data["axes"]["constraint"]
    arc = data["arcs"][4]
    arc["axes"] = cells.arc_axes(cells.get(CELL).arcs_of("recovery")[0], base)
    arc["tables"]["rise_constraint"] = [
        [figures(0.2 + 0.1 * i + 0.01 * j, 0.18 + 0.1 * i + 0.01 * j)
         for j in range(len(arc["axes"][1]))] for i in range(3)]
    return data


def test_arc_with_its_own_index_has_a_template_of_its_own():
    data = extended_results()
    text = writer.text(library.cell_library(data))
    assert 'lu_table_template ("kerf_constraint_3_3")' in text
    assert 'lu_table_template ("kerf_constraint_3_5")' in text
    pin = text[text.index('pin ("RESET_B")'):text.index('pin ("Q")')]
    assert 'rise_constraint ("kerf_constraint_3_5")' in pin
    assert ('index_2("0.0100000000, 0.5000000000, 1.2500000000, 1.3750000000, '
            '1.5000000000");') in pin
    assert table_values(pin, "recovery_falling", "rise_constraint")[2][3] == pytest.approx(0.43)
    # every per-cell file carries both templates, so the merge takes them together
    other = writer.text(library.header(data))
    assert 'lu_table_template ("kerf_constraint_3_5")' in other


def test_arc_index_that_no_template_holds_is_refused():
    data = extended_results()
    data["arcs"][4]["axes"][1][2] = 1.2
    with pytest.raises(LibraryError, match="which no template of the library holds"):
        library.cell_library(data)


@pytest.mark.parametrize("axes, words", [
    ([[0.01, 0.5, 1.5]], "is not a pair of index axes"),
    ([[0.01, 0.5, 1.5], [0.01, 1.25, 0.5, 1.5]], "does not rise"),
    ([[0.01, 0.5, 1.5], [-0.01, 0.5, 1.25, 1.5]], "holds a negative index value"),
])
def test_garbled_arc_index_is_refused(axes, words):
    data = extended_results()
    data["arcs"][4]["axes"] = axes
    with pytest.raises(results.ResultsError, match=re.escape(f"arcs[4].axes") + ".*" + words):
        results.check(data, "results.json")


def test_recovery_group_on_the_reset_pin():
    text = writer.text(library.cell_library(reset_results()))
    pin = text[text.index('pin ("RESET_B")'):text.index('pin ("Q")')]
    assert 'timing_type : "recovery_falling";' in pin and 'related_pin : "CLK_N";' in pin
    assert "fall_constraint" not in pin
    assert table_values(pin, "recovery_falling", "rise_constraint")[1][2] == \
        pytest.approx(0.2 + 0.1 + 0.02)
    assert 'clear : "!RESET_B";' in text


def test_clear_arc_on_q():
    text = writer.text(library.cell_library(reset_results()))
    pin = text[text.index('pin ("Q")'):]
    block = pin[pin.index('related_pin : "RESET_B";'):]
    assert 'timing_sense : "positive_unate";' in block and 'timing_type : "clear";' in block
    assert "cell_rise" not in block and "rise_transition" not in block


@pytest.mark.parametrize("first, second", [(0.0, 0.003), (0.003, 0.0)])
def test_clear_arc_takes_the_slowest_side_state(first, second):
    text = writer.text(library.cell_library(reset_results(first, second)))
    pin = text[text.index('pin ("Q")'):]
    for kind, offset in (("cell_fall", 0.2), ("fall_transition", 0.04)):
        rows = table_values(pin, "clear", kind)
        assert rows[2][3] == pytest.approx(max(first, second) + offset + 0.001 * 17)


def test_slowest_state_is_taken_entry_by_entry():
    data = reset_results()
    arc = copy.deepcopy(data["arcs"][1])
    arc["states"][2]["tables"]["cell_fall"][0][0] = 0.9
    written, chosen = library.slowest_state(arc, data["axes"]["delay"])
    assert written["cell_fall"][0][0] == 0.9 and chosen["cell_fall"][0][0] == 2
    assert chosen["cell_fall"][0][1] == 1


def test_clear_arc_without_states_is_refused():
    data = reset_results()
    data["arcs"][1]["states"] = []
    with pytest.raises(LibraryError, match="clear arc RESET_B to Q has no side states"):
        library.cell_library(data)


def test_clear_arc_with_a_missing_entry_is_refused():
    data = reset_results()
    data["arcs"][1]["states"][3]["tables"]["fall_transition"][6][6] = None
    with pytest.raises(LibraryError, match="fall_transition has a missing entry"):
        library.cell_library(data)


def test_recovery_fall_table_is_refused():
    data = reset_results()
    arc = data["arcs"][4]
    arc["tables"]["fall_constraint"] = arc["tables"]["rise_constraint"]
    with pytest.raises(LibraryError, match="recovery arc of RESET_B holds"):
        library.cell_library(data)


def test_negative_clear_transition_is_refused(tmp_path):
    data = reset_results()
    data["arcs"][1]["states"][1]["tables"]["fall_transition"][0][0] = -0.001
    with pytest.raises(results.ResultsError, match=re.escape(
            "arcs[1].states[1].tables.fall_transition[0][0] is -0.001")):
        results.check(data, "results.json")


# ----------------------------------------------------------------------------
# clear arc and recovery against second sources, on ngspice
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench():
    cell = cells.get(CELL)
    corner = kit.corner(CORNER)
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    netlists = [cells.write_netlist(CELL), cells.write_netlist(characterise.LOAD_CELL)]
    return cell, corner, thresholds, netlists


@pytest.mark.parametrize("side", [{"CLK_N": 0, "D": 0}, {"CLK_N": 1, "D": 1}])
def test_clear_delay_against_ngspice_meas(bench, side):
    cell, corner, thresholds, netlists = bench
    arc = cell.arcs_of("clear")[0]
    load = 0.0093508
    sources, edges, stop = tables.clear_stimulus(cell, arc, side, 0.1, load, thresholds,
                                                 corner.vdd)
    half = corner.vdd / 2
    run_ = spice.Run("c0", stop, {f"v_{pin.lower()}": pts for pin, pts in sources.items()},
                     ("v(reset_b)", "v(q)"), step=tables.STEP, extra=[f"alter cload = {load}p"],
                     after=[f"meas tran tclear trig v(reset_b) val={half:g} fall=1 "
                            f"targ v(q) val={half:g} fall=1"])
    session = spice.Session("arc.sp", characterise.fields(cell, corner, "Q", netlists[:1],
                                                          load=load), [run_], "clear")
    plot = spice.simulate(session, cache=False)[0]
    found = tables.measure_delays(plot["time"] * 1e9, plot["v(reset_b)"], plot["v(q)"], edges,
                                  [False], 0.1, thresholds, corner.vdd)
    match = re.search(r"^tclear\s*=\s*([-+0-9.eE]+)", session.log, re.M)
    assert match, "no .meas result in the log"
    assert abs(float(match.group(1)) * 1e9 - found["cell_fall"]) * 1e3 <= 0.05
    # Q sat at 1 before the clear, so the arc moved it
    assert plot["v(q)"][np.searchsorted(plot["time"] * 1e9, edges[0][0] - 0.2)] > 0.9 * corner.vdd


def recovery_runs(bench, chosen, xs, netlist=None):
    cell, corner, thresholds, netlists = bench
    runs, lines = [], []
    for k, x in enumerate(xs):
        line = constraint.timeline(chosen, x, 1.2, thresholds, corner.vdd)
        runs.append(spice.Run(f"b{k}", line.stop, characterise.run_sources(chosen, line, corner.vdd),
                              ("v(clk_n)", "v(reset_b)", "v(q)"), step=spice.DECISIVE_STEP,
                              extra=constraint.preset_lines(cell.preset, chosen, corner.vdd)))
        lines.append(line)
    deck = characterise.fields(cell, corner, "Q", [netlist or netlists[0], netlists[1]])
    plots = spice.simulate(spice.Session("constraint.sp", deck, runs, "recovery"), cache=False)
    return [constraint.outcome(chosen, line, plot["time"] * 1e9, plot["v(clk_n)"], plot["v(q)"],
                               thresholds, corner.vdd, plot["v(reset_b)"])
            for line, plot in zip(lines, plots)]


def test_recovery_failing_value_against_a_one_picosecond_sweep(bench):
    data = results.load(CELL, CORNER)
    arc = next(arc for arc in data["arcs"] if arc["kind"] == "recovery")
    found = arc["reference"]["rise_constraint"]
    xs = found["failing"] + 0.001 * np.arange(-3, 4)
    latched = [outcome.latched for outcome in recovery_runs(bench, point(), xs)]
    assert latched[:4] == [False] * 4
    assert latched[-1]
    first = xs[latched.index(True)]
    assert found["failing"] < first <= found["passing_at_failure"] + 0.001 + 1e-9


def test_reset_that_does_not_reset_is_named(bench, tmp_path):
    """With RESET_B cut from the slave's NAND, the pulse leaves Q at 1 where the clock
    edge starts, and the run stops with the point named."""
    text = cells.resolve(CELL)
    broken = text.replace("Xsb2 sx RESET_B VGND", "Xsb2 sx VPWR VGND").replace(
        "Xsbr sb RESET_B VPWR", "Xsbr sb VPWR VPWR")
    assert broken != text
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(broken)
    chosen = point("pulse")
    with pytest.raises(MeasureError, match=re.escape(chosen.label) + r": Q is at 1\.[0-9]+ V"):
        recovery_runs(bench, chosen, [0.3], netlist)


# ----------------------------------------------------------------------------
# budget of the histories
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("by_kind, wanted", [
    ({}, {"histories": ["preset"]}),
    ({"setup": ["preset"], "hold": ["preset"]}, {"histories": ["preset"]}),
    ({"setup": ["preset", "cycle", "toggled"], "hold": ["preset", "cycle", "toggled"]},
     {"histories": ["preset", "cycle", "toggled"]}),
    ({"setup": ["preset"], "recovery": ["preset", "pulse"]},
     {"histories": ["preset", "pulse"],
      "history_kinds": {"setup": ["preset"], "recovery": ["preset", "pulse"]}}),
])
def test_history_budget(by_kind, wanted):
    assert characterise.history_budget(by_kind) == wanted


def test_point_searched_again_under_the_histories_of_its_kind():
    budget = characterise.history_budget({"setup": ["preset"], "hold": ["preset"],
                                          "recovery": ["preset", "pulse"]})
    chosen = characterise.with_histories([point()], budget["history_kinds"])
    assert [item.history for item in chosen] == ["preset", "pulse"]
    setup = constraint.Point(CELL, CORNER, "setup", "rise_constraint", "D", "CLK_N", "fall", "Q",
                             0.1, 0.1, side=(("RESET_B", 1),))
    assert characterise.with_histories([setup], budget["history_kinds"]) == [setup]


def test_two_indexes_of_one_size_are_refused(monkeypatch):
    table = cells.load()
    cell = table[CELL]
    other = copy.deepcopy(cell)
    other.name = "kerf__other_1"
    other.arcs = [dict(arc, added_index={"constrained": [1.2, 1.3]}) if arc["kind"] == "recovery"
                  else arc for arc in other.arcs]
    monkeypatch.setattr(library.cell_table, "load", lambda: {CELL: cell, other.name: other})
    with pytest.raises(LibraryError, match="two constraint indexes of one size"):
        library.constraint_templates(reset_results())


# ----------------------------------------------------------------------------
# the offgrid bench's own starts for recovery
# ----------------------------------------------------------------------------
def test_held_history_asserts_the_pin_from_the_operating_point():
    chosen = point("held")
    assert chosen.initial == 1 and chosen.start == 0
    line = constraint.timeline(chosen, 0.2, 1.2, THRESHOLDS, 1.8)
    assert line.data[0] == (0.0, 0.0) and line.data[1][1] == 0.0
    assert line.data[1][0] >= constraint.START + constraint.HISTORY_GAP
    with pytest.raises(MeasureError, match="history 'held' is none of preset, cycle, toggled"):
        constraint.timeline(dataclasses.replace(chosen, kind="setup", pin="D"), 0.2, 1.2,
                            THRESHOLDS, 1.8)


@pytest.mark.parametrize("held, pulse", [(0.002, -0.003), (-0.003, 0.002)])
def test_offgrid_recovery_takes_the_greater_start(monkeypatch, held, pulse):
    """The bench's direct recovery value is the greater of its two starts, whichever
    it is, as the Liberty takes the greatest over the histories."""
    from kerf import verify

    def direct(bench, points, estimates, progress=None):
        shift = {"held": held, "pulse": pulse, "cycle": 0.0}
        return [estimate + shift[chosen.history] for chosen, estimate in zip(points, estimates)]

    monkeypatch.setattr(verify, "direct_values", direct)
    lines = []
    worst, rows = verify.offgrid(CELL, CORNER, out=lines.append)
    recovery = [row for row in rows if row[0].kind == "recovery"]
    assert len(recovery) == 1
    chosen, table, found, ratio = recovery[0]
    assert found == pytest.approx(table + max(held, pulse))
    assert ratio == pytest.approx(abs(max(held, pulse)) / verify.allowed(found))
    text = next(line for line in lines if line.startswith("# recovery_falling"))
    assert f"greatest of held {(table + held) * 1e3:.2f} ps, pulse {(table + pulse) * 1e3:.2f} ps" \
        in text
