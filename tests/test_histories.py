# --------------------------------------------------------------------------
# test_histories.py  comparison of the starting histories
# --------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import pytest

from kerf import characterise, histories, library
from kerf.histories import HistoryError

CASE = Path(__file__).parent / "cases" / "histories.json"


@pytest.fixture
def points():
    data = json.loads(CASE.read_text())
    for point in data["points"]:
        point["moves"] = histories.moves(point["figures"])
    return data["points"]


def summary(points):
    return histories.summary(points, "kerf__dfntg_1", "tt_025C_1v80",
                             {"cpu_seconds": 0.0, "transients": 0, "searches": 6})


def moved(points, index, name, figure, value):
    """POINTS with one figure set to VALUE, and the moves taken again."""
    changed = copy.deepcopy(points)
    key = figure if figure != "far" else next(
        item for item in ("tcq_min", "tdq_far") if item in changed[index]["figures"][name])
    changed[index]["figures"][name][key] = value
    for point in changed:
        point["moves"] = histories.moves(point["figures"])
    return changed


# ----------------------------------------------------------------------------
# moves and the choice
# ----------------------------------------------------------------------------
def test_moves_of_the_case(points):
    assert points[0]["moves"]["cycle"]["value"] == pytest.approx(0.0002)
    assert points[0]["moves"]["toggled"]["far"] == pytest.approx(0.0001)
    assert points[1]["moves"]["toggled"]["value"] == pytest.approx(0.00024)
    assert points[1]["moves"]["toggled"]["far"] == pytest.approx(0.0001)


def test_under_the_threshold_keeps_the_preset_start(points):
    chosen, worst = histories.decide(points)
    assert not chosen
    assert worst[0] == pytest.approx(0.00024)
    assert worst[1:] == (1, "toggled", "value")


@pytest.mark.parametrize("figure", ["value", "far"])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_threshold(points, figure, sign):
    base = points[0]["figures"]["preset"]["value" if figure == "value" else "tcq_min"]
    changed = moved(points, 0, "cycle", figure, base + sign * 0.000251)
    chosen, worst = histories.decide(changed)
    assert chosen
    assert worst[1:] == (0, "cycle", figure)
    changed = moved(points, 0, "cycle", figure, base + sign * 0.000249)
    assert not histories.decide(changed)[0]


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_in_both_orders(points, order):
    changed = moved(points, 0, "toggled", "value", 0.00700 - 0.00030)
    chosen, worst = histories.decide([changed[k] for k in order])
    assert chosen
    assert worst[0] == pytest.approx(-0.0003)
    assert worst[1] == order.index(0)


def test_missing_history(points):
    figures = dict(points[0]["figures"])
    del figures["toggled"]
    with pytest.raises(HistoryError, match="no figures under the toggled history"):
        histories.moves(figures)


@pytest.mark.parametrize("garbled", [None, "0.007", math.nan])
def test_garbled_figure(points, garbled):
    figures = copy.deepcopy(points[0]["figures"])
    figures["cycle"]["value"] = garbled
    with pytest.raises(HistoryError, match="cycle history value is not a finite number"):
        histories.moves(figures)


def test_missing_figure(points):
    figures = copy.deepcopy(points[0]["figures"])
    del figures["cycle"]["tcq_min"]
    with pytest.raises(HistoryError, match="cycle history lacks figure"):
        histories.moves(figures)


def test_no_points():
    with pytest.raises(HistoryError, match="no compared points"):
        histories.decide([])


# ----------------------------------------------------------------------------
# the comparison file
# ----------------------------------------------------------------------------
def test_file_round_trip(points, tmp_path):
    histories.write(summary(points), tmp_path)
    data = histories.load("kerf__dfntg_1", "tt_025C_1v80", tmp_path)
    assert data["greatest"] is False
    assert histories.histories_of("kerf__dfntg_1", "tt_025C_1v80", tmp_path) == {
        "hold": ["preset"], "setup": ["preset"]}
    changed = moved(points, 1, "cycle", "value", 0.04200 + 0.0003)
    histories.write(summary(changed), tmp_path)
    found = histories.histories_of("kerf__dfntg_1", "tt_025C_1v80", tmp_path)
    assert found == {"hold": ["preset", "cycle", "toggled"], "setup": ["preset"]}
    assert histories.union(found) == ["preset", "cycle", "toggled"]


@pytest.mark.parametrize("index, kinds", [(0, {"hold": False, "setup": True}),
                                          (1, {"hold": True, "setup": False})])
def test_each_kind_decides_alone(points, index, kinds):
    """A move past the threshold in one kind of constraint leaves the other at the
    preset start, whichever kind moves."""
    key = "tcq_min" if index == 0 else "value"
    base = points[index]["figures"]["preset"][key]
    changed = moved(points, index, "toggled", key if key == "value" else "far", base + 0.0003)
    data = summary(changed)
    assert data["greatest"] is True
    assert data["greatest_kinds"] == kinds


def test_file_from_before_the_choice_by_kind(points, tmp_path):
    data = summary(moved(points, 1, "cycle", "value", 0.04200 + 0.0003))
    del data["greatest_kinds"]
    histories.write(data, tmp_path)
    assert histories.histories_of("kerf__dfntg_1", "tt_025C_1v80", tmp_path) == {
        "hold": ["preset", "cycle", "toggled"], "setup": ["preset", "cycle", "toggled"]}


def test_choice_by_kind_that_its_moves_contradict(points, tmp_path):
    data = summary(points)
    data["greatest_kinds"]["hold"] = True
    histories.write(data, tmp_path)
    with pytest.raises(HistoryError, match="greatest_kinds is .* but its moves say"):
        histories.load("kerf__dfntg_1", "tt_025C_1v80", tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(HistoryError, match="run kerf histories kerf__dfntg_1"):
        histories.load("kerf__dfntg_1", "tt_025C_1v80", tmp_path)


def test_choice_that_its_moves_contradict(points, tmp_path):
    data = summary(points)
    data["greatest"] = True
    histories.write(data, tmp_path)
    with pytest.raises(HistoryError, match="greatest is True, but its moves say False"):
        histories.load("kerf__dfntg_1", "tt_025C_1v80", tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("points"), "missing points"),
    (lambda data: data.update(greatest="yes"), "not true or false"),
    (lambda data: data.update(cell="kerf__dlxtg_1"), "holds kerf__dlxtg_1"),
    (lambda data: data["points"][0].pop("moves"), "garbled compared point"),
])
def test_garbled_file(points, tmp_path, change, message):
    data = summary(points)
    change(data)
    path = histories.path_of("kerf__dfntg_1", "tt_025C_1v80", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    with pytest.raises(HistoryError, match=message):
        histories.load("kerf__dfntg_1", "tt_025C_1v80", tmp_path)


def test_cut_file(points, tmp_path):
    path = histories.write(summary(points), tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(HistoryError, match="garbled at line"):
        histories.load("kerf__dfntg_1", "tt_025C_1v80", tmp_path)


# ----------------------------------------------------------------------------
# the greatest over the histories in the Liberty
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, greatest", [
    ((0.0070, 0.0072, 0.0069), 0.0072),
    ((0.0072, 0.0070, 0.0069), 0.0072),
    ((0.0069, 0.0070, 0.0072), 0.0072),
    ((-0.0030, -0.0041, -0.0035), -0.0030),
])
def test_liberty_takes_the_greatest(values, greatest):
    figures = {"value": values[0], "histories": {"cycle": {"value": values[1]},
                                                 "toggled": {"value": values[2]}}}
    assert library.constraint_value(figures) == greatest


def test_liberty_of_a_preset_point():
    assert library.constraint_value({"value": 0.0070}) == 0.0070


def test_folded_histories():
    point = characterise.constraint.Point("kerf__dfntg_1", "tt_025C_1v80", "setup",
                                          "rise_constraint", "D", "CLK_N", "fall", "Q", 0.1, 0.1)
    points = characterise.with_histories([point], ["preset", "cycle", "toggled"])
    assert [item.history for item in points] == ["preset", "cycle", "toggled"]
    found = [{"value": 0.007, "curve": [[0.1, 0.3]]}, {"value": 0.0072, "curve": []},
             {"value": 0.0069, "curve": []}]
    folded_points, folded = characterise.fold_histories(points, found)
    assert folded_points == [point]
    assert folded[0]["histories"] == {"cycle": {"value": 0.0072}, "toggled": {"value": 0.0069}}
    assert folded[0]["curve"] == [[0.1, 0.3]]
