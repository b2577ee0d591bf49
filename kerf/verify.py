# --------------------------------------------------------------------------
# verify.py  definition and off-grid benches of own cells
# --------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from kerf import cells, characterise, files, kit, library, liberty_files, results
from kerf.liberty.lookup import lookup
from kerf.measure import constraint
from kerf.measure.edges import MeasureError, Thresholds
from kerf.measure.search import PUSHOUT, crossing_in, passes
from kerf.spice import session as spice

OFFSET = 0.001
RESOLUTION = 0.001
BRACKET = 0.050
WIDENINGS = 4
HALVINGS = 12
FAR_DOUBLINGS = 4
FAR_TOLERANCE = 0.001

# allowed error: 5% or 2 ps, whichever is larger; 5 ps under 40 ps
RELATIVE = 0.05
ABSOLUTE = 0.002
NEAR_ZERO = 0.040
NEAR_ZERO_ALLOWED = 0.005

# off-grid point of each table, as (clock, data) interval of the index:
# the lowest or the last interval, at its midpoint
OFFGRID = {
    ("setup", "rise_constraint"): ("lowest", "lowest"),
    ("setup", "fall_constraint"): ("last", "last"),
    ("hold", "rise_constraint"): ("lowest", "last"),
    ("hold", "fall_constraint"): ("last", "lowest"),
    ("recovery", "rise_constraint"): ("last", "last"),
}

# definition bench grid point, clock and data transition in ns
GRID_POINT = (0.1, 0.1)

# starts of the offgrid bench. Where characterisation searched a kind of constraint
# from the preset start alone, the bench starts every run from a history of its own:
# a clock cycle, or for recovery both a reset held from the operating point and a
# 1 ns reset pulse, whose greater value it takes. Where characterisation searched
# the kind under several histories, the Liberty takes the greatest over them, and
# the bench searches under the same ones and takes the greatest too; a recovery
# run's preset start is then the held start, which must clear a stored 1 by itself.
# The definition bench keeps characterisation's start, that of the history whose
# value the table took.
OFFGRID_HISTORY = {"setup": ("cycle",), "hold": ("cycle",), "recovery": ("held", "pulse")}
OFFGRID_STAND_IN = {"recovery": {"preset": "held"}}

# the survey samples each interval pair on a lattice of this many parts an axis;
# of lattice points whose ratios lie within TIE of the largest, it takes the one
# nearest the pair's centre, so a surface with no bend gives the centre
SURVEY_PARTS = 8
TIE = 1e-6


class VerifyError(MeasureError):
    pass


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------
_NUMBERS = re.compile(r'\(\s*"([^"]*)"\s*\)')


def _floats(text, path, line):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise VerifyError(f"{path}:{line}: garbled numbers {text!r}") from None


def constraint_tables(path, cell_name):
    """{(kind, table): (index_1, index_2, values)} of one cell in a Liberty file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VerifyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise VerifyError(f"{path}: not text: {error.reason}") from None
    found = {}
    inside = False
    kind = None
    scale = None
    number = 0
    while number < len(lines):
        line = lines[number].strip()
        number += 1
        match = re.match(r'time_unit : "([^"]*)";', line)
        if match:
            try:
                scale = library.time_scale({"time_unit": match.group(1)})
            except library.LibraryError as error:
                raise VerifyError(f"{path}:{number}: {error}") from None
            continue
        match = re.match(r'cell \("([^"]+)"\)', line)
        if match:
            inside = match.group(1) == cell_name
            continue
        if not inside:
            continue
        # every timing group names its own type; tables of other types are not ours
        if line.startswith("timing ("):
            kind = None
            continue
        match = re.match(r'timing_type : "(\w+)";', line)
        if match:
            kind = re.match(r"(setup|hold|recovery)_(rising|falling)$", match.group(1))
            kind = kind.group(1) if kind else None
            continue
        match = re.match(r'(rise_constraint|fall_constraint) \(', line)
        if not match or kind is None:
            continue
        table = match.group(1)
        start = number
        body = []
        while number < len(lines) and lines[number].strip() != "}":
            body.append(lines[number].strip().rstrip("\\").strip())
            number += 1
        if number == len(lines):
            raise VerifyError(f"{path}:{start}: {table} of {cell_name} is not closed")
        text = " ".join(body)
        parts = {}
        for name in ("index_1", "index_2"):
            match = re.search(name + r'\("([^"]*)"\);', text)
            if not match:
                raise VerifyError(f"{path}:{start}: {table} of {cell_name} lacks {name}")
            parts[name] = _floats(match.group(1), path, start)
        match = re.search(r'values\((.*)\);', text)
        if not match:
            raise VerifyError(f"{path}:{start}: {table} of {cell_name} lacks values")
        rows = [_floats(row, path, start) for row in re.findall(r'"([^"]*)"', match.group(1))]
        if len(rows) != len(parts["index_1"]) or any(len(row) != len(parts["index_2"])
                                                     for row in rows):
            raise VerifyError(f"{path}:{start}: {table} of {cell_name} has values unlike its index")
        if scale is None:
            raise VerifyError(f"{path}: no time_unit before the tables of {cell_name}")
        found[(kind, table)] = ([value / scale for value in parts["index_1"]],
                                [value / scale for value in parts["index_2"]],
                                [[value / scale for value in row] for row in rows])
    if not found:
        raise VerifyError(f"{path}: no setup, hold or recovery tables of {cell_name}")
    return found


def cell_tables(path, cell, left=()):
    """The setup, hold and recovery tables of every constraint arc of CELL; a missing
    one is an error unless LEFT, the (kind, table) pairs left out of the library,
    holds it."""
    found = constraint_tables(path, cell.name)
    for arc in cell.arcs:
        if arc["kind"] not in constraint.CONSTRAINT_KINDS:
            continue
        for table in constraint.KIND_TABLES[arc["kind"]]:
            if (arc["kind"], table) not in found and (arc["kind"], table) not in left:
                raise VerifyError(f"{path}: {cell.name} has no {arc['kind']} {table} table")
    return found


def left_out(bench, out):
    """(kind, table) pairs of the cell's tables left out of the library at the bench's
    corner, each named in a line of OUT."""
    left = {}
    for (cell, corner, kind, table), reason in library.left_out().items():
        if cell == bench.cell.name and corner == bench.corner.name:
            left[(kind, table)] = reason
            edge = "falling" if bench.cell.clock["edge"] == "fall" else "rising"
            out(f"# {kind}_{edge} {table} left out of the library, not checked: {reason}")
    return left


def allowed(direct):
    """Allowed error of an off-grid value against the direct one, in ns."""
    if abs(direct) < NEAR_ZERO:
        return NEAR_ZERO_ALLOWED
    return max(RELATIVE * abs(direct), ABSOLUTE)


def midpoint(axis, which):
    low, high = (axis[0], axis[1]) if which == "lowest" else (axis[-2], axis[-1])
    return round(0.5 * (low + high), 7)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
class Bench:
    """Deck fields, thresholds and runner of one cell at one corner.

    Under signoff the header and cell netlist are signoff's own; the load
    cells are included here, because signoff's netlist holds only the cell.
    """

    def __init__(self, cell_name, corner_name=None, jobs=None):
        self.cell = cells.get(cell_name)
        corner_name = corner_name or os.environ.get("SIGNOFF_CORNER")
        if not corner_name:
            raise VerifyError("no corner: give --corner or run under signoff")
        self.corner = kit.corner(corner_name)
        self.thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
        self.jobs = jobs
        load = cells.write_netlist(characterise.LOAD_CELL)
        if os.environ.get("SIGNOFF_HEADER"):
            netlists = [Path(os.environ["SIGNOFF_NETLIST"]), load]
            self.fields = characterise.fields(self.cell, self.corner, self.cell.outputs[0],
                                              netlists)
            self.fields["header"] = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        else:
            netlists = [cells.write_netlist(cell_name), load]
            self.fields = characterise.fields(self.cell, self.corner, self.cell.outputs[0],
                                              netlists)
        self.rounds = 0

    def point(self, kind, table, clock_transition, data_transition, history="preset"):
        arc = next(arc for arc in self.cell.arcs if arc["kind"] == kind)
        return constraint.Point(self.cell.name, self.corner.name, kind, table, arc["pin"],
                                arc["clock"], self.cell.clock["edge"], self.cell.outputs[0],
                                clock_transition, data_transition, mode=self.cell.mode,
                                history=history, side=characterise.side_of(arc))

    def run(self, wanted, step=spice.MAX_STEP, retry=False):
        """Outcomes of [(point, x, window)], split over the workers, never cached; a
        run that stalls is simulated again once at a slightly finer step."""
        vdd = self.corner.vdd
        runs = []
        for k, (point, x, window) in enumerate(wanted):
            line = constraint.timeline(point, x, window, self.thresholds, vdd)
            runs.append((point, line, spice.Run(
                f"v{k}", line.stop, characterise.run_sources(point, line, vdd),
                (f"v({characterise.node(point.clock)})", f"v({characterise.node(point.pin)})",
                 f"v({characterise.node(point.output)})"),
                step=spice.finer(step) if retry else step,
                extra=constraint.preset_lines(self.cell.preset, point, vdd))))
        self.rounds += 1
        sessions = [spice.Session("constraint.sp", self.fields, [run for _, _, run in chunk],
                                  f"{self.cell.name} {self.corner.name} bench {self.rounds}",
                                  stalls=not retry)
                    for chunk in spice.split(runs, self.jobs or spice.workers())]
        plots = [plot for found in spice.simulate_all(sessions, cache=False, jobs=self.jobs)
                 for plot in found]
        stalled = [k for k, plot in enumerate(plots) if plot is None]
        again = iter(self.run([wanted[k] for k in stalled], step, retry=True)
                     if stalled else [])
        outcomes = []
        for (point, line, _), plot in zip(runs, plots):
            if plot is None:
                outcomes.append(next(again))
                continue
            outcomes.append(constraint.outcome(point, line, plot["time"] * 1e9,
                                               plot[f"v({characterise.node(point.clock)})"],
                                               plot[f"v({characterise.node(point.output)})"],
                                               self.thresholds, vdd,
                                               plot[f"v({characterise.node(point.pin)})"]))
        return outcomes


# ----------------------------------------------------------------------------
# direct search
# ----------------------------------------------------------------------------
class Direct:
    """Far point, a bracket about an estimate, and bisection of the 10% bound.

    The far runs double from the point's first t_far until two latching runs
    agree; one that does not latch leads to the next doubling.
    """

    def __init__(self, point, estimate, far_start=constraint.FAR_START):
        self.point = point
        self.estimate = estimate
        self.far_values = [far_start * 2 ** k for k in range(FAR_DOUBLINGS + 1)]
        self.far = []
        self.tcq_min = None
        self.low = self.high = None
        self.width = BRACKET
        self.widenings = 0
        self.halvings = 0
        self.outcomes = {}
        self.value = None

    def _fail(self, text):
        raise VerifyError(f"{self.point.label}: {text}")

    def plan(self):
        if self.tcq_min is None:
            count = 2 if not self.far else len(self.far) + 1
            if count > len(self.far_values):
                last = self.far_values[-1]
                if self.far[-1] is None:
                    self._fail(f"does not latch at the far point t = {last:g} ns, the last of "
                               f"{FAR_DOUBLINGS} doublings")
                self._fail(f"t_cq still moves at t_far = {last:g} ns")
            form = characterise.far_form(self.point)
            return [(form, x, constraint.FAR_WINDOW) for x in self.far_values[len(self.far):count]]
        window = constraint.WINDOW_FACTOR * self.tcq_min
        if self.low is None:
            self.low, self.high = self.estimate - self.width, self.estimate + self.width
            return [(self.point, self.low, window), (self.point, self.high, window)]
        wanted = [x for x in (self.low, self.high) if round(x, 7) not in self.outcomes]
        if not wanted:
            wanted = [0.5 * (self.low + self.high)]
        return [(self.point, x, window) for x in wanted]

    def good(self, x):
        return passes(self.point.search_mode, self.outcomes[round(x, 7)], self.tcq_min)

    def feed(self, planned, outcomes):
        if self.tcq_min is None:
            for _, outcome in zip(planned, outcomes):
                self.far.append(outcome.tcq if outcome.latched else None)
            for a, b in zip(self.far, self.far[1:]):
                if a is not None and b is not None and abs(b - a) < FAR_TOLERANCE * abs(a):
                    self.tcq_min = b
                    break
            return
        for (_, x, _), outcome in zip(planned, outcomes):
            self.outcomes[round(x, 7)] = outcome
        if len(planned) == 1 and round(planned[0][1], 7) not in (round(self.low, 7),
                                                                 round(self.high, 7)):
            x = planned[0][1]
            self.halvings += 1
            if self.good(x):
                self.high = x
            else:
                self.low = x
        else:
            moved = False
            if self.good(self.low):
                self.low -= self.width
                moved = True
            if not self.good(self.high):
                self.high += self.width
                moved = True
            if moved:
                self.widenings += 1
                self.width *= 2
                if self.widenings > WIDENINGS:
                    self._fail(f"no bracket of the {PUSHOUT:.0%} bound within "
                               f"{BRACKET * 2 ** WIDENINGS * 1e3:g} ps of the table value")
                return
        if self.high - self.low <= RESOLUTION * (1 + 1e-6):
            self.value = crossing_in(self.point.search_mode, self.tcq_min, self.low,
                                     self.outcomes[round(self.low, 7)], self.high,
                                     self.outcomes[round(self.high, 7)])
        elif self.halvings >= HALVINGS:
            self._fail(f"bracket still wider than {RESOLUTION * 1e3:g} ps after {HALVINGS} halvings")


def direct_values(bench, points, estimates, progress=None):
    searches = [Direct(point, estimate, constraint.far_start(point, bench.thresholds))
                for point, estimate in zip(points, estimates)]
    while any(search.value is None for search in searches):
        plans = [(search, search.plan()) for search in searches if search.value is None]
        if progress:
            progress(f"round {bench.rounds + 1}: {len(plans)} of {len(searches)} points open")
        wanted = [item for _, planned in plans for item in planned]
        outcomes = iter(bench.run(wanted))
        for search, planned in plans:
            search.feed(planned, [next(outcomes) for _ in planned])
    return [search.value for search in searches]


# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------
def searched_histories(budget, kind, where):
    """Histories that characterisation searched KIND of constraint under, from the
    budget of the results at WHERE."""
    names = budget.get("histories") if isinstance(budget, dict) else None
    if not isinstance(names, list) or not names:
        raise VerifyError(f"{where}: the results' budget names no histories that the "
                          "constraints were searched under")
    kinds = budget.get("history_kinds")
    if kinds is not None:
        if not isinstance(kinds, dict):
            raise VerifyError(f"{where}: the results' history_kinds is not a table by kind")
        names = kinds.get(kind, ["preset"])
    unknown = [name for name in names if name not in constraint.HISTORIES]
    if unknown:
        raise VerifyError(f"{where}: the results name an unknown history {unknown[0]!r}")
    return characterise.kind_histories(names, kind)


def offgrid_starts(budget, kind, where):
    """Starts of the offgrid bench's searches of KIND: the histories that
    characterisation searched it under where they are several, else the bench's own."""
    names = searched_histories(budget, kind, where)
    if len(names) < 2:
        return OFFGRID_HISTORY[kind]
    stand_in = OFFGRID_STAND_IN.get(kind, {})
    return tuple(stand_in.get(name, name) for name in names)


def offgrid(cell_name, corner_name=None, lib=None, points=None, jobs=None, out=print,
            progress=None, results_root=None):
    """Worst ratio of table error to allowed error at the off-grid points."""
    bench = Bench(cell_name, corner_name, jobs)
    lib = lib or liberty_files.merged_path(bench.corner.name)
    tables = cell_tables(lib, bench.cell, left_out(bench, out))
    root = results_root or results.RESULTS
    budget = results.load(cell_name, bench.corner.name, root).get("budget")
    where = results.path_of(cell_name, bench.corner.name, root)
    starts = {kind: offgrid_starts(budget, kind, where) for kind, _ in tables}
    chosen = []
    for key, (index_1, index_2, values) in sorted(tables.items()):
        wanted = points(key, index_1, index_2, values) if points else [
            (midpoint(index_1, OFFGRID[key][0]), midpoint(index_2, OFFGRID[key][1]))]
        for clock_transition, data_transition in wanted:
            estimate = lookup(index_1, index_2, values, clock_transition, data_transition)
            chosen.append(([bench.point(*key, clock_transition, data_transition, history=name)
                            for name in starts[key[0]]], estimate))
    searched = [(point, estimate) for starts, estimate in chosen for point in starts]
    directs = iter(direct_values(bench, [point for point, _ in searched],
                                [estimate for _, estimate in searched], progress))
    worst = 0.0
    rows = []
    for starts, table in chosen:
        found = {point.history: next(directs) for point in starts}
        direct = max(found.values())
        point = starts[0]
        ratio = abs(table - direct) / allowed(direct)
        worst = max(worst, ratio)
        rows.append((point, table, direct, ratio))
        each = "" if len(found) == 1 else "; greatest of " + ", ".join(
            f"{name} {value * 1e3:.2f} ps" for name, value in found.items())
        out(f"# {point.kind}_{'falling' if point.edge == 'fall' else 'rising'} "
            f"{point.table} clock {point.clock_transition:g} ns data "
            f"{point.data_transition:g} ns: table {table * 1e3:.2f} ps, direct "
            f"{direct * 1e3:.2f} ps, error {abs(table - direct) * 1e3:.2f} ps, allowed "
            f"{allowed(direct) * 1e3:.2f} ps{each}")
    out(f"worst_ratio = {worst:.4f}")
    out(f"rounds = {bench.rounds}")
    return worst, rows


def definition(cell_name, corner_name=None, lib=None, results_root=None, jobs=None, out=print):
    """Forward runs either side of each table's value and failing value."""
    bench = Bench(cell_name, corner_name, jobs)
    lib = lib or liberty_files.merged_path(bench.corner.name)
    left = left_out(bench, out)
    tables = cell_tables(lib, bench.cell, left)
    data = results.load(cell_name, bench.corner.name, results_root or results.RESULTS)
    chosen = []
    for arc in data["arcs"]:
        if arc["kind"] not in constraint.CONSTRAINT_KINDS:
            continue
        axes = arc.get("axes", data["axes"]["constraint"])
        try:
            i, j = (axis.index(value) for axis, value in zip(axes, GRID_POINT))
        except ValueError:
            raise VerifyError(f"{cell_name}: the grid point {GRID_POINT} ns is not on the "
                              f"results' constraint index {axes}") from None
        for table in constraint.KIND_TABLES[arc["kind"]]:
            if (arc["kind"], table) in left:
                continue
            index_1, index_2, values = tables[(arc["kind"], table)]
            if not (math.isclose(index_1[i], GRID_POINT[0]) and
                    math.isclose(index_2[j], GRID_POINT[1])):
                raise VerifyError(f"{lib}: {cell_name} {arc['kind']} {table} index differs from "
                                  "the results' index")
            figures = arc["tables"][table][i][j]
            if figures is None:
                raise VerifyError(f"{cell_name} {arc['kind']} {table}: no figures at "
                                  f"{index_1[i]:g}, {index_2[j]:g} ns in the results")
            # the start of the history whose value the table took
            history, figures = library.constraint_history(figures)
            point = bench.point(arc["kind"], table, index_1[i], index_2[j], history=history)
            chosen.append((point, values[i][j], figures))

    far = bench.run([(characterise.far_form(point), figures["t_far"], constraint.FAR_WINDOW)
                     for point, _, figures in chosen])
    wanted = []
    for (point, value, figures), outcome in zip(chosen, far):
        if not outcome.latched:
            raise VerifyError(f"{point.label}: does not latch at t_far")
        window = constraint.WINDOW_FACTOR * outcome.tcq
        wanted += [(point, value - OFFSET, window), (point, value + OFFSET, window),
                   (point, figures["failing"] - OFFSET, window),
                   (point, figures["failing"] + OFFSET, window)]
    outcomes = bench.run(wanted)

    misses = 0
    for k, ((point, value, figures), tcq) in enumerate(zip(chosen, far)):
        mode = point.search_mode
        below, above, failing, passing = outcomes[4 * k:4 * k + 4]
        checks = {
            "past the bound 1 ps below the table value": not passes(mode, below, tcq.tcq),
            "within the bound 1 ps above it": passes(mode, above, tcq.tcq),
            "fails 1 ps below the failing value": not failing.latched,
            "latches 1 ps above it": passing.latched,
        }
        for text, held in checks.items():
            if not held:
                misses += 1
            out(f"# {point.label}: {'holds' if held else 'MISSES'}: {text}")
    out(f"misses = {misses}")
    out(f"rounds = {bench.rounds}")
    return misses


def survey_points(key, index_1, index_2, values, parts=SURVEY_PARTS):
    """One point in every pair of index intervals, where the table's bend predicts
    the largest interpolation error.

    A bicubic spline through the table stands for the surface between its
    points. Inside each interval pair, on a lattice of PARTS parts an axis, the
    point is taken where the spline and the bilinear look-up differ most
    relative to the error allowed there, so a bend off the centre is found.
    """
    name = f"{key[0]} {key[1]}" if key else "table"
    for axis, label in ((index_1, "index_1"), (index_2, "index_2")):
        if len(axis) < 4:
            raise VerifyError(f"{name}: {label} has {len(axis)} values; the survey's spline "
                              "needs 4 or more")
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise VerifyError(f"{name}: {label} does not rise: {axis}")
    table = np.array(values, dtype=float)
    if table.shape != (len(index_1), len(index_2)) or not np.isfinite(table).all():
        raise VerifyError(f"{name}: values are not a finite {len(index_1)} by "
                          f"{len(index_2)} table")
    if parts < 2:
        raise VerifyError(f"{name}: a survey lattice needs 2 or more parts, not {parts}")
    spline = RectBivariateSpline(index_1, index_2, table, kx=3, ky=3, s=0)
    fractions = np.arange(1, parts) / parts
    chosen = []
    for a, b in zip(index_1, index_1[1:]):
        xs = a + fractions * (b - a)
        for c, d in zip(index_2, index_2[1:]):
            ys = c + fractions * (d - c)
            smooth = spline(xs, ys)
            ratios = np.array([[abs(smooth[i, j] - lookup(index_1, index_2, values, x, y))
                                / allowed(smooth[i, j]) for j, y in enumerate(ys)]
                               for i, x in enumerate(xs)])
            centre = (len(fractions) - 1) / 2
            near = [(np.hypot(i - centre, j - centre), i, j)
                    for i, j in zip(*np.nonzero(ratios >= ratios.max() - TIE))]
            _, i, j = min(near)
            chosen.append((round(float(xs[i]), 7), round(float(ys[j]), 7)))
    return chosen


def write_report(path, command, lines, commit):
    """The bench's lines under a heading that names the command and the commit of the
    results that the tables were written from, so a rerun on the same results writes
    the same file."""
    text = "\n".join([f"# generated by {command} on the results of commit {commit}",
                      *lines]) + "\n"
    files.write_text(path, text)
