# --------------------------------------------------------------------------
# test_search.py  constraint search on synthetic t_cq curves
# --------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kerf.measure import search
from kerf.measure.search import Outcome, PointSearch, SearchError


def regeneration(failing, tcq_min=0.300, tau=0.025):
    """t_cq = t_cq,min - tau ln(1 - exp(-u / tau)), u above the failing time."""
    def model(x):
        if x <= failing:
            return Outcome(False)
        u = x - failing
        return Outcome(True, tcq_min - tau * math.log(1.0 - math.exp(-u / tau)))
    return model


def run(model, clock=0.1, data=0.1, search_object=None):
    point = search_object or PointSearch("synthetic", clock, data)
    while not point.done:
        xs = point.plan()
        point.feed({x: model(x) for x in xs})
    return point.result


def pushout_crossing(failing, tcq_min=0.300, tau=0.025, pushout=0.10):
    return failing - tau * math.log(1.0 - math.exp(-pushout * tcq_min / tau))


def coarse_values(clock=0.1, data=0.1, tcq_min=0.300):
    return np.linspace(2.0, -(clock + data + tcq_min), search.COARSE)


def minimise(tdq, low, high, x):
    """Brent's minimiser on its own; returns its least x and the values it ran."""
    minimiser = search.brent(low, high, x, tdq(x), search.RESOLUTION)
    u = next(minimiser)
    runs = 1
    while True:
        try:
            u = minimiser.send(tdq(u))
        except StopIteration as stop:
            return stop.value[0], runs
        runs += 1


# ----------------------------------------------------------------------------
# normal operation
# ----------------------------------------------------------------------------
def test_regeneration_curve_figures():
    result = run(regeneration(0.050))
    assert result["tcq_min"] == pytest.approx(0.300, abs=1e-6)
    assert result["failing"] == pytest.approx(0.050, abs=0.001)
    assert result["passing_at_failure"] - result["failing"] <= 0.001 + 1e-9
    assert result["value"] == pytest.approx(pushout_crossing(0.050), abs=0.001)
    # least t_dq where dt_cq/dx = -1, at u = tau ln 2
    assert result["least_tdq_at"] == pytest.approx(0.050 + 0.025 * math.log(2), abs=0.005)
    assert result["gap"] == pytest.approx(result["value"] - result["failing"])


def test_setup2_parabola_through_nearest_runs():
    result = run(regeneration(0.050))
    curve = [(x, x + tcq) for x, tcq in result["curve"] if tcq is not None]
    index = [x for x, _ in curve].index(result["least_tdq_at"])
    assert 0 < index < len(curve) - 1
    x, tdq = np.array(curve[index - 1:index + 2]).T
    a, b, _ = np.polyfit(x - result["least_tdq_at"], tdq, 2)
    vertex = result["least_tdq_at"] - b / (2 * a)

    # the three runs lie within a ps or so, where the curve is near enough a parabola
    assert abs(vertex - result["least_tdq_at"]) <= search.RESOLUTION + 0.0001


def test_coarse_point_between_pushout_and_least_tdq():
    """A coarse point 10 ps above the failure lies past the 10% crossing (9 ps)
    but short of the least t_dq (17 ps); the fine sweep must still reach 17 ps."""
    coarse = coarse_values()
    failing = coarse[-2] - 0.010
    assert coarse[-3] > failing + 0.030
    result = run(regeneration(failing))
    assert result["least_tdq_at"] - failing == pytest.approx(0.025 * math.log(2), abs=0.005)
    assert result["value"] == pytest.approx(pushout_crossing(failing), abs=0.001)


def test_dip_and_narrow_band():
    """t_cq,min 259.7 ps, 10% crossing at 100.1 ps, failure at 82.5 ps and a
    0.54% dip at 220 ps."""
    tcq_min, failing, crossing = 0.2597, 0.0825, 0.1001
    band = crossing - failing
    tau = brentq(lambda t: -t * math.log(1.0 - math.exp(-band / t)) - 0.1 * tcq_min, 1e-4, 1.0)

    def model(x):
        if x <= failing:
            return Outcome(False)
        u = x - failing
        base = tcq_min - tau * math.log(1.0 - math.exp(-u / tau))
        dip = 0.0054 * tcq_min * math.exp(-((x - 0.220) / 0.04) ** 2)
        return Outcome(True, base - dip)

    result = run(model)
    assert result["failing"] == pytest.approx(failing, abs=0.001)
    assert result["value"] == pytest.approx(crossing, abs=0.001)
    # the figure is the least t_cq of the runs, which need not hit 220 ps
    assert -0.54 <= result["dip_pct"] < -0.3


def test_crossing_nearest_failure_is_taken():
    """A bump over 10% far from the failure must not become setup."""
    base = regeneration(0.050)

    def bumped(x):
        outcome = base(x)
        if outcome.latched and 0.30 < x < 0.34:
            return Outcome(True, outcome.tcq * 1.2)
        return outcome

    result = run(bumped)
    assert result["value"] == pytest.approx(pushout_crossing(0.050), abs=0.001)


def test_abrupt_failure_is_an_error():
    """With no pushout before the failure the least t_dq sits on the failing
    end of every sweep, so no setup 2 exists."""
    def model(x):
        return Outcome(False) if x <= 0.120 else Outcome(True, 0.300)

    with pytest.raises(SearchError, match="failing end of its span"):
        run(model)


def test_least_tdq_within_a_picosecond_of_the_failing_bracket():
    """A least t_dq 0.6 ps above the passing end of the failing bracket is a minimum,
    because that end's t_dq is greater; only a least at or below it is an error."""
    point = PointSearch("synthetic", 0.1, 0.1)
    result = run(regeneration(0.050, tau=0.0015), search_object=point)
    passing = result["passing_at_failure"]
    assert 0 < result["least_tdq_at"] - passing < search.RESOLUTION
    assert point._final_tdq(passing) > result["least_tdq"]


def test_least_tdq_at_top_of_span_is_an_error():
    base = regeneration(0.050)
    point = PointSearch("synthetic", 0.1, 0.1)
    run(base, search_object=point)
    top = point.span[1]
    least = point.fine[point.fine.index(top) + 1]

    # t_dq falls all the way from the least fine value to the top of the span,
    # then jumps back onto the curve there, so the fine sweep is unchanged
    def model(x):
        outcome = base(x)
        if least < x < top:
            return Outcome(True, outcome.tcq - 1.5 * (x - least))
        return outcome

    with pytest.raises(SearchError, match="far end of its span"):
        run(model)


def test_plateau_on_both_sides_of_the_bound():
    def plateau(ratio):
        base = regeneration(0.050, tau=0.005)

        def model(x):
            outcome = base(x)
            if outcome.latched and x < 0.150:
                return Outcome(True, outcome.tcq * ratio)
            return outcome
        return model

    # 10.1% over t_cq,min counts as pushed out, 9.9% does not
    assert run(plateau(1.101))["value"] == pytest.approx(0.150, abs=0.001)
    assert run(plateau(1.099))["value"] < 0.100


def test_setup_unchanged_by_rewrite():
    # setup found on each curve by the search before its rewrite, at de3e1ba
    before = [(0.050, 0.058962412), (coarse_values()[-2] - 0.010, -0.143892202)]
    for failing, setup in before:
        assert run(regeneration(failing))["value"] == pytest.approx(setup, abs=0.0001)


def test_feed_order_does_not_matter():
    model = regeneration(0.050)
    point = PointSearch("synthetic", 0.1, 0.1)
    while not point.done:
        outcomes = {x: model(x) for x in point.plan()}
        point.feed(dict(reversed(outcomes.items())))
    assert point.result == run(model)


# ----------------------------------------------------------------------------
# least t_dq minimiser
# ----------------------------------------------------------------------------
def test_minimiser_finds_minimum_between_sweep_values():
    """Least t_dq at 61 ps, between the sweep values at 40 and 80 ps."""
    rise, tau, start = 0.030, 0.010, 0.050

    def tdq(x):
        return x + 0.300 + rise * math.exp(-(x - start) / tau)

    least, runs = minimise(tdq, 0.040, 0.120, 0.080)

    # dt_cq/dx = -1 at the minimum
    assert least == pytest.approx(start + tau * math.log(rise / tau), abs=search.RESOLUTION)
    assert runs <= search.MINIMISER_RUNS


def test_minimiser_with_failing_lower_span():
    base = regeneration(0.050)

    def tdq(x):
        outcome = base(x)
        return x + outcome.tcq if outcome.latched else math.inf

    least, runs = minimise(tdq, -0.100, 0.150, 0.100)
    assert least == pytest.approx(0.050 + 0.025 * math.log(2), abs=search.RESOLUTION)
    assert runs <= search.MINIMISER_RUNS


def test_minimiser_run_limit(monkeypatch):
    needed = run(regeneration(0.050))["minimiser_runs"]
    monkeypatch.setattr(search, "MINIMISER_RUNS", needed)
    assert run(regeneration(0.050))["minimiser_runs"] == needed

    monkeypatch.setattr(search, "MINIMISER_RUNS", needed - 1)
    with pytest.raises(SearchError, match="minimiser runs"):
        run(regeneration(0.050))


# ----------------------------------------------------------------------------
# far point
# ----------------------------------------------------------------------------
def test_far_point_just_inside_and_just_past_tolerance():
    def drifting(change):
        def model(x):
            if x <= 0.050:
                return Outcome(False)
            if x >= 1.0:
                return Outcome(True, 0.300 * (1.0 + change * (x - 1.0)))
            return regeneration(0.050)(x)
        return model

    result = run(drifting(0.0009))
    assert result["t_far"] == 2.0
    with pytest.raises(SearchError, match="t_cq still moves"):
        run(drifting(0.0011 * 16))


def test_far_point_that_does_not_latch_fails():
    with pytest.raises(SearchError, match="does not latch at the far point"):
        run(lambda x: Outcome(False))


# ----------------------------------------------------------------------------
# errors
# ----------------------------------------------------------------------------
def test_sweep_that_never_fails():
    with pytest.raises(SearchError, match="never fails"):
        run(lambda x: Outcome(True, 0.300))


def test_pass_and_fail_alternating():
    """A failing island above the failure, between two coarse values."""
    base = regeneration(-0.100)

    def model(x):
        return Outcome(False) if 0.100 < x < 0.200 else base(x)

    with pytest.raises(SearchError, match="alternate .* fine sweep"):
        run(model)


def test_fine_sweep_widens_only_once():
    """Pushout over a band above the failure, but for a notch at one coarse value."""
    coarse = coarse_values()
    step = coarse[0] - coarse[1]
    notch = coarse[coarse > 0.050][-1]
    base = regeneration(0.050)

    def banded(top):
        def model(x):
            outcome = base(x)
            if outcome.latched and x < top and abs(x - notch) > 0.005:
                return Outcome(True, 1.2 * outcome.tcq)
            return outcome
        return model

    # the fine sweep starts a coarse step above the notch, two once widened;
    # both bands end below the 1 ns far value
    point = PointSearch("synthetic", 0.1, 0.1)
    result = run(banded(notch + 1.5 * step), search_object=point)
    assert point.widened
    assert result["value"] == pytest.approx(notch + 1.5 * step, abs=0.001)

    with pytest.raises(SearchError, match="still missing after widening"):
        run(banded(notch + 2 * step + 0.020))


def test_halving_limit(monkeypatch):
    monkeypatch.setattr(search, "HALVINGS", 1)
    with pytest.raises(SearchError, match="halvings"):
        run(regeneration(0.050))


def test_missing_outcome():
    point = PointSearch("synthetic", 0.1, 0.1)
    xs = point.plan()
    with pytest.raises(SearchError, match="no outcome"):
        point.feed({xs[0]: Outcome(True, 0.3)})


def test_error_names_the_point():
    point = PointSearch("kerf__dfntg_1 setup_falling D at tt", 0.1, 0.1)
    with pytest.raises(SearchError, match="kerf__dfntg_1 setup_falling D at tt"):
        run(lambda x: Outcome(True, 0.300), search_object=point)


# ----------------------------------------------------------------------------
# latch mode
# ----------------------------------------------------------------------------
def latch_setup(failing, tdq_min=0.160, tau=0.008, dip=None):
    """t_dq flat at t_dq,min far from the closing edge, rising to the failure.

    DIP, as (t_dc, depth), lowers t_dq by depth in a 20 ps wide notch.
    """
    base = regeneration(failing, tdq_min, tau)

    def model(x):
        outcome = base(x)
        if dip and outcome.latched and abs(x - dip[0]) < 0.010:
            return Outcome(True, outcome.tcq - dip[1] * (1 - abs(x - dip[0]) / 0.010))
        return outcome
    return model


def latch_hold(failing, tdq_min=0.200, tau=0.010):
    """Disturbance of the held Q: half the swing at the failure, decaying above it."""
    def model(x):
        if x <= failing:
            return Outcome(False, None, 1.0)
        return Outcome(True, None, 0.5 * math.exp(-(x - failing) / tau))
    return model


def run_latch(model, mode, tdq_min, clock=0.1, data=0.1, search_object=None):
    """The driver's far runs are setup runs, which give t_dq whatever the mode."""
    point = search_object or PointSearch("synthetic latch", clock, data, mode=mode)
    while not point.done:
        xs = point.plan()
        if point.far:
            point.feed({x: Outcome(True, tdq_min) for x in xs})
        else:
            point.feed({x: model(x) for x in xs})
    return point.result


def test_latch_setup_figures():
    result = run_latch(latch_setup(0.020), "latch_setup", 0.160)
    assert result["tdq_far"] == pytest.approx(0.160)
    assert result["failing"] == pytest.approx(0.020, abs=0.001)
    assert result["value"] == pytest.approx(pushout_crossing(0.020, 0.160, 0.008), abs=0.001)
    assert result["gap"] == pytest.approx(result["value"] - result["failing"])
    assert result["minimiser_runs"] == 0
    assert "tcq_min" not in result


def test_latch_least_tdq_is_the_least_run():
    coarse = coarse_values(tcq_min=0.160)
    notch = coarse[coarse > 0.100][-1]
    point = PointSearch("synthetic latch", 0.1, 0.1, mode="latch_setup")
    result = run_latch(latch_setup(0.020, dip=(notch, 0.004)), "latch_setup", 0.160,
                       search_object=point)
    least = min((outcome.tcq, x) for x, outcome in point.runs.items() if outcome.latched)
    assert result["least_tdq_at"] == pytest.approx(notch, abs=1e-6)
    assert result["least_tdq"] == pytest.approx(least[0])
    assert result["least_tdq"] == pytest.approx(0.156, abs=1e-6)
    assert result["dip_pct"] == pytest.approx(100 * (0.156 / 0.160 - 1))


def test_latch_least_tdq_on_a_flat_curve_is_the_far_value():
    result = run_latch(latch_setup(0.020), "latch_setup", 0.160)
    assert result["least_tdq"] == pytest.approx(0.160, abs=1e-9)
    assert result["dip_pct"] == pytest.approx(0.0, abs=1e-6)


def test_latch_hold_figures():
    result = run_latch(latch_hold(0.003), "latch_hold", 0.200)
    assert result["failing"] == pytest.approx(0.003, abs=0.001)
    # the 10% crossing of 0.5 exp(-u / tau)
    assert result["value"] == pytest.approx(0.003 + 0.010 * math.log(5), abs=0.001)
    assert "least_tdq_at" not in result and "least_tdq" not in result
    assert all(0.0 <= share <= 1.0 for _, share in result["curve"])


def test_latch_hold_disturbance_just_inside_and_past_the_bound():
    assert search.passes("latch_hold", Outcome(True, None, 0.0999), 0.2)
    assert not search.passes("latch_hold", Outcome(True, None, 0.1001), 0.2)
    assert not search.passes("latch_hold", Outcome(False, None, 0.01), 0.2)


def test_latch_hold_runs_its_own_far_end():
    """The far runs give no disturbance, so the coarse sweep runs t_far again as hold."""
    point = PointSearch("synthetic latch", 0.1, 0.1, mode="latch_hold")
    run_latch(latch_hold(0.003), "latch_hold", 0.200, search_object=point)
    assert all(outcome.disturbance is not None for outcome in point.runs.values())
    assert point.t_far in point.runs


def test_latch_halving_limit(monkeypatch):
    point = PointSearch("synthetic latch", 0.1, 0.1, mode="latch_setup")
    run_latch(latch_setup(0.020), "latch_setup", 0.160, search_object=point)
    needed = point.halvings
    monkeypatch.setattr(search, "HALVINGS", needed)
    run_latch(latch_setup(0.020), "latch_setup", 0.160)
    monkeypatch.setattr(search, "HALVINGS", needed - 1)
    with pytest.raises(SearchError, match="halvings"):
        run_latch(latch_setup(0.020), "latch_setup", 0.160)


def test_latch_far_point_just_inside_and_past_tolerance():
    def drifting(change):
        def model(x):
            return Outcome(True, 0.160 * (1.0 + change * (x - 1.0)))
        return model

    point = PointSearch("synthetic latch", 0.1, 0.1, mode="latch_setup")
    xs = point.plan()
    point.feed({x: drifting(0.0009)(x) for x in xs})
    assert point.t_far == 2.0
    point = PointSearch("synthetic latch", 0.1, 0.1, mode="latch_setup")
    with pytest.raises(SearchError, match="t_cq still moves"):
        while True:
            xs = point.plan()
            point.feed({x: drifting(0.0011 * 16)(x) for x in xs})


def test_latch_that_does_not_follow_d_names_the_point():
    point = PointSearch("kerf__dlxtg_1 setup_falling D at tt", 0.1, 0.1, mode="latch_setup")
    with pytest.raises(SearchError, match="kerf__dlxtg_1 setup_falling D at tt: does not latch"):
        run(lambda x: Outcome(False), search_object=point)


def test_unknown_search_mode():
    with pytest.raises(SearchError, match="search mode 'latch'"):
        PointSearch("synthetic", 0.1, 0.1, mode="latch")


# ----------------------------------------------------------------------------
# decisive runs at the finer step
# ----------------------------------------------------------------------------
def run_two_steps(sweep, decisive, search_object=None, far=None):
    """SWEEP gives the outcomes of every run but the decisive ones, DECISIVE theirs."""
    point = search_object or PointSearch("synthetic", 0.1, 0.1)
    while not point.done:
        xs = point.plan()
        if far is not None and point.far:
            point.feed({x: far(x) for x in xs})
        else:
            model = decisive if point.decisive else sweep
            point.feed({x: model(x) for x in xs})
    return point


def test_decisive_runs_at_the_far_point_bracket_ends_and_least_tdq():
    point = run_two_steps(regeneration(0.050), regeneration(0.050))
    ends = {*point.fail_bracket, *point.push_bracket, point.result["least_tdq_at"]}
    assert set(point.confirmed) == {round(x, 7) for x in ends}
    assert set(point.far_confirmed) == {round(point.t_far, 7)}
    assert point.result["decisive_runs"] == len(point.confirmed) + 1 <= 6
    assert point.result["shifts"] == 0


def test_threshold_from_the_decisive_far_run():
    """t_cq,min 0.3 ps longer at the decisive step moves the 10% bound with it."""
    point = run_two_steps(regeneration(0.050), regeneration(0.050, tcq_min=0.3003))
    assert point.result["tcq_min"] == pytest.approx(0.3003, abs=1e-9)
    assert point.result["value"] == pytest.approx(pushout_crossing(0.050, tcq_min=0.3003),
                                                  abs=0.0002)


def test_far_point_failing_at_the_decisive_step():
    base = regeneration(0.050)

    def broken(x):
        return Outcome(False) if x >= 1.0 else base(x)

    with pytest.raises(SearchError, match="far point t = [12] ns at the decisive step"):
        run_two_steps(base, broken)


@pytest.mark.parametrize("offset", [0.0012, -0.0012, 0.0003, -0.0003])
def test_failure_moved_at_the_decisive_step(offset):
    """A failure that the finer step moves up or down is found where that step puts it."""
    point = run_two_steps(regeneration(0.050), regeneration(0.050 + offset))
    lo, hi = point.fail_bracket
    assert point.result["failing"] == lo
    assert lo <= 0.050 + offset < hi
    assert hi - lo <= search.RESOLUTION * (1 + 1e-6)
    assert point.result["value"] == pytest.approx(pushout_crossing(0.050 + offset), abs=0.0005)


def test_figures_equal_a_search_at_the_decisive_step_alone():
    """Sweep runs 0.8 ps late near the failure; the figures follow the decisive model."""
    decisive = regeneration(0.0503)
    sweep = regeneration(0.0511)
    found = run_two_steps(sweep, decisive).result
    alone = run(decisive, search_object=PointSearch("synthetic", 0.1, 0.1, confirm=False))
    assert found["failing"] == pytest.approx(alone["failing"], abs=1e-9)
    assert found["value"] == pytest.approx(alone["value"], abs=0.0001)
    assert found["least_tdq"] == pytest.approx(alone["least_tdq"], abs=0.0001)


def test_least_tdq_from_the_decisive_run():
    base = regeneration(0.050)

    def later(x):
        outcome = base(x)
        return Outcome(True, outcome.tcq + 0.0002) if outcome.latched else outcome

    swept = run(base)
    found = run_two_steps(base, later).result
    assert found["least_tdq_at"] == swept["least_tdq_at"]
    assert found["least_tdq"] - swept["least_tdq"] == pytest.approx(0.0002, abs=1e-9)


def test_shift_limit(monkeypatch):
    """Each shift moves a bracket by its width, 0.56 ps here."""
    point = run_two_steps(regeneration(0.050), regeneration(0.0512))
    assert point.result["shifts"] >= 2
    monkeypatch.setattr(search, "SHIFTS", point.result["shifts"])
    run_two_steps(regeneration(0.050), regeneration(0.0512))
    monkeypatch.setattr(search, "SHIFTS", point.result["shifts"] - 1)
    with pytest.raises(SearchError, match="brackets still move at the decisive step"):
        run_two_steps(regeneration(0.050), regeneration(0.0512))


def test_least_tdq_point_failing_at_the_decisive_step():
    base = regeneration(0.050)
    least = run(base)["least_tdq_at"]

    def broken(x):
        return Outcome(False) if abs(x - least) < 1e-7 else base(x)

    with pytest.raises(SearchError, match="does not latch at the decisive step"):
        run_two_steps(base, broken)


def test_no_decisive_runs_without_confirm():
    point = PointSearch("synthetic", 0.1, 0.1, confirm=False)
    result = run(regeneration(0.050), search_object=point)
    assert not point.confirmed
    assert result["decisive_runs"] == 0


def test_latch_setup_decisive_runs():
    sweep = latch_setup(0.020)
    decisive = latch_setup(0.0212)
    point = PointSearch("synthetic latch", 0.1, 0.1, mode="latch_setup")
    run_two_steps(sweep, decisive, point, far=lambda x: Outcome(True, 0.160))
    lo, hi = point.fail_bracket
    assert lo <= 0.0212 < hi
    assert point.result["value"] == pytest.approx(pushout_crossing(0.0212, 0.160, 0.008),
                                                  abs=0.0005)
    assert round(point.result["least_tdq_at"], 7) in point.confirmed


def test_latch_hold_decisive_runs():
    point = PointSearch("synthetic latch", 0.1, 0.1, mode="latch_hold")
    run_two_steps(latch_hold(0.003), latch_hold(0.0018), point,
                  far=lambda x: Outcome(True, 0.200))
    lo, hi = point.fail_bracket
    assert lo <= 0.0018 < hi
    assert point.result["value"] == pytest.approx(0.0018 + 0.010 * math.log(5), abs=0.0005)
    assert "least_tdq" not in point.result
