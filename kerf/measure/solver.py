# --------------------------------------------------------------------------
# solver.py  rounds of runs for the constraint points of a cell
# --------------------------------------------------------------------------
import dataclasses
from dataclasses import dataclass

from kerf.measure import constraint, warm
from kerf.measure.edges import MeasureError
from kerf.measure.search import DECISIVE_WINDOW, FAR_START, PointSearch, _key
from kerf.measure.warm import WarmSearch


def far_form(point):
    """The setup form of a point's far runs, which the setup and hold cases
    that store the same value share; a recovery point keeps its own."""
    if point.kind == "recovery":
        return dataclasses.replace(point, reference=False)
    table = "rise_constraint" if point.value else "fall_constraint"
    return dataclasses.replace(point, kind="setup", table=table, reference=False)


def far_row(point):
    """Flop points of a table row that store the same value share one decisive far run."""
    form = far_form(point)
    return (form.pin, form.table, form.clock_transition, form.history)


def grid_of(points):
    """Table and (i, j) of every grid point, and the clock and data index of each table."""
    tables = {}
    for point in points:
        if not point.reference:
            key = (point.kind, point.table, point.pin, point.history)
            clocks, datas = tables.setdefault(key, (set(), set()))
            clocks.add(point.clock_transition)
            datas.add(point.data_transition)
    axes = {key: (sorted(clocks), sorted(datas)) for key, (clocks, datas) in tables.items()}
    places = {}
    for index, point in enumerate(points):
        if not point.reference:
            key = (point.kind, point.table, point.pin, point.history)
            clocks, datas = axes[key]
            places[index] = (key, clocks.index(point.clock_transition),
                             datas.index(point.data_transition))
    return places, axes


@dataclass(frozen=True)
class Request:
    """One run that a round asks for, and the points or rows that take its outcome."""
    form: constraint.Point
    x: float
    window: float
    decisive: bool


class Solver:
    """Searches of POINTS advanced round by round.

    With WARM, grid points start from their solved neighbours and the flop
    points of a table row share their decisive far run; reference points run
    the full search with a far run of their own. With CONFIRM, the decisive
    runs are run again at the finer step. Equal runs of several points are
    asked for once. A point that stops with an error stops alone, and
    errors() names every one at the end. FAR_START gives each point's first
    t_far.
    """

    def __init__(self, points, confirm=True, warm_start=True, far_start=None):
        self.points = points
        self.places, self.axes = grid_of(points)
        self.searches = []
        for index, point in enumerate(points):
            start = far_start(point) if far_start else FAR_START
            if warm_start and index in self.places:
                search = WarmSearch(point.label, point.clock_transition, point.data_transition,
                                    mode=point.search_mode, confirm=confirm,
                                    shared_far=confirm and point.mode == "flop",
                                    far_start=start)
            else:
                search = PointSearch(point.label, point.clock_transition, point.data_transition,
                                     mode=point.search_mode, confirm=confirm, far_start=start)
                search.cause = "reference point" if point.reference else "warm start off"
            self.searches.append(search)
        self.rows = {}
        for index, search in enumerate(self.searches):
            if search.shared_far:
                self.rows.setdefault(far_row(points[index]), []).append(index)
        self.row_runs = {}
        self.row_outcomes = {}
        self.solved = {}
        self.stopped = {}
        self.rounds = 0
        self._owners = {}

    # ------------------------------------------------------------------
    # state
    # ------------------------------------------------------------------
    def live(self):
        return [k for k, search in enumerate(self.searches)
                if not search.done and k not in self.stopped]

    @property
    def done(self):
        return not self.live()

    def stop(self, index, error):
        self.stopped[index] = error
        if index in self.places:
            key, i, j = self.places[index]
            self.solved.setdefault(key, {})[(i, j)] = warm.Solved.error()

    def errors(self):
        return [self.stopped[k] for k in sorted(self.stopped)]

    def results(self):
        return [search.result for search in self.searches]

    # ------------------------------------------------------------------
    # one round
    # ------------------------------------------------------------------
    def _start_waiting(self):
        """Start the warm searches whose neighbours are settled, or send them to the
        full search, and give a lead to those whose failure and crossing are closed."""
        for index, search in enumerate(self.searches):
            if not isinstance(search, WarmSearch) or index in self.stopped:
                continue
            key, i, j = self.places[index]
            table = self.solved.setdefault(key, {})
            if search.phase == "waiting":
                state, found = warm.predict(table, i, j, self.axes[key])
                if state == "warm":
                    search.start(found)
                elif state == "full":
                    search.full(found)
            if search.wants_lead:
                lead = warm.predict_lead(table, i, j, self.axes[key],
                                         search.early_figures()["gap"])
                if lead is not None:
                    search.give_lead(*lead)

    def _give_far(self):
        for row, outcome in self.row_outcomes.items():
            form, t_far = self.row_runs[row]
            for k in self.rows[row]:
                if self.searches[k].phase == "await_far" and k not in self.stopped:
                    try:
                        self.searches[k].take_far(t_far, form.data_transition, outcome)
                    except MeasureError as error:
                        self.stop(k, error)

    def _due_rows(self):
        """Shared far runs of rows whose points all know their own t_far."""
        found = []
        for row, members in self.rows.items():
            indexes = [k for k in members if k not in self.stopped]
            if row in self.row_runs or not indexes:
                continue
            if any(self.searches[k].t_far is None for k in indexes):
                continue
            first = min(indexes, key=lambda k: self.points[k].data_transition)
            form = far_form(self.points[first])
            t_far = max(self.searches[k].t_far for k in indexes)
            window = DECISIVE_WINDOW * max(self.searches[k].tcq_min for k in indexes)
            self.row_runs[row] = (form, t_far)
            found.append((Request(form, t_far, window, True), ("row", row)))
        return found

    def plan(self):
        """The runs of the next round."""
        self.rounds += 1
        before = self._phases()
        self._start_waiting()
        self._give_far()
        asked = self._due_rows()
        for index in self.live():
            point, search = self.points[index], self.searches[index]
            try:
                xs = search.plan()
            except MeasureError as error:
                self.stop(index, error)
                continue
            if search.far:
                form = far_form(point)
                window = (constraint.FAR_WINDOW if search.tcq_min is None
                          else constraint.WINDOW_FACTOR * search.tcq_min)
            else:
                form = dataclasses.replace(point, reference=False)
                window = constraint.WINDOW_FACTOR * search.tcq_min
            for x in xs:
                factor = search.window_factor(x)
                if factor is not None:
                    window_x = factor * search.tcq_min
                else:
                    window_x = window
                asked.append((Request(form, _key(x), window_x, search.decisive), index))

        self._owners = {}
        for request, owner in asked:
            self._owners.setdefault(request, []).append(owner)
        if not self._owners and self.live() and self._phases() == before:
            first = self.points[self.live()[0]].label
            raise MeasureError(f"no runs left to plan, yet {len(self.live())} points are not "
                               f"solved, first {first}")
        return list(self._owners)

    def _phases(self):
        return [(search.phase, search.far_shared is None) for search in self.searches]

    def take(self, outcomes):
        """Outcome (or MeasureError) of every request of the round."""
        fed = {}
        for request, owners in self._owners.items():
            outcome = outcomes[request]
            for owner in owners:
                if isinstance(owner, tuple):
                    if isinstance(outcome, MeasureError):
                        for k in self.rows[owner[1]]:
                            self.stop(k, outcome)
                    else:
                        self.row_outcomes[owner[1]] = outcome
                elif isinstance(outcome, MeasureError):
                    self.stop(owner, outcome)
                else:
                    fed.setdefault(owner, {})[request.x] = outcome
        for index in self.live():
            search = self.searches[index]
            try:
                search.feed(fed.get(index, {}))
            except MeasureError as error:
                self.stop(index, error)
                continue
            self._publish(index)

    def _publish(self, index):
        """A grid point's sweep-step figures, once its brackets are closed, for the
        points that start from it; again once its lead is known."""
        if index not in self.places:
            return
        figures = self.searches[index].early_figures()
        if figures is None:
            return
        key, i, j = self.places[index]
        table = self.solved.setdefault(key, {})
        known = table.get((i, j))
        if known is None or (known.lead is None and figures["lead"] is not None):
            table[(i, j)] = warm.Solved.of(self.searches[index], figures)


def solve(points, simulate, confirm=True, warm_start=True, progress=None, far_start=None):
    """Results of POINTS and the rounds taken; SIMULATE maps a round's requests to
    their outcomes, a MeasureError standing for a run that could not be judged."""
    solver = Solver(points, confirm, warm_start, far_start)
    while not solver.done:
        requests = solver.plan()
        solver.take(simulate(requests) if requests else {})
        if progress:
            progress(f"round {solver.rounds}: {len(requests)} runs, "
                     f"{sum(search.done for search in solver.searches)} of "
                     f"{len(solver.searches)} points done")
    if solver.stopped:
        errors = solver.errors()
        if len(errors) == 1:
            raise errors[0]
        kind = type(errors[0]) if all(type(e) is type(errors[0]) for e in errors) else MeasureError
        raise kind(f"{len(errors)} of {len(points)} constraint points stopped with an error, "
                   "the first ten below\n" + "\n".join(str(e) for e in errors[:10]))
    return solver.results(), solver.rounds
