# --------------------------------------------------------------------------
# search.py  setup and hold search of one constraint point
# --------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from kerf.measure.edges import MeasureError

PUSHOUT = 0.10
FAR_START = 1.0
FAR_DOUBLINGS = 4
FAR_TOLERANCE = 0.001
COARSE = 16
FINE = 16
RESOLUTION = 0.001
HALVINGS = 12
SPREAD = 30.0


class SearchError(MeasureError):
    pass


@dataclass(frozen=True)
class Outcome:
    """One forward run: did the cell store the value, and its t_cq in ns."""
    latched: bool
    tcq: float | None = None


def _key(x):
    return round(float(x), 7)


def fine_values(start, end, count=FINE, spread=SPREAD):
    """COUNT values from START to END, closest together at END (the failing side).

    t_cq rises with the log of the distance from the failure, so the steps
    grow geometrically away from it, by a factor of (1 + SPREAD) over the sweep.
    """
    k = np.arange(count) / (count - 1)
    distance = ((1.0 + spread) ** (1.0 - k) - 1.0) / spread
    return end + (start - end) * distance


class PointSearch:
    """Far point, coarse and fine sweeps, then bisection of both brackets.

    x is t_dc for setup and t_cd for hold, in ns; large x passes.
    Call plan() for the x values to run, then feed() their outcomes,
    until done is true.
    """

    def __init__(self, label, clock_transition, data_transition, pushout=PUSHOUT):
        self.label = label
        self.clock_transition = clock_transition
        self.data_transition = data_transition
        self.pushout = pushout
        self.phase = "far"
        self.runs = {}
        self.rounds = 0
        self.tcq_min = None
        self.t_far = None
        self.coarse = []
        self.fine = []
        self.widened = False
        self.curve = []
        self.halvings = 0
        self.fail_bracket = None
        self.push_bracket = None
        self._pending = []
        self.result = None

    # ------------------------------------------------------------------
    # driver interface
    # ------------------------------------------------------------------
    @property
    def done(self):
        return self.phase == "done"

    def plan(self):
        if self.phase == "far":
            # two far values first; the longer ones only where t_cq still moves
            known = sum(1 for k in range(FAR_DOUBLINGS + 1) if _key(FAR_START * 2 ** k) in self.runs)
            count = 2 if known == 0 else FAR_DOUBLINGS + 1
            self._pending = [FAR_START * 2 ** k for k in range(count)]
        elif self.phase == "bisect":
            self._pending = [0.5 * (lo + hi) for lo, hi in self._open_brackets()]
        return [x for x in self._pending if _key(x) not in self.runs]

    def feed(self, outcomes):
        for x, outcome in outcomes.items():
            self.runs[_key(x)] = outcome
        missing = [x for x in self._pending if _key(x) not in self.runs]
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
        outcome = self._outcome(x)
        return outcome.latched and outcome.tcq < self.threshold

    # ------------------------------------------------------------------
    # phases
    # ------------------------------------------------------------------
    def _after_far(self):
        final = len(self._pending) == FAR_DOUBLINGS + 1
        values = []
        for x in self._pending:
            outcome = self._outcome(x)
            if not outcome.latched:
                self._fail(f"does not latch at the far point t = {x:g} ns")
            values.append(outcome.tcq)
        for k in range(1, len(values)):
            if abs(values[k] - values[k - 1]) < FAR_TOLERANCE * abs(values[k - 1]):
                self.t_far = self._pending[k]
                self.tcq_min = values[k]
                break
        else:
            if not final:
                return
            self._fail(f"t_cq still moves by over {FAR_TOLERANCE:.1%} at t_far = "
                       f"{self._pending[-1]:g} ns")
        low = -(self.clock_transition + self.data_transition + self.tcq_min)
        self.coarse = list(np.linspace(self.t_far, low, COARSE))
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
        if self._least_tdq(passing) == passing[0] and start < self.t_far:
            if self.widened:
                self._fail(f"least t_dq stays at the far end of the fine sweep ({passing[0]:.4f} ns)")
            self.widened = True
            self._sweep(min(start + step, self.t_far), end)
            return

        self.fail_bracket = (failing[0], passing[-1])
        self.push_bracket = push
        self.phase = "bisect"

    def _after_bisect(self):
        self.halvings += 1
        for x in self._pending:
            lo, hi = self.fail_bracket
            if lo < x < hi:
                self.fail_bracket = (lo, x) if self._outcome(x).latched else (x, hi)
            lo, hi = self.push_bracket
            if lo < x < hi:
                self.push_bracket = (lo, x) if self._good(x) else (x, hi)
        if not self._open_brackets():
            # the curve sweep resolves the least t_dq, which lies close to the failure
            self.curve = fine_values(self.fine_span[0], self.fail_bracket[1])
            self._pending = list(self.curve)
            self.phase = "curve"
        elif self.halvings >= HALVINGS:
            self._fail(f"brackets still wider than {RESOLUTION * 1e3:g} ps after {HALVINGS} halvings")

    def _after_curve(self):
        low = _key(self.fail_bracket[1]) - 1e-9
        top = _key(self.fine_span[0]) + 1e-9
        swept = sorted(x for x in self.runs if low <= x <= top)
        passing = [x for x in swept if self.runs[x].latched]
        self._check_alternation(swept + [self.fail_bracket[0]], "curve sweep")
        least = self._least_tdq(passing)
        if least == passing[-1]:
            self._fail(f"least t_dq lies at the far end of the curve sweep ({least:.4f} ns)")
        if least == passing[0]:
            self._fail(f"least t_dq lies at the failing end of the curve sweep ({least:.4f} ns)")
        self.setup2 = least
        self._finish()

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

    def _least_tdq(self, passing):
        return min(passing, key=lambda x: x + self._outcome(x).tcq)

    def _finish(self):
        lo, hi = self.push_bracket
        good = self._outcome(hi)
        bad = self._outcome(lo)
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
            "value2": self.setup2,
            "tdq_min": self.setup2 + self._outcome(self.setup2).tcq,
            "dip_pct": 100.0 * (least_tcq / self.tcq_min - 1.0),
            "gap": value - self.fail_bracket[0],
            "curve": [[x, self._outcome(x).tcq if self._outcome(x).latched else None]
                      for x in sorted(self.runs) if x <= _key(self.fine_span[0]) + 1e-9],
            "runs": len(self.runs),
            "rounds": self.rounds,
        }
        self.phase = "done"
