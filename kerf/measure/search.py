# --------------------------------------------------------------------------
# search.py  setup and hold search of one constraint point
# --------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from kerf.measure.edges import MeasureError

PUSHOUT = 0.10
FAR_START = 1.0
FAR_DOUBLINGS = 4
FAR_TOLERANCE = 0.001
COARSE = 8
FINE = 6
RESOLUTION = 0.001
HALVINGS = 12
MINIMISER_RUNS = 16

# a confirmed bracket end that changes its outcome at the decisive step moves
# the bracket by its width, at most this many times
SHIFTS = 4

# a latch holds while a data change moves Q by less than this share of the swing
DISTURBANCE = 0.10

# window of a flop's decisive pushout and least-t_dq runs, and of a shared far
# run, as a multiple of t_cq,min; t_cq there is the same as with the 4 x window
# of the other runs, which the failing bracket needs near the failure
DECISIVE_WINDOW = 2.5

MODES = ("flop", "latch_setup", "latch_hold")

# (3 - sqrt 5) / 2, the golden-section fraction
GOLDEN = 0.3819660112501051


class SearchError(MeasureError):
    pass


@dataclass(frozen=True)
class Outcome:
    """One forward run: did the cell store the value, and its delay in ns.

    The delay is t_cq for a flop and t_dq for a latch setup run. A latch hold
    run gives the largest move of the held Q instead, as a share of the swing.
    """
    latched: bool
    tcq: float | None = None
    disturbance: float | None = None


def passes(mode, outcome, far, pushout=PUSHOUT):
    """A run inside the bound: stored, and its delay or disturbance under the limit."""
    if not outcome.latched:
        return False
    if mode == "latch_hold":
        return outcome.disturbance < DISTURBANCE
    return outcome.tcq < (1.0 + pushout) * far


def crossing_in(mode, far, low, bad, high, good, pushout=PUSHOUT):
    """The bound's crossing inside a final bracket, linear between its two runs."""
    if not bad.latched:
        return high
    if mode == "latch_hold":
        limit, bad_value, good_value = DISTURBANCE, bad.disturbance, good.disturbance
    else:
        limit, bad_value, good_value = (1.0 + pushout) * far, bad.tcq, good.tcq
    fraction = (limit - good_value) / (bad_value - good_value)
    return high + fraction * (low - high)


def _key(x):
    return round(float(x), 7)


# ----------------------------------------------------------------------------
# least t_dq
# ----------------------------------------------------------------------------
def brent(low, high, x, fx, tolerance):
    """Brent's minimiser over [LOW, HIGH] from the inner point X, as a generator.

    It yields the next x to run and is sent its value; a run that fails is
    sent as infinity, so the failing side of the span needs no special case.
    Parabolic steps are taken only through three finite values, golden-section
    steps otherwise. It returns (x, f(x), low, high) once the minimum lies
    within TOLERANCE of x.
    """
    w = v = x
    fw = fv = fx
    step = last = 0.0
    while True:
        middle = 0.5 * (low + high)
        if max(x - low, high - x) <= tolerance:
            return x, fx, low, high
        half = 0.5 * tolerance
        golden = True
        if abs(last) > half and math.isfinite(fx + fw + fv):
            r = (x - w) * (fx - fv)
            q = (x - v) * (fx - fw)
            p = (x - v) * q - (x - w) * r
            q = 2.0 * (q - r)
            if q > 0:
                p = -p
            q = abs(q)
            previous, last = last, step
            if abs(p) < abs(0.5 * q * previous) and q * (low - x) < p < q * (high - x):
                step = p / q
                golden = False
                if x + step - low < tolerance or high - x - step < tolerance:
                    step = half if x < middle else -half
        if golden:
            last = (low - x) if x >= middle else (high - x)
            step = GOLDEN * last
        u = x + (step if abs(step) >= half else math.copysign(half, step))
        fu = yield u
        if fu <= fx:
            if u >= x:
                low = x
            else:
                high = x
            v, w, x = w, x, u
            fv, fw, fx = fw, fx, fu
        else:
            if u < x:
                low = u
            else:
                high = u
            if fu <= fw or w == x:
                v, w, fv, fw = w, u, fw, fu
            elif fu <= fv or v == x or v == w:
                v, fv = u, fu


# ----------------------------------------------------------------------------
# one point
# ----------------------------------------------------------------------------
class PointSearch:
    """Far point, coarse and fine sweeps, then bisection of both brackets
    beside the least-t_dq minimiser.

    x is t_dc for setup and t_cd for hold, in ns; large x passes.
    Call plan() for the x values to run, then feed() their outcomes,
    until done is true.

    With confirm set, the far point, the ends of both final brackets and the
    least-t_dq point are run again in two last phases, in which decisive is
    true and the driver runs at its finer step; the figures are taken from
    those runs. An end whose outcome changes there moves its bracket by the
    bracket's width, so the brackets hold at the finer step.

    A latch runs the same phases with t_dq in place of t_cq (latch_setup),
    or with the disturbance of the held Q as the bound (latch_hold). Its t_dq
    is flat across the open phase, so the least t_dq is taken over the runs
    made, and no minimiser runs.
    """

    def __init__(self, label, clock_transition, data_transition, pushout=PUSHOUT, mode="flop",
                 confirm=True, shared_far=False, far_start=FAR_START):
        if mode not in MODES:
            raise SearchError(f"{label}: search mode {mode!r} is none of {', '.join(MODES)}")
        self.mode = mode
        self.label = label
        self.clock_transition = clock_transition
        self.data_transition = data_transition
        self.pushout = pushout
        self.confirm = confirm
        self.shared_far = shared_far
        self.far_start = far_start
        self.far_shared = None
        self.sweep = None
        self.search = "full"
        self.cause = None
        self.misses = 0
        self.phase = "far"
        self.runs = {}
        self.confirmed = {}
        self.far_confirmed = {}
        self.shifts = 0
        self.rounds = 0
        self.tcq_min = None
        self.t_far = None
        self.coarse = []
        self.fine = []
        self.widened = False
        self.halvings = 0
        self.fail_bracket = None
        self.push_bracket = None
        self.minimiser = None
        self.minimiser_runs = 0
        self.minimiser_next = None
        self.minimum = None
        self.span = None
        self._pending = []
        self.result = None

    # ------------------------------------------------------------------
    # driver interface
    # ------------------------------------------------------------------
    @property
    def done(self):
        return self.phase == "done"

    @property
    def decisive(self):
        """True while the planned runs are those that decide the figures."""
        return self.phase in ("confirm_far", "confirm")

    @property
    def far(self):
        """True while the planned runs are far runs, which take the setup form."""
        return self.phase in ("far", "confirm_far")

    @property
    def waiting(self):
        """True while the search waits for the driver: for its start, or for a far
        run that it shares with other points."""
        return self.phase in ("waiting", "await_far")

    def window_factor(self, x):
        """Window of the run at X, as a multiple of t_cq,min."""
        if self.mode == "flop" and (self.phase == "confirm_far" or (
                self.phase == "confirm" and _key(x) not in self._failing_ends())):
            return DECISIVE_WINDOW
        return None

    def _failing_ends(self):
        return {_key(x) for x in self.fail_bracket} if self.fail_bracket else set()

    def _store(self):
        if self.phase == "confirm_far":
            return self.far_confirmed
        return self.confirmed if self.phase == "confirm" else self.runs

    def plan(self):
        if self.phase == "far":
            # two far values first; the longer ones only where t_cq still moves
            known = sum(1 for k in range(FAR_DOUBLINGS + 1)
                        if _key(self.far_start * 2 ** k) in self.runs)
            count = 2 if known == 0 else FAR_DOUBLINGS + 1
            self._pending = [self.far_start * 2 ** k for k in range(count)]
        elif self.phase == "bisect":
            self._pending = [0.5 * (lo + hi) for lo, hi in self._open_brackets()]
            if self.minimiser_next is not None:
                self._pending.append(self.minimiser_next)
        elif self.phase == "confirm_far":
            self._pending = [self.t_far]
        elif self.phase == "confirm":
            self._pending = self._decisive_points()
        elif self.waiting:
            self._pending = []
        store = self._store()
        return [x for x in self._pending if _key(x) not in store]

    def feed(self, outcomes):
        if self.waiting:
            return
        store = self._store()
        for x, outcome in outcomes.items():
            store[_key(x)] = outcome
        missing = [x for x in self._pending if _key(x) not in store]
        if missing:
            raise SearchError(f"{self.label}: no outcome for t = {missing[0]:.4f} ns")
        self.rounds += 1
        step = getattr(self, f"_after_{self.phase}")
        step()

    @property
    def threshold(self):
        return (1.0 + self.pushout) * self.tcq_min

    def _fail(self, text):
        raise SearchError(f"{self.label}: {text}")

    def _outcome(self, x):
        return self.runs[_key(x)]

    def _good(self, x):
        return passes(self.mode, self._outcome(x), self.tcq_min, self.pushout)

    def _tdq(self, x):
        outcome = self._outcome(x)
        return x + outcome.tcq if outcome.latched else math.inf

    # ------------------------------------------------------------------
    # phases
    # ------------------------------------------------------------------
    def _after_far(self):
        # t_cq,min is the later of two latching doublings that agree; a far run
        # that does not latch only sends the search to the next doubling
        final = len(self._pending) == FAR_DOUBLINGS + 1
        for a, b in zip(self._pending, self._pending[1:]):
            first, second = self._outcome(a), self._outcome(b)
            if first.latched and second.latched and \
                    abs(second.tcq - first.tcq) < FAR_TOLERANCE * abs(first.tcq):
                self.t_far = b
                self.tcq_min = second.tcq
                break
        else:
            if not final:
                return
            last = self._pending[-1]
            if not self._outcome(last).latched:
                self._fail(f"does not latch at the far point t = {last:g} ns, the last of "
                           f"{FAR_DOUBLINGS} doublings from {self.far_start:g} ns")
            if sum(self._outcome(x).latched for x in self._pending) < 2:
                self._fail(f"only the last far run, at t = {last:g} ns, latches, so t_cq,min "
                           "has no second run to agree with")
            self._fail(f"t_cq still moves by over {FAR_TOLERANCE:.1%} at t_far = "
                       f"{last:g} ns")
        if self.mode == "latch_hold":
            # the far runs are setup runs, which give the held Q no disturbance figure
            self.far_runs, self.runs = self.runs, {}
        self._far_done()

    def _far_done(self):
        self._start_coarse()

    def coarse_values(self):
        low = -(self.clock_transition + self.data_transition + self.tcq_min)
        return list(np.linspace(self.t_far, low, COARSE))

    def _start_coarse(self):
        self.coarse = self.coarse_values()
        self._pending = self.coarse
        self.phase = "coarse"

    def _after_coarse(self):
        self._check_alternation(self.coarse, "coarse sweep")
        failing = [x for x in self.coarse if not self._outcome(x).latched]
        if not failing:
            self._fail(f"coarse sweep down to {self.coarse[-1]:.4f} ns never fails")
        first_fail = failing[0]
        under = [x for x in self.coarse if x > first_fail and self._good(x)]
        if not under:
            self._fail("no coarse point below the pushout threshold")
        step = self.coarse[0] - self.coarse[1]
        start = min(under[-1] + step, self.t_far)
        self._sweep(start, first_fail)

    def _sweep(self, start, end):
        self.fine_span = (start, end)
        self.fine = sorted(set(self.fine) | {_key(x) for x in np.linspace(start, end, FINE)},
                           reverse=True)
        self._pending = list(self.fine)
        self.phase = "fine"

    def _after_fine(self):
        self._check_alternation(self.fine, "fine sweep")
        passing = [x for x in self.fine if self._outcome(x).latched]
        failing = [x for x in self.fine if not self._outcome(x).latched]
        step = self.coarse[0] - self.coarse[1]
        start, end = self.fine_span
        push = self._push_pair(self.fine)

        if not failing or not passing or push is None:
            if self.widened:
                self._fail("a bracket is still missing after widening the fine sweep")
            self.widened = True
            self._sweep(min(start + step, self.t_far), end - step)
            return
        if self.mode != "flop":
            self.fail_bracket = (failing[0], passing[-1])
            self.push_bracket = push
            self.phase = "bisect"
            return
        least = min(passing, key=self._tdq)
        if least == passing[0] and start < self.t_far:
            if self.widened:
                self._fail(f"least t_dq stays at the far end of the fine sweep ({passing[0]:.4f} ns)")
            self.widened = True
            self._sweep(min(start + step, self.t_far), end)
            return
        if least == passing[0]:
            self._fail(f"least t_dq lies at the far end of the fine sweep ({least:.4f} ns)")

        self.fail_bracket = (failing[0], passing[-1])
        self.push_bracket = push
        # the span starts at the failing fine value, where t_dq counts as infinite,
        # so that the minimiser runs beside the bisection of the failing bracket
        above = self.fine[self.fine.index(least) - 1]
        self.span = (failing[0], above)
        self.minimiser = brent(failing[0], above, least, self._tdq(least), RESOLUTION)
        self.phase = "bisect"
        self._step_minimiser(None)

    def _after_bisect(self):
        self.halvings += 1
        # every new run narrows a bracket that it falls in, the minimiser's too
        for x in self._pending:
            lo, hi = self.fail_bracket
            if lo < x < hi:
                self.fail_bracket = (lo, x) if self._outcome(x).latched else (x, hi)
            lo, hi = self.push_bracket
            if lo < x < hi:
                self.push_bracket = (lo, x) if self._good(x) else (x, hi)
        if self.minimiser_next is not None:
            self.minimiser_runs += 1
            self._step_minimiser(self._tdq(self.minimiser_next))
        if not self._open_brackets() and self.minimiser_next is None:
            self._sweep_done()
        elif self._open_brackets() and self.halvings >= HALVINGS:
            self._fail(f"brackets still wider than {RESOLUTION * 1e3:g} ps after {HALVINGS} halvings")

    def _step_minimiser(self, value):
        try:
            self.minimiser_next = self.minimiser.send(value)
        except StopIteration as stop:
            self.minimum = stop.value
            self.minimiser_next = None
            return
        if self.minimiser_runs >= MINIMISER_RUNS:
            self._fail(f"least t_dq not within {RESOLUTION * 1e3:g} ps after "
                       f"{MINIMISER_RUNS} minimiser runs")

    # ------------------------------------------------------------------
    # end of the sweep-step runs
    # ------------------------------------------------------------------
    def _sweep_done(self):
        """Keep the sweep-step figures that later points start from, then go on to
        the decisive runs."""
        self._check_alternation(list(self.runs), "runs of the point")
        self.sweep = self.sweep_figures()
        if not self.confirm:
            self._finish()
        elif self.shared_far:
            self.phase = "await_far"
        else:
            self.phase = "confirm_far"

    def sweep_figures(self, fail_bracket=None, push_bracket=None, lead=True):
        """Failing value, setup and least-t_dq point at the sweep step, in ns; with
        LEAD false, before the least t_dq is known."""
        lo, hi = push_bracket or self.push_bracket
        setup = crossing_in(self.mode, self.tcq_min, lo, self._outcome(lo), hi,
                            self._outcome(hi), self.pushout)
        fail_bracket = fail_bracket or self.fail_bracket
        failing = 0.5 * (fail_bracket[0] + fail_bracket[1])
        least = self._least_passing() if lead else None
        curve = [(x, self.share(o)) for x, o in sorted(self.runs.items()) if o.latched]
        return {"failing": failing, "gap": setup - failing,
                "lead": None if least is None else least - failing,
                "tcq_min": self.tcq_min, "curve": curve}

    def early_figures(self):
        """The sweep-step figures as soon as both brackets are closed, the least
        t_dq's lead only once it is known; None before."""
        if self.sweep is not None:
            return self.sweep
        if self.phase == "bisect" and not self._open_brackets():
            return self.sweep_figures(lead=False)
        return None

    def share(self, outcome):
        """How far a latching run lies past its bound's base: the rise of t_cq or
        t_dq over its far value, as a share of it, or the disturbance of a latch
        hold run."""
        if self.mode == "latch_hold":
            return outcome.disturbance
        return outcome.tcq / self.tcq_min - 1.0

    def take_far(self, t_far, data_transition, outcome):
        """The decisive far run that this point shares with its table row."""
        if self.phase != "await_far":
            raise SearchError(f"{self.label}: a shared far run came in phase {self.phase}")
        if not outcome.latched:
            self._fail(f"does not latch at the shared far point t = {t_far:g} ns "
                       f"(data transition {data_transition:g} ns) at the decisive step")
        self.tcq_min = outcome.tcq
        self.far_shared = {"t_far": t_far, "data_transition": data_transition}
        self.phase = "confirm"

    # ------------------------------------------------------------------
    # decisive runs
    # ------------------------------------------------------------------
    def _least_passing(self):
        """x of least t_dq: the minimiser's for a flop, the least run of a latch."""
        if self.mode == "flop":
            return self.minimum[0]
        if self.mode == "latch_setup":
            passing = [x for x, o in self.runs.items() if o.latched]
            return min(passing, key=lambda x: (self.runs[x].tcq, -x))
        return None

    def _decisive_points(self):
        points = [*self.fail_bracket, *self.push_bracket]
        least = self._least_passing()
        if least is not None:
            points.append(least)
        return list(dict.fromkeys(_key(x) for x in points))

    def _final(self, x):
        """Outcome of x that the figures are taken from."""
        return self.confirmed[_key(x)] if self.confirm else self.runs[_key(x)]

    def _final_tdq(self, x):
        outcome = self._final(x)
        return x + outcome.tcq if outcome.latched else math.inf

    def _final_good(self, x):
        return passes(self.mode, self._final(x), self.tcq_min, self.pushout)

    def _after_confirm_far(self):
        outcome = self.far_confirmed[_key(self.t_far)]
        if not outcome.latched:
            self._fail(f"does not latch at the far point t = {self.t_far:g} ns at the decisive step")
        self.tcq_min = outcome.tcq
        self.phase = "confirm"

    def _after_confirm(self):
        moved = []
        lo, hi = self.fail_bracket
        if self._final(lo).latched:
            self.fail_bracket = (lo - (hi - lo), lo)
            moved.append("failing")
        elif not self._final(hi).latched:
            self.fail_bracket = (hi, hi + (hi - lo))
            moved.append("failing")
        lo, hi = self.push_bracket
        if self._final_good(lo):
            self.push_bracket = (lo - (hi - lo), lo)
            moved.append("pushout")
        elif not self._final_good(hi):
            self.push_bracket = (hi, hi + (hi - lo))
            moved.append("pushout")
        if not moved:
            self._finish()
            return
        self.shifts += 1
        if self.shifts > SHIFTS:
            self._fail(f"the {' and '.join(moved)} bracket{'s' if len(moved) > 1 else ''} "
                       f"still move{'' if len(moved) > 1 else 's'} at the decisive step after "
                       f"{SHIFTS} shifts")

    def _open_brackets(self):
        return [bracket for bracket in (self.fail_bracket, self.push_bracket)
                if bracket[1] - bracket[0] > RESOLUTION * (1 + 1e-6)]

    # ------------------------------------------------------------------
    # helpers
    # ------------------------------------------------------------------
    def _check_alternation(self, xs, where):
        states = [self._outcome(x).latched for x in sorted(xs, reverse=True)]
        changes = sum(1 for a, b in zip(states, states[1:]) if a != b)
        if not states[0]:
            self._fail(f"{where} fails at its far end")
        if changes > 1:
            self._fail(f"pass and fail alternate {changes} times in the {where}")

    def _push_pair(self, xs):
        """(bad, good) pair around the pushout crossing nearest the failure."""
        ordered = sorted(xs)
        for i, x in enumerate(ordered):
            if self._good(x):
                if i == 0:
                    return None
                return (ordered[i - 1], x)
        return None

    def _finish(self):
        if self.mode != "flop":
            self._finish_latch()
            return
        least, tdq, low, high = self.minimum
        if self.confirm:
            least_run = self._final(least)
            if not least_run.latched:
                self._fail(f"the least-t_dq point {least:.4f} ns does not latch at the decisive step")
            tdq = least + least_run.tcq
        # the least t_dq must have a latching run nearer the failure with a greater t_dq
        passing = self.fail_bracket[1]
        if least <= passing or self._final_tdq(passing) <= self._final_tdq(least):
            self._fail(f"least t_dq lies at the failing end of its span ({least:.4f} ns)")
        if self.span[1] - least <= RESOLUTION * (1 + 1e-6):
            self._fail(f"least t_dq lies at the far end of its span ({least:.4f} ns)")
        lo, hi = self.push_bracket
        good = self._final(hi)
        bad = self._final(lo)
        if bad.latched:
            # crossing interpolated inside the final bracket
            fraction = (self.threshold - good.tcq) / (bad.tcq - good.tcq)
            value = hi + fraction * (lo - hi)
        else:
            value = hi
        passing = [x for x, o in self.runs.items() if o.latched]
        least_tcq = min(self.runs[x].tcq for x in passing)
        self.result = {
            "tcq_min": self.tcq_min,
            "t_far": self.t_far,
            "failing": self.fail_bracket[0],
            "passing_at_failure": self.fail_bracket[1],
            "value": value,
            "least_tdq_at": _key(least),
            "least_tdq": tdq,
            "dip_pct": 100.0 * (least_tcq / self.tcq_min - 1.0),
            "gap": value - self.fail_bracket[0],
            "curve": [[x, self._outcome(x).tcq if self._outcome(x).latched else None]
                      for x in sorted(self.runs) if x <= _key(self.fine_span[0]) + 1e-9],
            "runs": len(self.runs) + len(self.confirmed) + len(self.far_confirmed),
            "decisive_runs": len(self.confirmed) + len(self.far_confirmed),
            "shifts": self.shifts,
            "rounds": self.rounds,
            "minimiser_runs": self.minimiser_runs,
            **self._search_figures(),
        }
        self.phase = "done"

    def _search_figures(self):
        figures = {"search": self.search}
        if self.cause:
            figures["cause"] = self.cause
        if self.misses:
            figures["misses"] = self.misses
        if self.far_shared:
            figures["far_shared"] = self.far_shared
        return figures

    def _finish_latch(self):
        lo, hi = self.push_bracket
        value = crossing_in(self.mode, self.tcq_min, lo, self._final(lo), hi,
                            self._final(hi), self.pushout)
        end = _key(self.fine_span[0]) + 1e-9
        result = {
            "tdq_far": self.tcq_min,
            "t_far": self.t_far,
            "failing": self.fail_bracket[0],
            "passing_at_failure": self.fail_bracket[1],
            "value": value,
            "gap": value - self.fail_bracket[0],
        }
        if self.mode == "latch_setup":
            least = self._least_passing()
            least_run = self._final(least)
            if not least_run.latched:
                self._fail(f"the least-t_dq point {least:.4f} ns does not latch at the decisive step")
            result.update({
                "least_tdq_at": least,
                "least_tdq": least_run.tcq,
                "dip_pct": 100.0 * (self.runs[least].tcq / self.tcq_min - 1.0),
                "curve": [[x, self._outcome(x).tcq if self._outcome(x).latched else None]
                          for x in sorted(self.runs) if x <= end],
            })
        else:
            result["curve"] = [[x, self._outcome(x).disturbance] for x in sorted(self.runs)
                               if x <= end]
        result.update({"runs": len(self.runs) + len(self.confirmed) + len(self.far_confirmed),
                       "decisive_runs": len(self.confirmed) + len(self.far_confirmed),
                       "shifts": self.shifts,
                       "rounds": self.rounds, "minimiser_runs": 0,
                       **self._search_figures()})
        self.result = result
        self.phase = "done"
