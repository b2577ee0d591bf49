# --------------------------------------------------------------------------
# test_warm.py  warm start from solved neighbours, on synthetic curves
# --------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kerf.measure import constraint, search, solver, warm
from kerf.measure.edges import MeasureError
from kerf.measure.search import Outcome, SearchError
from kerf.measure.warm import Prediction, Solved, WarmSearch

TCQ = 0.300
TAU = 0.010
AXES = ([0.01, 0.05, 0.1, 0.25], [0.01, 0.05, 0.1, 0.25])


def regeneration(failing, tcq_min=TCQ, tau=TAU, windows=()):
    """t_cq = t_cq,min - tau ln(1 - exp(-u / tau)) above the failing time; x in a
    window of WINDOWS does not latch either."""
    def model(x):
        if x <= failing or any(low < x < high for low, high in windows):
            return Outcome(False)
        u = x - failing
        return Outcome(True, tcq_min - tau * math.log(1.0 - math.exp(-u / tau)))
    return model


def gap_of(tau=TAU, tcq_min=TCQ):
    return -tau * math.log(1.0 - math.exp(-0.1 * tcq_min / tau))


def lead_of(tau=TAU):
    return tau * math.log(2.0)


def curve(failing, tau=TAU):
    """Latching runs of a solved neighbour as (x, share)."""
    model = regeneration(failing, tau=tau)
    xs = failing + np.array([0.0003, 0.001, 0.002, 0.004, 0.008, 0.016, 0.05])
    return tuple((x, model(x).tcq / TCQ - 1.0) for x in xs)


def solved(failing, gap=None, lead=None, predictor=None, errors=()):
    return Solved(failing, gap_of() if gap is None else gap, lead_of() if lead is None else lead,
                  TCQ, curve(failing), predictor, errors)


def prediction(failing, margin=0.0005, predictor="plane", shaped=True):
    margins = {"failing": margin, "gap": 0.0005}
    return Prediction(predictor, failing, gap_of(), None, margins,
                      warm.shape(solved(failing)) if shaped else ())


def drive(point, model, start=None, lead=lead_of(), limit=200):
    """Run a search on MODEL, starting a warm one from START once its far runs are
    done, and giving it LEAD once its failure and crossing are closed."""
    for _ in range(limit):
        if point.done:
            return point.result
        if point.phase == "waiting":
            point.start(start) if isinstance(start, Prediction) else point.full(start)
        if isinstance(point, WarmSearch) and point.wants_lead:
            point.give_lead("plane", lead, 0.0005)
        xs = point.plan()
        point.feed({x: model(x) for x in xs})
    raise AssertionError("the search did not end")


def warm_point(label="synthetic"):
    return WarmSearch(label, 0.1, 0.1, confirm=False)


# ----------------------------------------------------------------------------
# predictions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0.010, 0.013), (0.013, 0.010)])
def test_plane_prediction_with_unequal_neighbours(order):
    left, below = order
    found = {(0, 1): solved(left), (1, 0): solved(below), (0, 0): solved(0.004)}
    state, predicted = warm.predict(found, 1, 1, AXES)
    assert state == "warm" and predicted.predictor == "plane"
    assert predicted.failing == pytest.approx(left + below - 0.004, abs=1e-12)


@pytest.mark.parametrize("order", [(0.010, 0.013), (0.013, 0.010)])
def test_line_prediction_along_the_first_row(order):
    first, second = order
    found = {(0, 0): solved(first), (0, 1): solved(second)}
    state, predicted = warm.predict(found, 0, 2, AXES)
    assert state == "warm" and predicted.predictor == "line"
    # the data index runs 0.01, 0.05, 0.1: the step to 0.1 is 5/4 of the last one
    assert predicted.failing == pytest.approx(second + (second - first) * 1.25, abs=1e-12)


def test_line_prediction_along_the_first_column_uses_the_clock_index():
    found = {(0, 0): solved(0.010), (1, 0): solved(0.012), (2, 0): solved(0.015)}
    state, predicted = warm.predict(found, 3, 0, AXES)
    assert predicted.predictor == "line"
    assert predicted.failing == pytest.approx(0.015 + 0.003 * 0.15 / 0.05, abs=1e-12)


def test_default_margin_at_the_second_point_of_a_row():
    state, predicted = warm.predict({(0, 0): solved(0.010)}, 0, 1, AXES)
    assert state == "warm" and predicted.predictor == "nearest"
    assert predicted.failing == 0.010
    for name in ("failing", "gap"):
        assert predicted.margin(name) == pytest.approx(warm.DEFAULT_MARGINS["nearest"][name])


@pytest.mark.parametrize("errors", [(0.0021, 0.0008), (0.0008, 0.0021)])
def test_margin_is_the_largest_error_of_the_same_predictor(errors):
    found = {(0, 1): solved(0.010, predictor="plane", errors=(("failing", errors[0]),)),
             (1, 0): solved(0.011, predictor="plane", errors=(("failing", errors[1]),)),
             (0, 0): solved(0.009, predictor="line", errors=(("failing", 0.009),))}
    _, predicted = warm.predict(found, 1, 1, AXES)
    assert predicted.margin("failing") == pytest.approx(0.0021)
    # no plane error of the gap is known, so the default holds
    assert predicted.margin("gap") == pytest.approx(warm.DEFAULT_MARGINS["plane"]["gap"])


def test_margin_floor():
    found = {(0, 1): solved(0.010, predictor="plane", errors=(("failing", 0.0001),)),
             (1, 0): solved(0.011), (0, 0): solved(0.009)}
    _, predicted = warm.predict(found, 1, 1, AXES)
    assert predicted.margin("failing") == warm.MARGIN_FLOOR


def test_first_point_runs_the_full_search_and_unsolved_neighbours_wait():
    assert warm.predict({}, 0, 0, AXES) == ("full", "first point of the table")
    assert warm.predict({(0, 1): solved(0.01), (1, 0): solved(0.01)}, 1, 1, AXES)[0] == "wait"


def test_neighbour_that_stopped_sends_the_point_to_the_full_search():
    found = {(0, 1): solved(0.010), (1, 0): Solved.error(), (0, 0): solved(0.009)}
    assert warm.predict(found, 1, 1, AXES) == ("full", "a neighbour stopped with an error")


def test_neighbour_with_a_nan_figure_sends_the_point_to_the_full_search():
    found = {(0, 1): solved(0.010, gap=math.nan), (1, 0): solved(0.011), (0, 0): solved(0.009)}
    assert warm.predict(found, 1, 1, AXES) == ("full",
                                              "a neighbour's figure is not a finite number")


def test_neighbour_that_fell_back_sends_the_point_to_the_full_search():
    fell = Solved(0.010, gap_of(), lead_of(), TCQ, curve(0.010), fell_back=True)
    found = {(0, 1): fell, (1, 0): solved(0.011), (0, 0): solved(0.009)}
    assert warm.predict(found, 1, 1, AXES)[0] == "full"


def test_replay_margins_take_the_quantile_of_each_predictor():
    def figures(failing):
        return {"failing": failing - 0.0005, "passing_at_failure": failing + 0.0005,
                "value": failing + 0.004, "least_tdq_at": failing + 0.007, "tcq_min": TCQ}
    # a plane in i and j, bent at one point by 2 ps
    grid = [[figures(0.010 + 0.002 * i + 0.003 * j) for j in range(4)] for i in range(4)]
    grid[2][2] = figures(0.010 + 0.004 + 0.006 + 0.002)
    margins = warm.replay_margins([(grid, AXES)], quantile=1.0)
    assert margins["plane"]["failing"] == pytest.approx(0.002, abs=1e-9)
    assert margins["plane"]["gap"] == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# the warm search of one point
# ----------------------------------------------------------------------------
def test_warm_point_finds_the_figures_of_the_full_search():
    model = regeneration(0.050)
    full = drive(search.PointSearch("synthetic", 0.1, 0.1, confirm=False), model)
    found = drive(warm_point(), model, prediction(0.0506))
    assert found["search"] == "warm"
    assert found["passing_at_failure"] - found["failing"] <= search.RESOLUTION + 1e-6
    assert found["failing"] <= 0.050 < found["passing_at_failure"]
    assert found["value"] == pytest.approx(full["value"], abs=0.0002)
    assert found["least_tdq"] == pytest.approx(full["least_tdq"], abs=0.0001)
    assert found["runs"] < full["runs"]


# with no neighbour's curve to place the failure, the straddle at the predicted
# 50 ps, the lower probe at 48.5 ps and the step-outs to 44.5 ps miss a failure
# below them; the second straddle, at 43.5 ps, reaches one at 43.2 ps and misses
# one at 42.8 ps
def test_straddles_that_miss_twice_stay_warm():
    found = drive(warm_point(), regeneration(0.0432), prediction(0.050, shaped=False))
    assert found["search"] == "warm"
    assert found["misses"] == 2
    assert found["failing"] <= 0.0432 < found["passing_at_failure"]


def test_straddles_that_miss_three_times_run_the_full_search():
    point = warm_point()
    found = drive(point, regeneration(0.0428), prediction(0.050, shaped=False))
    # the full search keeps the warm runs: the probes and the second straddle
    assert {0.0485, 0.0515, 0.043, 0.044} <= set(point.runs)
    assert found["search"] == "full"
    assert found["cause"] == "the failing straddles missed 3 times"
    assert found["failing"] <= 0.0428 < found["passing_at_failure"]


def test_failing_window_above_the_lead_stops_the_point():
    # the second of the three log-spaced runs lands in the window
    model = regeneration(0.050, windows=[(0.150, 0.400)])
    with pytest.raises(SearchError, match="synthetic.*alternate"):
        drive(warm_point(), model, prediction(0.050))


def test_failing_window_below_the_predicted_failure_stops_the_point():
    # latches again below a failing band of 1.2 ps, where the lower probe lands
    model = regeneration(0.050)

    def banded(x):
        return Outcome(True, 0.9) if x < 0.0488 else model(x)

    with pytest.raises(SearchError, match="synthetic.*alternate"):
        drive(warm_point(), banded, prediction(0.050))


def test_least_tdq_beyond_its_span_moves_the_span():
    # a lead 4.2 ps longer than the predicted one: the minimiser meets the top of
    # its span of 3 ps each side
    found = drive(warm_point(), regeneration(0.050, tau=1.6 * TAU), prediction(0.050))
    assert found["search"] == "warm"
    assert found["least_tdq_at"] - 0.050 == pytest.approx(lead_of(1.6 * TAU), abs=0.0011)


def test_least_tdq_beyond_the_moved_spans_runs_the_full_search():
    found = drive(warm_point(), regeneration(0.050, tau=8 * TAU), prediction(0.050))
    assert found["search"] == "full"
    assert found["cause"] == "least t_dq at an end of its span 3 times"


@pytest.mark.parametrize("order", [(0.006, 0.009), (0.009, 0.006)])
def test_lead_from_the_neighbours_or_the_nearest_known_point(order):
    left, below = order
    found = {(0, 1): solved(0.010, lead=left), (1, 0): solved(0.011, lead=below),
             (0, 0): solved(0.009, lead=0.007)}
    predictor, lead, margin = warm.predict_lead(found, 1, 1, AXES, gap=0.004)
    assert predictor == "plane" and lead == pytest.approx(left + below - 0.007)
    # a neighbour whose least t_dq is not known yet: the nearest known point's
    # lead less its gap, on this point's gap
    found[(1, 0)] = Solved(0.011, 0.005, None, TCQ)
    predictor, lead, margin = warm.predict_lead(found, 1, 1, AXES, gap=0.004)
    assert predictor == "offset"
    assert lead == pytest.approx(0.004 + left - gap_of())
    assert margin == warm.DEFAULT_MARGINS["offset"]["lead"]
    assert warm.predict_lead({(1, 0): found[(1, 0)]}, 1, 1, AXES, gap=0.004) is None


# ----------------------------------------------------------------------------
# rounds of a whole table
# ----------------------------------------------------------------------------
def grid_points(tables=(("setup", "rise_constraint"),), clocks=AXES[0], datas=AXES[1]):
    return [constraint.Point("synthetic", "tt", kind, table, "D", "CLK", "rise", "Q", c, d)
            for kind, table in tables for c in clocks for d in datas]


def table_model(request):
    """A failure on a plane of the transitions, with a bend, for every point."""
    point = request.form
    failing = 0.020 + 0.05 * point.clock_transition + 0.08 * point.data_transition
    failing += 0.002 * point.clock_transition * point.data_transition / 0.0625
    if point.kind == "hold":
        failing = -failing
    return regeneration(failing)(request.x)


def simulate_with(model, log=None):
    def simulate(requests):
        if log is not None:
            log.append(sorted((r.form.kind, r.form.table, r.form.clock_transition,
                               r.form.data_transition, r.x, r.window, r.decisive)
                              for r in requests))
        return {request: model(request) for request in requests}
    return simulate


def test_whole_table_runs_warm_after_its_first_point():
    points = grid_points()
    found, _ = solver.solve(points, simulate_with(table_model))
    searches = [f["search"] for f in found]
    assert searches.count("full") == 1
    for point, figures in zip(points, found):
        failing = 0.020 + 0.05 * point.clock_transition + 0.08 * point.data_transition \
            + 0.002 * point.clock_transition * point.data_transition / 0.0625
        assert figures["failing"] <= failing < figures["passing_at_failure"]


def far_requests(log):
    return [entry for round_ in log for entry in round_ if entry[6] and entry[4] >= 1.0]


def test_one_shared_far_run_serves_a_table_row():
    points = grid_points(datas=[0.01, 0.05, 0.1])
    log = []
    found, _ = solver.solve(points, simulate_with(table_model, log))
    far = far_requests(log)
    # one decisive far run for each clock transition, at the row's first data transition
    assert sorted(entry[2] for entry in far) == sorted(AXES[0])
    assert all(entry[3] == 0.01 for entry in far)
    assert all(figures["far_shared"]["data_transition"] == 0.01 for figures in found)


def test_rows_that_store_other_values_keep_their_own_far_runs():
    points = grid_points(tables=(("setup", "rise_constraint"), ("setup", "fall_constraint"),
                                 ("hold", "fall_constraint")),
                         clocks=[0.05, 0.1], datas=[0.01, 0.05])
    log = []
    solver.solve(points, simulate_with(table_model, log))
    far = far_requests(log)
    # setup rise and hold fall store 1 and share; setup fall stores 0
    assert sorted((entry[1], entry[2]) for entry in far) == [
        ("fall_constraint", 0.05), ("fall_constraint", 0.1),
        ("rise_constraint", 0.05), ("rise_constraint", 0.1)]


def test_point_that_stops_leaves_the_others_and_is_named():
    points = grid_points(clocks=[0.05, 0.1], datas=[0.01, 0.05])

    def model(request):
        if request.form.clock_transition == 0.1 and request.form.data_transition == 0.05 \
                and request.x < 1.0:
            return MeasureError("Q is at 0.9 V where the clock edge starts")
        return table_model(request)

    with pytest.raises(MeasureError, match="Q is at 0.9 V"):
        solver.solve(points, simulate_with(model))


def test_a_round_with_nothing_to_run_is_an_error(monkeypatch):
    # a prediction that never comes leaves the second point waiting for ever
    monkeypatch.setattr(warm, "predict", lambda *args, **kwargs: ("wait", None))
    points = grid_points(clocks=[0.05], datas=[0.01, 0.05])
    with pytest.raises(MeasureError, match="no runs left to plan"):
        solver.solve(points, simulate_with(table_model))


def test_same_runs_for_one_worker_and_several(monkeypatch):
    """The rounds do not depend on the worker count: only their split into sessions does."""
    from kerf import cells, characterise, kit
    from kerf.measure.edges import Thresholds
    from kerf.spice import session as spice

    cell = cells.get("kerf__dfntg_1")
    corner = kit.corner("tt_025C_1v80")
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    points = characterise.constraint_points(cell, corner, [[0.01, 0.1, 0.5], [0.01, 0.1, 0.5]])
    real = constraint.timeline
    placed = {}

    def timeline(form, x, window, thresholds, vdd):
        line = real(form, x, window, thresholds, vdd)
        placed[id(line)] = (form, x)
        return line

    def outcome(form, line, *args):
        form, x = placed[id(line)]
        return table_model(solver.Request(form, x, 0.0, False))

    def simulate_all(sessions, cache=True, jobs=None, tally=None):
        rounds.append(sorted(line for session in sessions for run in session.runs
                             for line in spice.run_lines(run, name="run")))
        sizes.append(len(sessions))
        return [[{"time": np.zeros(1), "v(clk_n)": None, "v(d)": None, "v(q)": None}
                 for _ in session.runs] for session in sessions]

    monkeypatch.setattr(characterise.constraint, "timeline", timeline)
    monkeypatch.setattr(characterise.constraint, "outcome", outcome)
    monkeypatch.setattr(characterise.spice, "simulate_all", simulate_all)
    found = {}
    sessions = {}
    for jobs in (1, 6):
        rounds, sizes = [], []
        results, _ = characterise.search_points(cell, corner, points, thresholds,
                                                ["cell.spice", "load.spice"], jobs)
        found[jobs] = (rounds, results)
        sessions[jobs] = max(sizes)
    assert found[1] == found[6]
    assert sessions[1] < sessions[6]


def latch_curve(failing, tdq_far=0.160):
    """t_dq of a latch setup run: regeneration near the failure, then a dip of
    0.3 ps between 45 and 90 ps above it, then flat."""
    model = regeneration(failing, tcq_min=tdq_far)

    def run(x):
        outcome = model(x)
        if outcome.latched and 0.045 < x - failing < 0.090:
            return Outcome(True, outcome.tcq - 0.0003)
        return outcome
    return run


def test_latch_keeps_the_sweep_runs_of_its_least_tdq():
    model = latch_curve(0.050)
    full = drive(search.PointSearch("synthetic latch", 0.1, 0.1, mode="latch_setup",
                                    confirm=False), model)
    point = WarmSearch("synthetic latch", 0.1, 0.1, mode="latch_setup", confirm=False)
    found = drive(point, model, prediction(0.0504))
    assert found["search"] == "warm" and point.minimiser_runs == 0
    # the same coarse and fine values above setup as the full search, so the same least
    assert found["least_tdq"] == full["least_tdq"]
    assert found["least_tdq_at"] == full["least_tdq_at"]
    assert found["value"] == pytest.approx(full["value"], abs=0.0002)
    assert found["runs"] < full["runs"]
