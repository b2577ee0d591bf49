# --------------------------------------------------------------------------
# warm.py  constraint search started from solved neighbours
# --------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from kerf.measure.search import DISTURBANCE, RESOLUTION, PointSearch, _key, brent

# a straddle is two runs this far apart; a missed one steps out by these
# distances beyond its nearer run, then the bracket is bisected
STRADDLE = RESOLUTION
STEP_OUTS = (0.001, 0.002, 0.004)

# a point whose straddles miss this many times runs the full search
MISSES = 3

# least margin of a prediction; the least-t_dq search spans twice the lead's
# margin and LEAD_SPAN on each side of the predicted lead, and moves at most
# LEAD_MOVES times where its least lies at an end
MARGIN_FLOOR = 0.0005
LEAD_SPAN = 0.002
LEAD_MOVES = 2

# runs spaced evenly in log between the predicted setup, with its margins, and t_far
LOG_RUNS = 3

# runs with less pushout than this say too little of where the failure lies
SHAPE_LEAST = 0.02

# default margin of each predictor and figure, in ns, where no neighbour has an
# error of that predictor yet: the 90th percentile of the predictor's error over
# the committed tables of the two flops and the latch at both corners (the lead
# over the flops alone), from replay_margins() on the results of commit 45923ff;
# an offset lead is the point's gap plus the lead less the gap of the nearest point
DEFAULT_MARGINS = {
    "offset":  {"lead": 0.0027},
    "nearest": {"failing": 0.0182, "gap": 0.0030, "lead": 0.0040},
    "line":    {"failing": 0.0141, "gap": 0.0022, "lead": 0.0029},
    "plane":   {"failing": 0.0015, "gap": 0.0010, "lead": 0.0012},
}
FIGURES = ("failing", "gap", "lead")


@dataclass(frozen=True)
class Solved:
    """Sweep-step figures of a solved point, in ns, that its neighbours start from."""
    failing: float
    gap: float
    lead: float | None
    tcq_min: float
    curve: tuple = ()
    predictor: str | None = None
    errors: tuple = ()          # (figure, error of its own prediction)
    fell_back: bool = False
    failed: bool = False

    @classmethod
    def error(cls):
        return cls(math.nan, math.nan, None, math.nan, failed=True)

    @classmethod
    def of(cls, search, figures):
        """FIGURES of SEARCH, with the errors of its own prediction."""
        errors = ()
        predicted = getattr(search, "prediction", None)
        if predicted and search.search == "warm":
            errors = tuple((name, abs(value - figures[name])) for name, value in
                           (("failing", predicted.failing), ("gap", predicted.gap),
                            ("lead", search.lead_predicted))
                           if value is not None and figures.get(name) is not None
                           and (name != "lead" or search.lead_predictor == predicted.predictor))
        return cls(figures["failing"], figures["gap"], figures["lead"], figures["tcq_min"],
                   tuple(figures["curve"]), predicted.predictor if predicted else None, errors,
                   fell_back=getattr(search, "fell_back", False))

    def finite(self):
        values = [self.failing, self.gap, self.tcq_min]
        if self.lead is not None:
            values.append(self.lead)
        return all(math.isfinite(value) for value in values)


@dataclass(frozen=True)
class Prediction:
    """Failing value, gap to setup or hold and lead to least t_dq of a point,
    with the margin of each, in ns."""
    predictor: str
    failing: float
    gap: float
    lead: float | None
    margins: dict
    shape: tuple = ()       # (x - failure, pushout share) of a neighbour's runs

    def margin(self, name):
        return self.margins[name]


# ----------------------------------------------------------------------------
# predictions
# ----------------------------------------------------------------------------
def neighbours(i, j):
    """Predictor of point (I, J) of a table and the grid points it is made from."""
    if i == 0 and j == 0:
        return None, []
    if i >= 1 and j >= 1:
        return "plane", [(i - 1, j), (i, j - 1), (i - 1, j - 1)]
    if i == 0:
        return ("nearest", [(0, 0)]) if j == 1 else ("line", [(0, j - 1), (0, j - 2)])
    return ("nearest", [(0, 0)]) if i == 1 else ("line", [(i - 1, 0), (i - 2, 0)])


def _value(predictor, points, values, axes, i, j):
    if predictor == "nearest":
        return values[0]
    if predictor == "plane":
        return values[0] + values[1] - values[2]
    # a line along the axis that the first row or column follows
    axis, at = (axes[1], j) if i == 0 else (axes[0], i)
    slope = (values[0] - values[1]) / (axis[at - 1] - axis[at - 2])
    return values[0] + slope * (axis[at] - axis[at - 1])


def predict(solved, i, j, axes, defaults=DEFAULT_MARGINS):
    """Start of point (I, J): ("wait", None) while a neighbour is unsolved,
    ("full", cause) where the full search must run, else ("warm", Prediction).

    SOLVED maps grid points to Solved figures; AXES holds the clock and data
    transition index.
    """
    predictor, points = neighbours(i, j)
    if predictor is None:
        return "full", "first point of the table"
    if any(point not in solved for point in points):
        return "wait", None
    found = [solved[point] for point in points]
    if any(entry.failed for entry in found):
        return "full", "a neighbour stopped with an error"
    if any(not entry.finite() for entry in found):
        return "full", "a neighbour's figure is not a finite number"
    if any(entry.fell_back for entry in found):
        return "full", "a neighbour fell back to the full search"

    figures = {}
    margins = {}
    for name in ("failing", "gap"):
        values = [getattr(entry, name) for entry in found]
        figures[name] = _value(predictor, points, values, axes, i, j)
        margins[name] = _margin(found, predictor, name, defaults)
    shape_from = found[1] if predictor == "plane" else found[0]
    return "warm", Prediction(predictor, figures["failing"], figures["gap"], None, margins,
                              shape(shape_from))


def _margin(found, predictor, name, defaults):
    errors = [error for entry in found if entry.predictor == predictor
              for figure, error in entry.errors if figure == name]
    return max(max(errors) if errors else defaults[predictor][name], MARGIN_FLOOR)


def predict_lead(solved, i, j, axes, gap, defaults=DEFAULT_MARGINS):
    """(predictor, lead, margin) of point (I, J), whose gap is GAP, in ns.

    The lead comes from the neighbours' leads as the failing value does where
    all of them are known. Otherwise it is the point's gap plus the lead less
    the gap of the nearest point of the table whose lead is known, so that no
    point waits for its neighbours' least t_dq.
    """
    predictor, points = neighbours(i, j)
    found = [solved.get(point) for point in points]
    if predictor and all(entry is not None and entry.lead is not None for entry in found):
        values = [entry.lead for entry in found]
        return (predictor, _value(predictor, points, values, axes, i, j),
                _margin(found, predictor, "lead", defaults))
    known = sorted((abs(k - i) + abs(m - j), k, m) for (k, m), entry in solved.items()
                   if entry.lead is not None and entry.finite())
    if not known:
        return None
    _, k, m = known[0]
    entry = solved[(k, m)]
    return "offset", gap + entry.lead - entry.gap, max(defaults["offset"]["lead"], MARGIN_FLOOR)


def replay_margins(tables, quantile=0.9):
    """Default margin of each predictor and figure, in ns: the QUANTILE of its
    error over TABLES, each a grid of committed figures (failing, passing_at_failure,
    value and least_tdq_at, in ns) on its clock and data index."""
    errors = {}
    for grid, axes in tables:
        solved = {}
        for i, row in enumerate(grid):
            for j, figures in enumerate(row):
                failing = 0.5 * (figures["failing"] + figures["passing_at_failure"])
                # a latch takes its least t_dq anywhere across the open phase
                lead = figures.get("least_tdq_at") if "tcq_min" in figures else None
                solved[(i, j)] = Solved(failing, figures["value"] - failing,
                                        None if lead is None else lead - failing, 1.0)
        for (i, j), found in solved.items():
            others = sorted((abs(k - i) + abs(m - j), k, m) for k, m in solved if (k, m) != (i, j))
            if others and found.lead is not None:
                nearest = solved[others[0][1:]]
                if nearest.lead is not None:
                    errors.setdefault("offset", {}).setdefault("lead", []).append(
                        abs(found.gap + nearest.lead - nearest.gap - found.lead))
            predictor, points = neighbours(i, j)
            if predictor is None:
                continue
            for name in FIGURES:
                values = [getattr(solved[point], name) for point in points]
                if getattr(found, name) is None or None in values:
                    continue
                predicted = _value(predictor, points, values, axes, i, j)
                errors.setdefault(predictor, {}).setdefault(name, []).append(
                    abs(predicted - getattr(found, name)))
    return {predictor: {name: float(np.quantile(values, quantile))
                        for name, values in figures.items()}
            for predictor, figures in errors.items()}


def shape(entry):
    """(x - failure, share) of a solved point's latching runs near its failure, in
    the order of x, where the share still falls; the share is the rise of t_cq
    over its far value as a share of it, or a latch hold run's disturbance."""
    pairs = []
    for x, share in entry.curve:
        delta = x - entry.failing
        if delta > 0 and share > SHAPE_LEAST:
            if pairs and share >= pairs[-1][1]:
                continue
            pairs.append((delta, share))
    return tuple(pairs)


def distance_from_failure(pairs, share):
    """x - failure at which a run of pushout SHARE lies, through a neighbour's
    shape: linear in the log of the share, extended from the end segments."""
    if len(pairs) < 2 or share <= 0:
        return None
    deltas = np.array([delta for delta, _ in pairs])
    logs = np.log([value for _, value in pairs])
    target = math.log(share)
    # logs fall as delta rises
    if target >= logs[0]:
        k = 0
    elif target <= logs[-1]:
        k = len(pairs) - 2
    else:
        k = int(np.searchsorted(-logs, -target)) - 1
    slope = (deltas[k + 1] - deltas[k]) / (logs[k + 1] - logs[k])
    return max(float(deltas[k] + slope * (target - logs[k])), 0.0)


# ----------------------------------------------------------------------------
# a boundary closed by straddles
# ----------------------------------------------------------------------------
CLOSED = RESOLUTION + 1e-6


class Boundary:
    """Where GOOD turns from false (below) to true (above) among a point's runs,
    at the lowest such turn, closed to the resolution.

    A straddle of two runs STRADDLE apart is placed at an estimate. While the
    boundary is known on one side only, a straddle that lands on that side is
    a miss, after which the search steps out from its nearer run by each of
    STEP_OUTS, unless the estimate, made again from the new runs, lies further
    out, where a new straddle goes; step-outs that land on one side are a miss
    too. Once both sides are known, one more straddle is placed at the
    estimate where the bracket is wide, and the bracket is bisected after it.
    """

    def __init__(self, name, good):
        self.name = name
        self.good = good
        self.state = "straddle"
        self.placed = []
        self.placed_before = []
        self.side = None
        self.misses = 0
        self.inside = False

    def bracket(self, xs):
        """(highest false, lowest true) about the lowest turn; None where unknown."""
        ordered = sorted(xs)
        for k, x in enumerate(ordered):
            if self.good(x):
                return (ordered[k - 1] if k else None), x
        return (ordered[-1] if ordered else None), None

    def closed(self, xs):
        low, high = self.bracket(xs)
        return low is not None and high is not None and high - low <= CLOSED

    def plan(self, xs, estimate):
        """Runs of the next round, from ESTIMATE where a straddle is due."""
        self.placed = []
        if self.closed(xs):
            return []
        low, high = self.bracket(xs)
        if low is not None and high is not None:
            if self.inside or high - low <= 4 * RESOLUTION:
                self.state = "bisect"
            if self.state == "bisect":
                self.placed = [0.5 * (low + high)]
                return list(self.placed)
            self.inside = True
            self.state = "straddle"
        if self.state == "stepout":
            # from the nearer run of the missed straddle, or a nearer run of the round
            if self.side:
                near = min(self.placed_before + ([high] if high is not None else []))
            else:
                near = max(self.placed_before + ([low] if low is not None else []))
            sign = -1.0 if self.side else 1.0
            if sign * (estimate - near) > STEP_OUTS[0] + STRADDLE:
                # the runs place the boundary further out than a step: straddle it there
                self.state = "straddle"
            else:
                self.placed = [near + sign * step for step in STEP_OUTS]
                return list(self.placed)
        centre = estimate
        if low is not None:
            centre = max(centre, low + STRADDLE)
        if high is not None:
            centre = min(centre, high - STRADDLE)
        self.placed = [centre - STRADDLE / 2, centre + STRADDLE / 2]
        return list(self.placed)

    def update(self, xs):
        """Judge the runs placed last: 'closed', 'open' or 'miss'."""
        placed, self.placed_before = self.placed, self.placed
        self.placed = []
        if self.closed(xs):
            return "closed"
        low, high = self.bracket(xs)
        if not placed or self.state == "bisect" or (low is not None and high is not None):
            return "open"
        self.side = self.good(placed[0])
        self.state = "stepout" if self.state == "straddle" else "straddle"
        self.misses += 1
        return "miss"


# ----------------------------------------------------------------------------
# one point, started from its neighbours
# ----------------------------------------------------------------------------
class WarmSearch(PointSearch):
    """A point of a table that starts from its solved neighbours.

    After its own far runs it waits until the driver gives it a Prediction, or
    sends it to the full search of PointSearch. The first round straddles the
    predicted failure and the predicted pushout crossing, probes the failure at
    its margin on each side, and runs LOG_RUNS values between the crossing and
    t_far. The failure is then placed where the lowest latching run's pushout
    lies on a neighbour's curve, the crossing at the failure plus the predicted
    gap or by a secant step in ln(x - failure), and each is closed by straddles,
    step-outs and bisection. Once both are closed the driver gives the lead, and
    Brent's minimiser finds the least t_dq over a span about it. A latch setup
    point runs the coarse and fine sweep values above setup in place of the log
    values and takes no minimiser. Every run of the point counts in its
    alternation check. A point with a boundary that misses MISSES times, or
    whose least t_dq meets an end of its span LEAD_MOVES + 1 times, runs the
    full search with its runs kept.
    """

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.prediction = None
        self.fell_back = False
        self.search = "warm"
        self.lead_moved = 0
        self.lead_at = None
        self.lead = None
        self.lead_predictor = None
        self.lead_predicted = None
        self.lead_margin = None

    # ------------------------------------------------------------------
    # start
    # ------------------------------------------------------------------
    def _far_done(self):
        self.phase = "waiting"

    def start(self, prediction):
        """Begin the warm runs from PREDICTION."""
        if self.phase != "waiting":
            raise RuntimeError(f"{self.label}: started in phase {self.phase}")
        self.prediction = prediction
        self.failure = Boundary("failing", lambda x: self.runs[_key(x)].latched)
        self.crossing = Boundary("pushout", self._good)
        self.fine_span = (self.t_far, None)
        self.first = True
        self.fine = []
        self.phase = "warm"

    def full(self, cause, fell_back=False):
        """Run the full search, keeping every run made so far."""
        self.search = "full"
        self.cause = cause
        self.fell_back = fell_back
        self.minimiser_runs = 0
        self.minimiser = None
        self.minimiser_next = None
        self.minimum = None
        self.fine = []
        self.widened = False
        self._start_coarse()

    # ------------------------------------------------------------------
    # estimates
    # ------------------------------------------------------------------
    def _estimate_failure(self):
        """The failure where the lowest latching run's t_cq lies on a neighbour's
        curve, or the predicted one, inside what the runs show."""
        latching = sorted(x for x, o in self.runs.items() if o.latched)
        failing = [x for x, o in self.runs.items() if not o.latched]
        estimate = self.prediction.failing
        if latching:
            lowest = latching[0]
            share = self.share(self.runs[lowest])
            if share > SHAPE_LEAST:
                delta = distance_from_failure(self.prediction.shape, share)
                if delta is not None:
                    estimate = lowest - delta
        if failing:
            estimate = max(estimate, max(failing) + STRADDLE)
        if latching:
            estimate = min(estimate, latching[0] - STRADDLE)
        return estimate

    def _failure_now(self):
        low, high = self.failure.bracket(list(self.runs))
        if low is not None and high is not None:
            return 0.5 * (low + high)
        return self._estimate_failure()

    def _estimate_crossing(self):
        """Setup or hold: the predicted gap above the failure as it stands, moved
        by a secant step in ln(x - failure) through the two runs nearest the
        pushout bound where the prediction lies outside them."""
        failure = self._failure_now()
        estimate = failure + self.prediction.gap
        limit, value = self._bound()
        points = sorted((x, value(o) - limit) for x, o in self.runs.items()
                        if o.latched and x > failure + 1e-7 and value(o) is not None)
        bad = [x for x, y in points if y > 0]
        good = [x for x, y in points if y <= 0]
        if bad and good and not max(bad) < estimate < min(x for x in good if x > max(bad)):
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                if y1 > 0 >= y2:
                    u1, u2 = math.log(x1 - failure), math.log(x2 - failure)
                    estimate = failure + math.exp(u1 - y1 * (u2 - u1) / (y2 - y1))
                    break
        return max(estimate, failure + STRADDLE)

    def _bound(self):
        if self.mode == "latch_hold":
            return DISTURBANCE, lambda o: o.disturbance
        return (1.0 + self.pushout) * self.tcq_min, lambda o: o.tcq

    # ------------------------------------------------------------------
    # runs
    # ------------------------------------------------------------------
    def _first_runs(self):
        predicted = self.prediction
        runs = []
        # probes beyond the predicted failure by its margin on each side, which bound
        # it where the straddle misses; the upper one's t_cq places it on a
        # neighbour's curve
        reach = predicted.margin("failing") + STRADDLE
        runs += [predicted.failing - reach, predicted.failing + reach]
        if self.mode == "flop":
            self.lead = "wait"
        margin = predicted.margin("failing") + predicted.margin("gap")
        if self.mode == "latch_setup":
            # the coarse values above the failure, which space the fine values as
            # in the full search
            return runs + [x for x in self.coarse_values() if x > predicted.failing - reach]
        top = predicted.gap + margin
        span = self.t_far - predicted.failing
        if span > top > 0:
            runs += [predicted.failing + top * (span / top) ** (k / (LOG_RUNS + 1))
                     for k in range(1, LOG_RUNS + 1)]
        return runs

    def plan(self):
        if self.phase != "warm":
            return super().plan()
        xs = list(self.runs)
        planned = []
        if self.first:
            planned += self._first_runs()
            planned += self.failure.plan(xs, self.prediction.failing)
            planned += self.crossing.plan(xs, self.prediction.failing + self.prediction.gap)
        else:
            if not self.failure.closed(xs):
                planned += self.failure.plan(xs, self._estimate_failure())
            if not self.crossing.closed(xs):
                planned += self.crossing.plan(xs, self._estimate_crossing())
            planned += self._pending_fine()
        if self.minimiser_next is not None:
            planned.append(self.minimiser_next)
        self._pending = list(dict.fromkeys(_key(x) for x in planned))
        return [x for x in self._pending if x not in self.runs]

    def _after_warm(self):
        xs = list(self.runs)
        self._check_alternation(xs, "runs of the point")
        for boundary in (self.failure, self.crossing):
            if boundary.placed and boundary.update(xs) == "miss" and boundary.misses >= MISSES:
                self.misses = boundary.misses
                self.full(f"the {boundary.name} straddles missed {MISSES} times", fell_back=True)
                return
        self.misses = max(self.failure.misses, self.crossing.misses)
        self.first = False
        if self.lead == "seed":
            self.lead = "brent"
            self.minimiser_next = None
            self._minimise_about(self.lead_at, self._lead_half())
        elif self.lead == "brent" and self.minimiser_next is not None:
            self.minimiser_runs += 1
            self._step_minimiser(self._tdq(self.minimiser_next))
            if self.minimum is not None:
                self._check_span()
                if self.phase != "warm":
                    return
        if (self.mode == "latch_setup" and not self.fine and self.failure.closed(xs)
                and self.crossing.closed(xs)):
            self._fine_above_setup()
        if (self.failure.closed(xs) and self.crossing.closed(xs)
                and self.lead in (None, "brent") and self.minimiser_next is None
                and not self._pending_fine()):
            # the warm brackets become the search's own
            self.fail_bracket = self.failure.bracket(xs)
            self.push_bracket = self.crossing.bracket(xs)
            self._sweep_done()

    @property
    def wants_lead(self):
        """True once the failure and the crossing are closed and the lead is due."""
        xs = list(self.runs)
        return (self.phase == "warm" and self.lead == "wait" and self.failure.closed(xs)
                and self.crossing.closed(xs))

    def give_lead(self, predictor, lead, margin):
        """The predicted lead from the failure to the least t_dq, and its margin: a
        run there, then Brent's minimiser about it."""
        self.lead_predictor = predictor
        self.lead_predicted = lead
        self.lead_margin = margin
        self.lead_at = self._failure_now() + lead
        self.minimiser_next = self.lead_at
        self.lead = "seed"

    def _lead_half(self):
        return 2 * self.lead_margin + LEAD_SPAN

    def _minimise_about(self, centre, half):
        self.minimiser_runs = 0
        # no lower than the failing runs, where t_dq has no value
        failing = [x for x, o in self.runs.items() if not o.latched and x < centre]
        low = centre - half
        if failing:
            low = max(low, max(failing))
        self.span = (low, centre + half)
        self.minimiser = brent(*self.span, centre, self._tdq(centre), RESOLUTION)
        self.minimum = None
        self._step_minimiser(None)

    def _check_span(self):
        """A least t_dq at an end of its span moves the span there once, then
        sends the point to the full search."""
        least = self.minimum[0]
        low, high = self.span
        # a failing run below bounds the span, as t_dq has no value there
        floor = _key(low) in self.runs and not self.runs[_key(low)].latched
        if (floor or least - low > CLOSED) and high - least > CLOSED:
            return
        if self.lead_moved >= LEAD_MOVES:
            self.full(f"least t_dq at an end of its span {LEAD_MOVES + 1} times", fell_back=True)
            return
        self.lead_moved += 1
        self._minimise_about(least, high - low)

    def _fine_above_setup(self):
        """The latch's sweep values above setup: the fine values that the full search
        spaces from its coarse values, and the halvings of its pushout bracket from
        them down to setup, which can fall in the dip of t_dq where the least lies.
        A coarse value below the predicted failure by more than its margin is taken
        to fail without a run."""
        coarse = self.coarse_values()
        failing = [x for x in coarse if _key(x) not in self.runs or not self.runs[_key(x)].latched]
        above = [x for x in coarse if failing and x > failing[0] and self._good(x)]
        if not failing or not above:
            self.fine = [_key(self.t_far)]
            return
        step = coarse[0] - coarse[1]
        start = min(above[-1] + step, self.t_far)
        values = [_key(x) for x in np.linspace(start, failing[0], 6)]
        self.fine_span = (start, failing[0])

        # the halvings that the full search's bisection would run above setup
        bad, good = self.crossing.bracket(list(self.runs))
        high = min((x for x in values if x >= good), default=None)
        low = max((x for x in values if x <= bad), default=None)
        halvings = []
        while high is not None and low is not None and high - low > CLOSED:
            middle = 0.5 * (low + high)
            if middle >= good:
                halvings.append(_key(middle))
                high = middle
            elif middle <= bad:
                low = middle
            else:
                break
        fine = {x for x in values + halvings if x >= good}
        self.fine = sorted(fine, reverse=True) or [_key(self.t_far)]

    def early_figures(self):
        if self.sweep is not None or self.phase != "warm":
            return super().early_figures()
        xs = list(self.runs)
        if self.failure.closed(xs) and self.crossing.closed(xs):
            return self.sweep_figures(self.failure.bracket(xs), self.crossing.bracket(xs),
                                      lead=False)
        return None

    def _pending_fine(self):
        return [x for x in self.fine if _key(x) not in self.runs]
