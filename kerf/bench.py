# --------------------------------------------------------------------------
# bench.py  constraint search beside plain bisection
# --------------------------------------------------------------------------
import dataclasses
import json
import resource
import shlex
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kerf import cells, characterise, files, kit, results
from kerf.kit import ROOT
from kerf.measure import constraint
from kerf.measure.edges import MeasureError, Thresholds
from kerf.measure.search import PUSHOUT, RESOLUTION, SearchError
from kerf.spice import session as spice

CELL = "kerf__dfntg_1"
CORNER = "tt_025C_1v80"
BENCH = ROOT / "build" / "bench"
RESULTS = results.RESULTS / "bench"

# far end of the baseline bracket, in ns
FAR = 2.0


# ----------------------------------------------------------------------------
# plain bisection
# ----------------------------------------------------------------------------
def bisection(far, run, clock_transition, data_transition, label="", high=FAR):
    """Setup or hold of one case by halving the bracket of the pushout criterion.

    FAR is the outcome of the far-form run at HIGH, which gives t_cq,min, and
    RUN maps x to the outcome of one run there. The low end is run once to
    show that it fails the criterion, and counts among the runs.
    """
    if not far.latched:
        raise SearchError(f"{label}: does not latch at the far point t = {high:g} ns")
    threshold = (1.0 + PUSHOUT) * far.tcq
    low = -(clock_transition + data_transition + far.tcq)

    def good(outcome):
        return outcome.latched and outcome.tcq < threshold

    bad = run(low)
    runs = 2
    if good(bad):
        raise SearchError(f"{label}: the low end t = {low:.4f} ns passes the pushout criterion")

    lo, hi = low, high
    passing = far
    while hi - lo > RESOLUTION * (1 + 1e-6):
        middle = 0.5 * (lo + hi)
        outcome = run(middle)
        runs += 1
        if good(outcome):
            hi, passing = middle, outcome
        else:
            lo, bad = middle, outcome

    if bad.latched:
        fraction = (threshold - passing.tcq) / (bad.tcq - passing.tcq)
        value = hi + fraction * (lo - hi)
    else:
        value = hi
    return {"tcq_min": far.tcq, "low": low, "bracket": [lo, hi], "value": value, "runs": runs}


class Baseline:
    """Reference cases by bisection, a fresh ngspice process for every run."""

    def __init__(self, cell, corner, thresholds, netlists, progress=None, header=None):
        self.cell = cell
        self.corner = corner
        self.thresholds = thresholds
        self.fields = characterise.fields(cell, corner, cell.outputs[0], netlists)
        if header:
            self.fields["header"] = header
        self.progress = progress

    def step(self, form, x, window):
        vdd = self.corner.vdd
        clock_node = characterise.node(form.clock)
        output_node = characterise.node(form.output)
        line = constraint.timeline(form, x, window, self.thresholds, vdd)
        run = spice.Run("step", line.stop, characterise.run_sources(form, line, vdd),
                        (f"v({clock_node})", f"v({characterise.node(form.pin)})",
                         f"v({output_node})"),
                        extra=constraint.preset_lines(self.cell.preset, form, vdd))
        session = spice.Session("constraint.sp", self.fields, [run],
                                f"{form.label} bisection at {x:.4f} ns")
        plot = spice.simulate(session, cache=False)[0]
        return constraint.outcome(form, line, plot["time"] * 1e9, plot[f"v({clock_node})"],
                                  plot[f"v({output_node})"], self.thresholds, vdd)

    def case(self, point):
        far = self.step(characterise.far_form(point), FAR, constraint.FAR_WINDOW)
        form = dataclasses.replace(point, reference=False)
        found = bisection(far, lambda x: self.step(form, x, constraint.WINDOW_FACTOR * far.tcq),
                          point.clock_transition, point.data_transition, point.label)
        if self.progress:
            self.progress(f"bisection {case_name(point)}: {found['value'] * 1e3:.2f} ps "
                          f"in {found['runs']} runs")
        return found


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Tally:
    points: int
    cpu_seconds: float
    wall_seconds: float
    transients: int
    starts: int
    decisive: dict | None = None    # CPU-seconds and transients of the decisive runs

    @property
    def cpu_per_point(self):
        return self.cpu_seconds / self.points

    def figures(self):
        figures = {
            "points": self.points,
            "cpu_seconds": round(self.cpu_seconds, 1),
            "wall_seconds": round(self.wall_seconds, 1),
            "transients": self.transients,
            "ngspice_starts": self.starts,
            "cpu_seconds_per_point": round(self.cpu_per_point, 2),
            "transients_per_point": round(self.transients / self.points, 1),
            "ngspice_starts_per_point": round(self.starts / self.points, 2),
        }
        if self.decisive is not None:
            figures["decisive_cpu_seconds_per_point"] = round(
                self.decisive["cpu"] / self.points, 2)
            figures["decisive_transients_per_point"] = round(
                self.decisive["transients"] / self.points, 1)
        return figures


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measured(points, work, decisive=None):
    """WORK's answer and its tally over ngspice children and the counter; DECISIVE,
    a counter that WORK fills with its decisive runs alone."""
    spice.counter.reset()
    cpu = _cpu()
    started = time.time()
    answer = work()
    counts = spice.counter.snapshot()
    return answer, Tally(points, _cpu() - cpu, time.time() - started, counts["transients"],
                         counts["simulated"], decisive.snapshot() if decisive else None)


def library_statement(corner):
    """The header that plain characterisers write: the model library's .lib statement."""
    return (f'.lib "{kit.model_library()}" {corner.process}\n'
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}")


def case_name(point):
    return f"{point.kind} {point.table}"


def summary(kerf, baseline, cases, statement=None, full=None):
    """Figures of the searches; CASES holds (name, kerf value, baseline value) in ns.

    STATEMENT is the baseline again with the model library's .lib statement, and
    FULL kerf's search with no warm start, every point on its own.
    """
    extra = {} if statement is None else {
        "baseline_lib": statement.figures(),
        "cpu_ratio_lib": round(statement.cpu_per_point / kerf.cpu_per_point, 2),
    }
    if full is not None:
        extra.update({"full": full.figures(),
                      "cpu_ratio_full": round(full.cpu_per_point / kerf.cpu_per_point, 2)})
    # adding 0.0 turns a difference rounded to -0.0 into 0.0, which prints unsigned
    return {
        "kerf": kerf.figures(),
        "baseline": baseline.figures(),
        "cpu_ratio": round(baseline.cpu_per_point / kerf.cpu_per_point, 2),
        **extra,
        "cases": [{"case": name,
                   "kerf_ps": round(ours * 1e3, 2),
                   "baseline_ps": round(theirs * 1e3, 2),
                   "difference_ps": round((theirs - ours) * 1e3, 2) + 0.0}
                  for name, ours, theirs in cases],
    }


def table(data):
    lines = [f"{data['cell']} {data['corner']}, {data['jobs']} jobs", "",
             f"{'search':<10}{'points':>8}{'CPU-s/point':>14}{'transients/point':>19}"
             f"{'ngspice starts/point':>23}"]
    labels = {"kerf": "kerf", "full": "full", "baseline": "bisection",
              "baseline_lib": "with .lib"}
    for name, label in labels.items():
        if name not in data:
            continue
        row = data[name]
        lines.append(f"{label:<10}{row['points']:>8}{row['cpu_seconds_per_point']:>14.2f}"
                     f"{row['transients_per_point']:>19.1f}{row['ngspice_starts_per_point']:>23.2f}")
    if "cpu_ratio_full" in data:
        lines.append(f"CPU-s a point, full search/warm start: {data['cpu_ratio_full']:.2f}")
    lines.append(f"CPU-s a point, bisection/kerf: {data['cpu_ratio']:.2f}")
    if "cpu_ratio_lib" in data:
        lines.append(f"CPU-s a point, bisection with .lib/kerf: {data['cpu_ratio_lib']:.2f}")
    lines += ["",
              f"{'reference case':<26}{'kerf ps':>10}{'baseline ps':>14}{'difference ps':>16}"]
    for case in data["cases"]:
        lines.append(f"{case['case']:<26}{case['kerf_ps']:>10.2f}{case['baseline_ps']:>14.2f}"
                     f"{case['difference_ps']:>+16.2f}")
    return "\n".join(lines)


def write(data, folder=RESULTS):
    target = Path(folder) / f"{data['cell']}_{data['corner']}.json"
    return files.write_text(target, json.dumps(data, indent=1) + "\n")


# ----------------------------------------------------------------------------
# one cell at one corner
# ----------------------------------------------------------------------------
def bench(name=CELL, corner_name=CORNER, jobs=None, progress=None):
    cell = cells.get(name)
    corner = kit.corner(corner_name)
    if jobs is not None and jobs < 1:
        raise spice.SimulationError(f"--jobs {jobs} is not a positive count")
    jobs = jobs or spice.workers()
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    netlists = [cells.write_netlist(name)]
    if name != characterise.LOAD_CELL:
        netlists.append(cells.write_netlist(characterise.LOAD_CELL))
    points = characterise.constraint_points(cell, corner,
                                            characterise.constraint_index(kit.constraint_axes()))
    references = [point for point in points if point.reference]
    if not references:
        raise MeasureError(f"{name}: no setup or hold arcs to bench")

    def kerf_progress(text):
        if progress:
            progress(f"kerf {text}")

    # each search simulates into a fresh folder of its own, from an empty cache
    folder = BENCH / f"{cell.name}_{corner.name}"
    shutil.rmtree(folder, ignore_errors=True)
    saved = spice.BUILD
    try:
        splits = {"full": spice.Counter(), "warm": spice.Counter()}
        spice.BUILD = folder / "full"
        _, full = measured(len(points), lambda: characterise.search_points(
            cell, corner, points, thresholds, netlists, jobs, kerf_progress,
            warm_start=False, tallies={"decisive": splits["full"]})[0], splits["full"])
        spice.BUILD = folder / "warm"
        found, ours = measured(len(points), lambda: characterise.search_points(
            cell, corner, points, thresholds, netlists, jobs, kerf_progress,
            tallies={"decisive": splits["warm"]})[0], splits["warm"])
        baseline = Baseline(cell, corner, thresholds, netlists, progress)
        with ThreadPoolExecutor(max_workers=min(jobs, len(references))) as pool:
            theirs, plain = measured(len(references),
                                     lambda: list(pool.map(baseline.case, references)))
        statement = Baseline(cell, corner, thresholds, netlists, progress,
                             header=library_statement(corner))
        with ThreadPoolExecutor(max_workers=min(jobs, len(references))) as pool:
            _, with_lib = measured(len(references),
                                   lambda: list(pool.map(statement.case, references)))
    finally:
        spice.BUILD = saved

    kerf_values = {point: figures["value"] for point, figures in zip(points, found)
                   if point.reference}
    cases = [(case_name(point), kerf_values[point], figures["value"])
             for point, figures in zip(references, theirs)]
    command = shlex.join(["kerf", "bench", "--cell", name, "--corner", corner_name,
                          "--jobs", str(jobs)])
    return {"command": command, "commit": results.commit(), "cell": cell.name,
            "corner": corner.name, "jobs": jobs, **summary(ours, plain, cases, with_lib, full)}
