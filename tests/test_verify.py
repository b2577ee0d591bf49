# --------------------------------------------------------------------------
# test_verify.py  verify benches on synthetic outcomes, no ngspice
# --------------------------------------------------------------------------
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

import pytest

from kerf import cells, characterise, kit, library, results, verify
from kerf.liberty import writer
from kerf.measure import constraint
from kerf.measure.edges import Thresholds
from kerf.measure.search import PUSHOUT, Outcome
from kerf.results import ResultsError
from kerf.verify import Direct, VerifyError, allowed, constraint_tables, direct_values
from tests.test_library import CORNER, flop_results, table_values
from tests.test_search import regeneration

CELL = "kerf__dfntg_1"
LIB = kit.ROOT / "lib" / CORNER / f"{CELL}.lib"

# first line of the setup rise_constraint table, counted from one
SETUP_RISE_LINE = next(number for number, line in enumerate(LIB.read_text().splitlines(), 1)
                       if line.strip().startswith("rise_constraint ("))


def written(tmp_path):
    """Liberty file of the test flop results, whose values stay fixed."""
    return writer.write(library.cell_library(flop_results()), tmp_path / "cell.lib")


def point(kind="setup", table="rise_constraint", clock=0.255, data=0.255):
    return constraint.Point(CELL, CORNER, kind, table, "D", "CLK_N", "fall", "Q", clock, data)


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------
def test_committed_tables():
    tables = constraint_tables(LIB, CELL)
    assert sorted(tables) == [("hold", "fall_constraint"), ("hold", "rise_constraint"),
                              ("setup", "fall_constraint"), ("setup", "rise_constraint")]
    for index_1, index_2, values in tables.values():
        axis = characterise.constraint_index(kit.constraint_axes())[0]
        assert index_1 == index_2 == axis
        assert len(values) == len(axis) and all(len(row) == len(axis) for row in values)
    text = LIB.read_text()
    for kind, table in tables:
        assert tables[(kind, table)][2] == table_values(text, f"{kind}_falling", table)


def test_committed_table_line():
    lines = LIB.read_text().splitlines()
    assert lines[SETUP_RISE_LINE - 2].strip() == 'timing_type : "setup_falling";'
    assert lines[SETUP_RISE_LINE].strip().startswith("index_1(")
    assert lines[SETUP_RISE_LINE + 2].strip().startswith("values(")


def edited(tmp_path, change):
    lines = LIB.read_text().splitlines()
    path = tmp_path / "cut.lib"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_table_not_closed(tmp_path):
    path = edited(tmp_path, lambda lines: lines[:SETUP_RISE_LINE + 3])
    with pytest.raises(VerifyError, match=rf"{re.escape(str(path))}:{SETUP_RISE_LINE}: "
                                          "rise_constraint .* not closed"):
        constraint_tables(path, CELL)


@pytest.mark.parametrize("offset, pattern, replacement, message", [
    (2, r", [-0-9.]+", "", "rise_constraint .* values unlike its index"),
    (2, r", [-0-9.]+", ", ", "garbled"),
    (0, r", [-0-9.]+", ", half", "garbled numbers .*half"),
])
def test_garbled_table_rows(tmp_path, offset, pattern, replacement, message):
    """A values row short of a number or with an empty slot, and junk in index_1."""
    def change(lines):
        row = SETUP_RISE_LINE + offset
        lines[row] = re.sub(pattern, replacement, lines[row], count=1)
        return lines

    path = edited(tmp_path, change)
    with pytest.raises(VerifyError, match=rf"{re.escape(str(path))}:{SETUP_RISE_LINE}: {message}"):
        constraint_tables(path, CELL)


def test_file_without_the_cell(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace(CELL, "kerf__other_1") for line in lines])
    with pytest.raises(VerifyError, match=rf"{re.escape(str(path))}: no setup, hold or recovery tables"):
        constraint_tables(path, CELL)


def test_tables_of_another_timing_type_are_not_taken(tmp_path):
    def removal(lines):
        return [line.replace('"hold_falling"', '"removal_falling"') for line in lines]

    tables = constraint_tables(edited(tmp_path, removal), CELL)
    assert sorted(tables) == [("setup", "fall_constraint"), ("setup", "rise_constraint")]


def test_picosecond_library_reads_in_nanoseconds(tmp_path):
    data = flop_results()
    nanoseconds = constraint_tables(writer.write(library.cell_library(data), tmp_path / "ns.lib"),
                                    CELL)
    data["header"]["time_unit"] = "1ps"
    picoseconds = constraint_tables(writer.write(library.cell_library(data), tmp_path / "ps.lib"),
                                    CELL)
    for key, (index_1, index_2, values) in nanoseconds.items():
        other = picoseconds[key]
        assert other[0] == pytest.approx(index_1) and other[1] == pytest.approx(index_2)
        assert np.allclose(other[2], values, rtol=1e-9, atol=1e-12)


def test_missing_file(tmp_path):
    with pytest.raises(VerifyError, match=re.escape(str(tmp_path / "none.lib"))):
        constraint_tables(tmp_path / "none.lib", CELL)


# ----------------------------------------------------------------------------
# allowed error
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("direct, limit", [
    (0.0399, 0.005),
    (0.0401, 0.002005),
    (0.050, 0.0025),
    (-0.030, 0.005),
    (-0.050, 0.0025),
    (0.0, 0.005),
])
def test_allowed(direct, limit):
    assert allowed(direct) == pytest.approx(limit, rel=1e-9)


def test_absolute_floor_under_five_percent():
    # 2 ps floors 5% only below 40 ps, where the 5 ps band already applies
    assert allowed(0.040) == pytest.approx(0.002)


@pytest.mark.parametrize("ratio, passes", [(1.01, False), (0.99, True)])
def test_error_ratio(ratio, passes):
    direct = 0.050
    table = direct + ratio * allowed(direct)
    assert (abs(table - direct) / allowed(direct) <= 1.0) == passes


# ----------------------------------------------------------------------------
# direct search
# ----------------------------------------------------------------------------
TCQ_MIN = 0.300
TAU = 0.025


def crossing(failing):
    """x where t_cq reaches (1 + PUSHOUT) t_cq,min on the regeneration curve."""
    return failing - TAU * math.log(1.0 - math.exp(-PUSHOUT * TCQ_MIN / TAU))


class CurveBench:
    """Outcomes from one synthetic curve a point, keyed by its transitions."""

    def __init__(self, curves):
        self.curves = curves
        self.rounds = 0
        self.windows = []
        self.thresholds = Thresholds()

    def run(self, wanted):
        self.rounds += 1
        self.windows += [window for _, _, window in wanted]
        return [self.curves[(item.clock_transition, item.data_transition)](x)
                for item, x, _ in wanted]


def test_crossing_of_curve():
    x = crossing(0.050)
    assert regeneration(0.050)(x).tcq == pytest.approx((1 + PUSHOUT) * TCQ_MIN, rel=1e-12)


@pytest.mark.parametrize("offset", [0.0, 0.020, -0.030, 0.150, -0.150])
def test_direct_finds_crossing(offset):
    failing = 0.050
    bench = CurveBench({(0.255, 0.255): regeneration(failing)})
    [value] = direct_values(bench, [point()], [crossing(failing) + offset])
    assert value == pytest.approx(crossing(failing), abs=0.001)
    assert constraint.FAR_WINDOW in bench.windows
    assert constraint.WINDOW_FACTOR * TCQ_MIN == pytest.approx(bench.windows[-1])


@pytest.mark.parametrize("offset, widenings", [(0.150, 2), (-0.150, 2), (0.700, 4), (-0.700, 4)])
def test_widenings_of_a_far_estimate(offset, widenings):
    search = Direct(point(), crossing(0.050) + offset)
    bench = CurveBench({(0.255, 0.255): regeneration(0.050)})
    while search.value is None:
        planned = search.plan()
        search.feed(planned, bench.run(planned))
    assert search.widenings == widenings
    assert search.value == pytest.approx(crossing(0.050), abs=0.001)


@pytest.mark.parametrize("offset", [0.900, -0.900])
def test_estimate_beyond_four_widenings(offset):
    failing = 0.050
    bench = CurveBench({(0.255, 0.255): regeneration(failing)})
    with pytest.raises(VerifyError, match=re.escape(point().label) + ".*no bracket"):
        direct_values(bench, [point()], [crossing(failing) + offset])


def test_far_point_that_does_not_latch():
    bench = CurveBench({(0.255, 0.255): regeneration(20.0)})
    with pytest.raises(VerifyError, match=re.escape(point().label) + ".*does not latch"):
        direct_values(bench, [point()], [0.0])


def test_far_tcq_still_moving():
    bench = CurveBench({(0.255, 0.255): lambda x: Outcome(True, TCQ_MIN + 0.1 / x)})
    with pytest.raises(VerifyError, match=re.escape(point().label) + ".*still moves at t_far = 16"):
        direct_values(bench, [point()], [0.0])


def test_searches_in_lockstep():
    setup = point(clock=0.01, data=0.5)
    hold = point("hold", "fall_constraint", clock=1.0, data=0.255)
    curves = {(0.01, 0.5): regeneration(0.050), (1.0, 0.255): regeneration(-0.120)}

    alone = []
    for item, estimate in ((setup, crossing(0.050) + 0.150), (hold, crossing(-0.120) - 0.010)):
        bench = CurveBench(curves)
        direct_values(bench, [item], [estimate])
        alone.append(bench.rounds)

    bench = CurveBench(curves)
    values = direct_values(bench, [setup, hold], [crossing(0.050) + 0.150, crossing(-0.120) - 0.010])
    assert values == pytest.approx([crossing(0.050), crossing(-0.120)], abs=0.001)
    assert bench.rounds == max(alone) < sum(alone)


def test_progress_of_each_round():
    setup = point(clock=0.01, data=0.5)
    hold = point("hold", "fall_constraint", clock=1.0, data=0.255)
    curves = {(0.01, 0.5): regeneration(0.050), (1.0, 0.255): regeneration(-0.120)}
    bench = CurveBench(curves)
    lines = []
    direct_values(bench, [setup, hold], [crossing(0.050) + 0.150, crossing(-0.120) + 0.040],
                  lines.append)
    assert len(lines) == bench.rounds
    assert lines[0] == "round 1: 2 of 2 points open"
    assert lines[-1].startswith(f"round {bench.rounds}: 1 of 2 points open")


# ----------------------------------------------------------------------------
# off-grid bench
# ----------------------------------------------------------------------------
class StubBench:
    """Corner and points of a bench, without decks or runs."""

    def __init__(self, cell_name, corner_name=None, jobs=None):
        self.cell = cells.get(cell_name)
        self.corner = kit.corner(corner_name)
        self.rounds = 0
        self.runs = []
        self.answers = []

    def point(self, kind, table, clock_transition, data_transition, history="preset"):
        self.histories = getattr(self, "histories", set()) | {history}
        return dataclasses.replace(point(kind, table, clock_transition, data_transition),
                                   history=history)

    def run(self, wanted):
        self.rounds += 1
        self.runs.append(wanted)
        return self.answers.pop(0)


# direct values lie above 40 ps, where the allowed error is 5% of them
RATIOS = {(0.01, 0.5): 0.5, (0.01, 1.0): 1.2}


def fake_direct(bench, points, estimates, progress=None):
    return [estimate / (1.0 + verify.RELATIVE * RATIOS[(item.clock_transition, item.data_transition)])
            for item, estimate in zip(points, estimates)]


@pytest.mark.parametrize("order", [[(0.01, 0.5), (0.01, 1.0)], [(0.01, 1.0), (0.01, 0.5)]])
def test_offgrid_worst_ratio(monkeypatch, tmp_path, order):
    monkeypatch.setattr(verify, "Bench", StubBench)
    monkeypatch.setattr(verify, "direct_values", fake_direct)
    lines = []

    def chosen(key, index_1, index_2, values):
        return order if key == ("setup", "fall_constraint") else []

    worst, rows = verify.offgrid(CELL, CORNER, written(tmp_path), points=chosen, out=lines.append)
    assert sorted(round(ratio, 9) for *_, ratio in rows) == [0.5, 1.2]
    assert worst == pytest.approx(1.2)
    assert "worst_ratio = 1.2000" in lines


def test_offgrid_midpoints(monkeypatch, tmp_path):
    monkeypatch.setattr(verify, "Bench", StubBench)
    seen = []

    def exact(bench, points, estimates, progress=None):
        seen.extend((item.kind, item.table, item.clock_transition, item.data_transition)
                    for item in points)
        return list(estimates)

    monkeypatch.setattr(verify, "direct_values", exact)
    lines = []
    worst, _ = verify.offgrid(CELL, CORNER, written(tmp_path), out=lines.append)
    assert sorted(seen) == [("hold", "fall_constraint", 1.0, 0.255),
                            ("hold", "rise_constraint", 0.255, 1.0),
                            ("setup", "fall_constraint", 1.0, 1.0),
                            ("setup", "rise_constraint", 0.255, 0.255)]
    assert worst == 0.0 and "worst_ratio = 0.0000" in lines


# ----------------------------------------------------------------------------
# survey points where the bend predicts the largest error
# ----------------------------------------------------------------------------
AXIS = [0.01, 0.1, 0.25, 0.5, 1.0]
KEY = ("setup", "rise_constraint")


def surface(function, axis_1=AXIS, axis_2=AXIS):
    return [[function(x, y) for y in axis_2] for x in axis_1]


def inside(points, axis_1=AXIS, axis_2=AXIS):
    """Interval pair of each point; the point must lie off the grid in both axes."""
    pairs = []
    for x, y in points:
        i = next(k for k in range(len(axis_1) - 1) if axis_1[k] < x < axis_1[k + 1])
        j = next(k for k in range(len(axis_2) - 1) if axis_2[k] < y < axis_2[k + 1])
        pairs.append((i, j))
    return pairs


def test_survey_takes_one_point_in_every_interval_pair():
    # a bilinear surface whose corners all differ bends nowhere: every pair's centre
    values = surface(lambda x, y: 0.2 + 0.3 * x - 0.1 * y + 0.05 * x * y)
    points = verify.survey_points(KEY, AXIS, AXIS, values)
    assert inside(points) == [(i, j) for i in range(4) for j in range(4)]
    centres = [(round(0.5 * (a + b), 7), round(0.5 * (c + d), 7))
               for a, b in zip(AXIS, AXIS[1:]) for c, d in zip(AXIS, AXIS[1:])]
    assert points == centres


def bend(u):
    """A cubic whose linear interpolation on 0.5 to 1.0 ns misses most at 0.833 ns,
    two thirds up the interval; under 40 ps, where the allowed error is the same
    everywhere."""
    return 0.035 + 0.03 * (u ** 3 - 2.0 * u ** 2)


@pytest.mark.parametrize("mirror", [False, True], ids=["in clock", "in data"])
def test_survey_finds_a_bend_off_the_centre(mirror):
    """Linear interpolation of the bend misses most above the centre of the last
    interval; the other axis, which does not bend, takes its centre."""
    values = surface(lambda x, y: bend(y if mirror else x) + 0.001 * (x if mirror else y))
    points = verify.survey_points(KEY, AXIS, AXIS, values)
    last = [(x, y) for (x, y), (i, j) in zip(points, inside(points))
            if (j if mirror else i) == len(AXIS) - 2]
    assert len(last) == len(AXIS) - 1
    centre = 0.5 * (AXIS[-2] + AXIS[-1])
    for x, y in last:
        bent, flat = (y, x) if mirror else (x, y)
        assert bent > centre + 0.05
        assert any(math.isclose(flat, 0.5 * (a + b)) for a, b in zip(AXIS, AXIS[1:]))


def test_survey_against_the_allowed_error():
    """The same bend counts for less where the value is large and 5% of it is allowed,
    so on a value that grows with data the point moves towards the small data end."""
    axis = [0.0, 0.25, 0.5, 0.75, 1.0]
    small = surface(lambda x, y: 0.01 + 0.02 * x * x + 0.001 * y, axis, axis)
    large = surface(lambda x, y: 0.5 + 0.02 * x * x + 4.0 * y, axis, axis)
    centres = [0.5 * (c + d) for c, d in zip(axis, axis[1:])]
    assert all(any(math.isclose(y, centre) for centre in centres)
               for _, y in verify.survey_points(KEY, axis, axis, small))
    shifted = verify.survey_points(KEY, axis, axis, large)
    assert all(y < centres[k % 4] for k, (_, y) in enumerate(shifted))


@pytest.mark.parametrize("count, fails", [(3, True), (4, False)])
def test_survey_needs_four_index_points(count, fails):
    axis = AXIS[:count]
    values = surface(lambda x, y: x * x + y, axis, axis)
    if fails:
        with pytest.raises(VerifyError, match="index_1 has 3 values"):
            verify.survey_points(KEY, axis, axis, values)
    else:
        assert len(verify.survey_points(KEY, axis, axis, values)) == 9


@pytest.mark.parametrize("values, message", [
    ([[0.1] * 5] * 4, "not a finite 5 by 5 table"),
    ([[0.1] * 5] * 4 + [[0.1] * 4 + [math.nan]], "not a finite 5 by 5 table"),
])
def test_survey_of_a_garbled_table(values, message):
    with pytest.raises(VerifyError, match=message):
        verify.survey_points(KEY, AXIS, AXIS, values)


def test_survey_of_an_index_that_does_not_rise():
    axis = [0.01, 0.1, 0.1, 0.5, 1.0]
    with pytest.raises(VerifyError, match="does not rise"):
        verify.survey_points(KEY, axis, AXIS, surface(lambda x, y: x + y, axis))


# ----------------------------------------------------------------------------
# definition bench
# ----------------------------------------------------------------------------
# 1 ps below and above the table value, then the failing value, of one point
HOLDS = [Outcome(True, 0.350), Outcome(True, 0.310), Outcome(False), Outcome(True, 0.500)]


def definition_with(monkeypatch, tmp_path, outcomes):
    # the test flop has the kit's 3 by 3 index, which lacks 0.1 ns
    monkeypatch.setattr(verify, "GRID_POINT", (0.5, 0.5))
    bench = StubBench(CELL, CORNER)
    bench.answers = [[Outcome(True, 0.300)] * 4, outcomes]
    monkeypatch.setattr(verify, "Bench", lambda *args, **kwargs: bench)
    results.write(flop_results(), tmp_path)
    lines = []
    misses = verify.definition(CELL, CORNER, written(tmp_path), results_root=tmp_path,
                               out=lines.append)
    return misses, lines, bench


def test_definition_all_holding(monkeypatch, tmp_path):
    misses, lines, bench = definition_with(monkeypatch, tmp_path, HOLDS * 4)
    assert misses == 0 and "misses = 0" in lines
    far, runs = bench.runs
    assert [x for _, x, _ in far] == [2.0] * 4

    # setup rise at (1, 1): table value 0.120 ns, failing value 0.100 ns
    assert [x for _, x, _ in runs[:4]] == pytest.approx([0.119, 0.121, 0.099, 0.101])


def test_definition_value_pushed_out_above(monkeypatch, tmp_path):
    outcomes = HOLDS * 4

    # +1 ps run of the second point, past the 0.330 ns bound
    outcomes[5] = Outcome(True, 0.340)
    misses, lines, _ = definition_with(monkeypatch, tmp_path, outcomes)
    assert misses == 1 and "misses = 1" in lines
    assert sum("MISSES: within the bound 1 ps above it" in line for line in lines) == 1


@pytest.mark.parametrize("greatest", ["cycle", "toggled"])
def test_definition_runs_the_history_that_the_table_took(monkeypatch, tmp_path, greatest):
    """A cell searched under the histories is checked at the greatest value, from
    the start of its history, about that history's failing value."""
    monkeypatch.setattr(verify, "GRID_POINT", (0.5, 0.5))
    data = flop_results()
    arc = next(arc for arc in data["arcs"] if arc["kind"] == "setup")
    i = data["axes"]["constraint"][0].index(0.5)
    j = data["axes"]["constraint"][1].index(0.5)
    figures = arc["tables"]["rise_constraint"][i][j]
    other = "toggled" if greatest == "cycle" else "cycle"
    figures["histories"] = {
        greatest: dict(figures, value=figures["value"] + 0.002,
                       failing=figures["failing"] + 0.003),
        other: dict(figures, value=figures["value"] + 0.001,
                    failing=figures["failing"] + 0.001)}
    lib = writer.write(library.cell_library(data), tmp_path / "cell.lib")
    results.write(data, tmp_path)
    bench = StubBench(CELL, CORNER)
    bench.answers = [[Outcome(True, 0.300)] * 4, HOLDS * 4]
    monkeypatch.setattr(verify, "Bench", lambda *args, **kwargs: bench)
    verify.definition(CELL, CORNER, lib, results_root=tmp_path, out=lambda line: None)
    far, runs = bench.runs
    assert [item.history for item, _, _ in far] == [greatest, "preset", "preset", "preset"]
    assert runs[0][0].history == greatest
    value, failing = figures["value"] + 0.002, figures["failing"] + 0.003
    assert [x for _, x, _ in runs[:4]] == pytest.approx(
        [value - 0.001, value + 0.001, failing - 0.001, failing + 0.001])


def test_definition_grid_point_off_the_index(monkeypatch, tmp_path):
    monkeypatch.setattr(verify, "Bench", StubBench)
    monkeypatch.setattr(verify, "GRID_POINT", (0.1, 0.1))
    results.write(flop_results(), tmp_path)
    with pytest.raises(VerifyError, match=r"grid point \(0.1, 0.1\) ns is not on"):
        verify.definition(CELL, CORNER, written(tmp_path), results_root=tmp_path, out=print)


def test_definition_on_the_committed_index_is_the_reference_point():
    axes = characterise.constraint_index(kit.constraint_axes())
    assert verify.GRID_POINT[0] in axes[0] and verify.GRID_POINT[1] in axes[1]
    assert verify.GRID_POINT == characterise.REFERENCE


def test_definition_without_results(monkeypatch, tmp_path):
    monkeypatch.setattr(verify, "Bench", StubBench)
    with pytest.raises((ResultsError, VerifyError), match=f"{CELL}.json"):
        verify.definition(CELL, CORNER, LIB, results_root=tmp_path / "none", out=print)


def test_bench_needs_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(VerifyError, match="no corner"):
        verify.Bench(CELL)


def without_hold(lines):
    start = next(k for k, line in enumerate(lines) if '"hold_falling"' in line) - 2
    depth = 0
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            return lines[:start] + lines[end + 1:]


def test_definition_of_a_library_without_hold(monkeypatch, tmp_path):
    path = edited(tmp_path, without_hold)
    assert sorted(constraint_tables(path, CELL)) == [("setup", "fall_constraint"),
                                                     ("setup", "rise_constraint")]
    monkeypatch.setattr(verify, "Bench", StubBench)
    results.write(flop_results(), tmp_path)
    with pytest.raises(VerifyError, match=re.escape(str(path))):
        verify.definition(CELL, CORNER, path, results_root=tmp_path, out=print)


# ----------------------------------------------------------------------------
# the offgrid bench's clocked history
# ----------------------------------------------------------------------------
def test_offgrid_runs_from_a_clocked_history(monkeypatch, tmp_path):
    benches = []

    def made(*args, **kwargs):
        benches.append(StubBench(*args, **kwargs))
        return benches[-1]

    monkeypatch.setattr(verify, "Bench", made)
    monkeypatch.setattr(verify, "direct_values",
                        lambda bench, points, estimates, progress=None: estimates)
    verify.offgrid(CELL, CORNER, written(tmp_path), out=lambda line: None)
    assert benches[0].histories == {"cycle"}


# ----------------------------------------------------------------------------
# starts of the offgrid bench
# ----------------------------------------------------------------------------
RESET_BUDGET = {"histories": ["preset", "pulse"],
                "history_kinds": {"hold": ["preset"], "recovery": ["preset", "pulse"],
                                  "setup": ["preset"]}}


@pytest.mark.parametrize("budget, kind, starts", [
    ({"histories": ["preset"]}, "setup", ("cycle",)),
    ({"histories": ["preset"]}, "hold", ("cycle",)),
    ({"histories": ["preset", "cycle", "toggled"]}, "hold", ("preset", "cycle", "toggled")),
    ({"histories": ["preset", "cycle", "toggled"]}, "setup", ("preset", "cycle", "toggled")),
    (RESET_BUDGET, "setup", ("cycle",)),
    (RESET_BUDGET, "recovery", ("held", "pulse")),
    ({"histories": ["preset"]}, "recovery", ("held", "pulse")),
    # a history that the kind does not take is not one of its starts
    ({"histories": ["preset", "pulse"]}, "setup", ("cycle",)),
])
def test_offgrid_starts(budget, kind, starts):
    assert verify.offgrid_starts(budget, kind, "results.json") == starts


@pytest.mark.parametrize("budget, message", [
    (None, "names no histories"),
    ({}, "names no histories"),
    ({"histories": []}, "names no histories"),
    ({"histories": "preset"}, "names no histories"),
    ({"histories": ["preset", "warm"]}, "unknown history 'warm'"),
    ({"histories": ["preset"], "history_kinds": ["setup"]}, "not a table by kind"),
])
def test_offgrid_starts_of_a_garbled_budget(budget, message):
    with pytest.raises(VerifyError, match=message):
        verify.offgrid_starts(budget, "setup", "results.json")


OFFGRID_CASE = json.loads((Path(__file__).parent / "cases" / "offgrid_histories.json").read_text())


def offgrid_case(monkeypatch, histories, swapped=False):
    """The off-grid bench on the case's points, with the case's table values and
    direct values by start, under a results budget of HISTORIES."""
    case = OFFGRID_CASE
    rows = {(row["clock"], row["data"]): row for row in case["points"]}
    key = (case["kind"], case["table"])
    monkeypatch.setattr(verify, "Bench", StubBench)
    monkeypatch.setattr(verify, "cell_tables", lambda lib, cell, left=(): {
        key: ([0.01, 1.5], [0.01, 1.5], [[0.0, 0.0], [0.0, 0.0]])})
    monkeypatch.setattr(verify, "left_out", lambda bench, out: {})
    monkeypatch.setattr(verify, "lookup",
                        lambda index_1, index_2, values, x, y: rows[(x, y)]["table"] * 1e-3)
    monkeypatch.setattr(results, "load", lambda cell, corner, root=None: {
        "budget": {"histories": histories}})
    swap = {"preset": "cycle", "cycle": "preset"} if swapped else {}

    def direct(bench, points, estimates, progress=None):
        found = []
        for item in points:
            history = "cycle" if item.history == "cycle" else "preset"
            history = swap.get(history, history)
            found.append(rows[(item.clock_transition, item.data_transition)][history] * 1e-3)
        return found

    monkeypatch.setattr(verify, "direct_values", direct)
    lines = []
    worst, found = verify.offgrid(case["cell"], case["corner"], "case.lib",
                                  points=lambda key, *tables: list(rows), out=lines.append)
    return worst, found, lines


@pytest.mark.parametrize("swapped", [False, True], ids=["preset greater", "cycle greater"])
def test_offgrid_takes_the_greatest_over_the_searched_histories(monkeypatch, swapped):
    """A table that is the greatest over the preset start and the cycle history is
    judged against the greatest direct value over the same starts: within the bound at
    every point of the case, 1.90 ps high at a 0.96875 ns clock and 1.1875 ns data
    where 5% of 43.98 ps is allowed (ratio 1.90 / 2.199 = 0.864)."""
    worst, found, lines = offgrid_case(monkeypatch, ["preset", "cycle"], swapped)
    assert worst == pytest.approx(1.90 / (0.05 * 43.98), abs=1e-3)
    for (point, table, direct, ratio), row in zip(found, OFFGRID_CASE["points"]):
        assert direct * 1e3 == pytest.approx(max(row["preset"], row["cycle"]))
        assert ratio <= 1.0
    assert ("# hold_falling fall_constraint clock 0.96875 ns data 1.1875 ns: table 45.88 ps, "
            "direct 43.98 ps, error 1.90 ps, allowed 2.20 ps; greatest of "
            + ("preset 43.98 ps, cycle 41.57 ps" if not swapped
               else "preset 41.57 ps, cycle 43.98 ps")) in lines


def test_offgrid_from_the_cycle_alone_charges_the_spread(monkeypatch):
    """The same table judged from the cycle history alone, the bench's start for a
    cell searched from the preset start alone, misses by the spread of the histories:
    4.31 ps high where 5% of 41.57 ps is allowed (ratio 4.31 / 2.0785 = 2.07)."""
    worst, found, _ = offgrid_case(monkeypatch, ["preset"])
    assert worst == pytest.approx(4.31 / (0.05 * 41.57), abs=1e-3)
    assert [round(direct * 1e3, 2) for _, _, direct, _ in found] == [
        row["cycle"] for row in OFFGRID_CASE["points"]]


def test_clocked_history_against_the_preset_start():
    """kerf__dfntg_1 keeps no charge from its last edges: a run after a clock cycle
    gives the t_cq of a preset run within 0.1 ps, at setup and well above it."""
    bench = verify.Bench("kerf__dfntg_1", "tt_025C_1v80")
    data = results.load("kerf__dfntg_1", "tt_025C_1v80")
    figures = next(arc for arc in data["arcs"] if arc["kind"] == "setup")["reference"][
        "rise_constraint"]
    window = constraint.WINDOW_FACTOR * figures["tcq_min"]
    wanted = []
    for history in ("preset", verify.OFFGRID_HISTORY["setup"][0]):
        chosen = bench.point("setup", "rise_constraint", 0.1, 0.1, history=history)
        wanted += [(chosen, figures["value"], window), (chosen, 0.3, window)]
    outcomes = bench.run(wanted)
    assert all(outcome.latched for outcome in outcomes)
    preset, clocked = outcomes[:2], outcomes[2:]
    for a, b in zip(preset, clocked):
        assert abs(a.tcq - b.tcq) * 1e3 <= 0.1



# ----------------------------------------------------------------------------
# tables left out of the library
# ----------------------------------------------------------------------------
def test_left_out_table_skipped_and_named(monkeypatch, tmp_path):
    monkeypatch.setattr(verify, "Bench", StubBench)
    seen = []

    def exact(bench, points, estimates, progress=None):
        seen.extend((item.kind, item.table) for item in points)
        return list(estimates)

    monkeypatch.setattr(verify, "direct_values", exact)
    monkeypatch.setattr(library, "left_out", lambda: {
        (CELL, CORNER, "setup", "rise_constraint"): "a test miss"})
    data = flop_results()
    lib = writer.write(library.cell_library(data), tmp_path / "cell.lib")
    lines = []
    verify.offgrid(CELL, CORNER, lib, out=lines.append)
    assert ("setup", "rise_constraint") not in seen and len(seen) == 3
    assert "# setup_falling rise_constraint left out of the library, not checked: a test miss" \
        in lines


def test_missing_table_not_left_out_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "left_out", lambda: {
        (CELL, CORNER, "setup", "rise_constraint"): "a test miss"})
    lib = writer.write(library.cell_library(flop_results()), tmp_path / "cell.lib")
    with pytest.raises(VerifyError, match="has no setup rise_constraint table"):
        verify.cell_tables(lib, cells.get(CELL))
    assert sorted(verify.cell_tables(lib, cells.get(CELL), {("setup", "rise_constraint")})) == [
        ("hold", "fall_constraint"), ("hold", "rise_constraint"), ("setup", "fall_constraint")]


def test_definition_skips_a_left_out_table(monkeypatch, tmp_path):
    monkeypatch.setattr(verify, "GRID_POINT", (0.5, 0.5))
    monkeypatch.setattr(library, "left_out", lambda: {
        (CELL, CORNER, "hold", "fall_constraint"): "a test miss"})
    data = flop_results()
    lib = writer.write(library.cell_library(data), tmp_path / "cell.lib")
    results.write(data, tmp_path)
    bench = StubBench(CELL, CORNER)
    bench.answers = [[Outcome(True, 0.300)] * 3, HOLDS * 3]
    monkeypatch.setattr(verify, "Bench", lambda *args, **kwargs: bench)
    lines = []
    assert verify.definition(CELL, CORNER, lib, results_root=tmp_path, out=lines.append) == 0
    far, runs = bench.runs
    assert len(far) == 3
    assert [(item.kind, item.table) for item, _, _ in runs[::4]] == [
        ("setup", "rise_constraint"), ("setup", "fall_constraint"), ("hold", "rise_constraint")]
    assert "# hold_falling fall_constraint left out of the library, not checked: a test miss" \
        in lines
