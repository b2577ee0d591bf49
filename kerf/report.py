# --------------------------------------------------------------------------
# report.py  reference-point reports of one cell and of the flops
# --------------------------------------------------------------------------
import json
import re

import numpy as np

from kerf import cells, files, kit, library, results
from kerf.kit import ROOT
from kerf.measure import constraint
from kerf.measure.edges import MeasureError, Thresholds, crossings
from kerf.measure.search import COARSE, DISTURBANCE, PUSHOUT
from kerf.spice import session as spice


REPORTS = ROOT / "reports"
PLOTS = ROOT / "build" / "plots"

CASES = (
    ("setup", "rise_constraint", "latching 1", "t_dc"),
    ("setup", "fall_constraint", "latching 0", "t_dc"),
    ("hold", "rise_constraint", "holding 0", "t_cd"),
    ("hold", "fall_constraint", "holding 1", "t_cd"),
    ("recovery", "rise_constraint", "released, latching 1", "t_rc"),
)
KINDS = ("setup", "hold", "recovery")

# column of the delay floor, by search mode
FLOOR = {
    "flop":  "t_cq,min",
    "latch": "t_dq,min",
}

FLOPS = ("kerf__dfntg_1", "kerf__dfnnand_1", "kerf__dfrtntg_1")
FLOPS_COMMAND = "kerf report --flops"


def _ps(value):
    return "n/a" if value is None else f"{value * 1e3:.1f}"


def _dip(figures):
    if figures.get("dip_pct") is None:
        return "n/a"
    return f"{figures['dip_pct'] + 0.0:.2f}%".replace("-0.00", "0.00")


def _table(rows, header):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    for row in rows:
        lines.append("  ".join(str(v).ljust(w) for v, w in zip(row, widths)))
    lines.append(rule)
    return "\n".join(lines)


def _heading(title, underline):
    return [title, underline * len(title), ""]


def _reference(data, kind, table):
    for arc in data["arcs"]:
        if arc["kind"] == kind and table in arc.get("reference", {}):
            return arc["reference"][table]
    return None


def _kinds(datasets):
    """Constraint kinds that any of DATASETS holds, in report order."""
    found = {arc["kind"] for data in datasets for arc in data["arcs"]}
    return [kind for kind in KINDS if kind in found]


def _mode(data):
    """Search mode of the constraint arcs in one results file."""
    for arc in data["arcs"]:
        if arc["kind"] in KINDS and arc.get("mode") == "latch":
            return "latch"
    return "flop"


def _floor(figures):
    """t_cq,min of a flop, t_dq,min of a latch."""
    return figures["tdq_far"] if "tdq_far" in figures else figures["tcq_min"]


def _replace(target, body):
    """Write atomically, and leave an unchanged file alone."""
    if target.exists() and target.read_text() == body:
        return target
    return files.write_text(target, body)


# ----------------------------------------------------------------------------
# text
# ----------------------------------------------------------------------------
REFERENCE_TEXT = {
    "flop": "The reference point has 100 ps clock and data transitions, and Q drives four "
            "kerf__inv_1 inputs. Times are in ps.",
    "latch": "The reference point has 100 ps gate and data transitions, and Q drives four "
             "kerf__inv_1 inputs. Times are in ps.",
}

DEFINITIONS = {
    "flop": [
        "Setup is the data-to-clock time at which t_cq has risen 10% over t_cq,min, taken at "
        "the crossing nearest the failure. Setup 2 is the time of least data-to-Q delay on the "
        "fine and curve sweeps. The gap is setup less the failing time, the margin that a "
        "pass-fail search hides. The dip is the least t_cq of the search against t_cq,min.",
    ],
    "recovery": [
        "Recovery is taken as setup is, with RESET_B released (rising) before the CLK_N "
        "falling edge and D held at 1, so that the edge moves Q from 0 to 1: t_rc is the "
        "release-to-clock time, recovery the t_rc at which t_cq has risen 10% over t_cq,min, "
        "and the failing time the largest t_rc at which Q is not captured. Its far runs "
        "start at the larger of 4 ns and the two ramps together.",
    ],
    "latch": [
        "The latch is transparent while GATE is high and stores D on the falling edge of GATE, "
        "the closing edge. Its delay t_dq is measured from D to Q, and t_dq,min is that delay "
        "with D changed long before the closing edge.",
        "Setup is the data-to-gate time (t_dc) at which t_dq has risen 10% over t_dq,min "
        "before the closing edge, taken at the crossing nearest the failure. Setup 2 is the "
        "time of least t_dq over the runs of the search. The gap is setup less the failing "
        "time, the margin that a pass-fail search hides. The dip is the least t_dq of the "
        "search against t_dq,min.",
        "Hold is the gate-to-data time (t_cd) at which a data change after the closing edge "
        "moves the held Q by 10% of the swing. The failing time is the largest t_cd at which "
        "Q does not hold the stored value. A hold run has no delay to minimise, so hold 2 and "
        "the dip are given as n/a.",
    ],
}


def text(name, datasets):
    mode = "latch" if any(_mode(data) == "latch" for data in datasets) else "flop"
    title = f"{name} at the reference point"
    lines = [title, "=" * len(title), ""]
    commits = sorted({data["commit"] for data in datasets})
    lines += [
        f"Generated by ``kerf report {name}`` from the results files of each corner, which "
        f"``kerf characterise`` wrote at commit {', '.join(commits)}. "
        + REFERENCE_TEXT[mode],
        "",
    ]
    kinds = _kinds(datasets)
    for paragraph in DEFINITIONS[mode] + (DEFINITIONS["recovery"] if "recovery" in kinds else []):
        lines += [paragraph, ""]

    number = 0
    for kind in kinds:
        number += 1
        lines += _heading(f"{number} {kind.capitalize()}", "-")
        axis = next(case[3] for case in CASES if case[0] == kind)
        lines.append(f"The table gives the {kind} figures of each case at both corners.")
        lines.append("")
        rows = []
        for data in datasets:
            for case_kind, table, label, _ in CASES:
                if case_kind != kind:
                    continue
                figures = _reference(data, kind, table)
                if figures is None:
                    rows.append([data["corner"]["name"], label] + ["missing"] * 6)
                    continue
                rows.append([data["corner"]["name"], label, _ps(_floor(figures)),
                             _ps(figures["failing"]), _ps(figures["value"]),
                             _ps(figures.get("least_tdq_at")), _ps(figures["gap"]), _dip(figures)])
        lines.append(_table(rows, ["corner", "case", FLOOR[mode], f"failing {axis}", kind,
                                   f"{kind} 2", "gap", "dip"]))
        lines.append("")
        rows = []
        for data in datasets:
            for case_kind, table, label, _ in CASES:
                figures = _reference(data, kind, table) if case_kind == kind else None
                if not figures or "histories" not in figures:
                    continue
                histories = figures["histories"]
                rows.append([data["corner"]["name"], label, _ps(figures["value"])]
                            + [_ps(histories[name]["value"]) if name in histories else "missing"
                               for name in constraint.KIND_HISTORIES[kind][1:]]
                            + [_ps(library.constraint_value(figures))])
        if rows:
            after = ("after each clock cycle" if kind != "recovery"
                     else "after a reset pulse that clears a stored 1")
            lines.append(f"Where a cell is searched under each starting history, the table "
                         f"gives its {kind} from the preset start and {after}, "
                         f"and the Liberty value, the greatest of them.")
            lines.append("")
            lines.append(_table(rows, ["corner", "case",
                                       *constraint.KIND_HISTORIES[kind], "Liberty"]))
            lines.append("")

    if any(arc["kind"] == "clear" for data in datasets for arc in data["arcs"]):
        number += 1
        lines += clear_text(number, datasets)

    lines += _heading(f"{number + 1} Cost", "-")
    lines.append("The table gives the cost of the constraint searches of each corner, from "
                 "the run that wrote its results file. CPU seconds are those of the ngspice "
                 "processes. A session loads the models once, and a transient is one "
                 "simulated run; runs taken from the cache count as neither.")
    lines.append("")
    rows = []
    for data in datasets:
        budget = data["budget"]
        points = budget["constraint_points"] or 1
        transients = budget.get("constraint_transients")
        rows.append([data["corner"]["name"], budget["constraint_points"],
                     budget.get("constraint_searches", budget["constraint_points"]),
                     budget.get("constraint_rounds", "n/a"),
                     f"{budget['constraint_sessions'] / points:.2f}",
                     "n/a" if transients is None else f"{transients / points:.1f}",
                     f"{budget['constraint_cpu_seconds'] / points:.1f}",
                     budget["workers"], budget["wall_seconds"]])
    lines.append(_table(rows, ["corner", "points", "searches", "rounds", "sessions a point",
                               "transients a point", "CPU-s a point", "workers",
                               "wall s (cell)"]))
    lines.append("")
    for data in datasets:
        budget = data["budget"]
        cached = budget.get("sessions", 0) - budget.get("simulated_sessions",
                                                        budget.get("sessions", 0))
        if cached:
            lines.append(f"At {data['corner']['name']}, {cached} of {budget['sessions']} "
                         "sessions of that run came from the cache, so its CPU figures count "
                         "only the sessions simulated; doc/method.rst gives the cost of each "
                         "cell from an empty cache.")
            lines.append("")
    lines += bench_text(name)
    return "\n".join(lines)


def clear_text(number, datasets):
    """The clear arc in each side state at the reference point, and the spread."""
    lines = _heading(f"{number} Clear", "-")
    lines.append("The clear arc RESET_B to Q is measured in every level of CLK_N and D, "
                 "and the Liberty takes the slowest at each table point. The table gives "
                 "cell_fall and fall_transition of each side state at the RESET_B transition "
                 "of the delay index nearest 0.1 ns and its first load, and the largest "
                 "spread between the side states over the whole table.")
    lines.append("")
    rows = []
    for data in datasets:
        transitions, loads = data["axes"]["delay"]
        i = min(range(len(transitions)), key=lambda k: abs(transitions[k] - 0.1))
        for arc in data["arcs"]:
            if arc["kind"] != "clear":
                continue
            for state in arc["states"]:
                side = ", ".join(f"{pin} = {level}" for pin, level in state["side"].items())
                rows.append([data["corner"]["name"], f"{transitions[i]:g}", side,
                             _ps(state["tables"]["cell_fall"][i][0]),
                             _ps(state["tables"]["fall_transition"][i][0])])
            spreads = [_ps(max(max(state["tables"][kind][a][b] for state in arc["states"])
                               - min(state["tables"][kind][a][b] for state in arc["states"])
                               for a in range(len(transitions)) for b in range(len(loads))))
                       for kind in ("cell_fall", "fall_transition")]
            rows.append([data["corner"]["name"], "all", "largest spread", *spreads])
    lines.append(_table(rows, ["corner", "transition (ns)", "side state", "cell_fall",
                               "fall_transition"]))
    lines.append("")
    return lines


def bench_text(name):
    """Benchmark lines of NAME, from the files that kerf bench wrote."""
    from kerf import bench

    lines = []
    for path in sorted(bench.RESULTS.glob(f"{name}_*.json")):
        try:
            data = json.loads(path.read_text())
            body = bench.table(data)
        except (OSError, ValueError, KeyError) as error:
            raise results.ResultsError(f"{path}: unreadable benchmark: {error}") from None
        lines += [
            f"``{data['command']}`` at commit {data['commit']} set kerf's search beside a plain "
            "bisection that starts ngspice afresh for each step. kerf's "
            "figures are those of every constraint point from an empty cache, with the warm "
            "start (kerf) and as the full search of every point on its own (full), because the "
            "reference points advance with the grid. The bisection ran the four reference "
            "cases to 1 ps twice: on kerf's deck, and with the model library's .lib statement "
            "in its place, as plain characterisers load the models. It printed the following.",
            "",
            "::",
            "",
            *(f"    {line}" if line else "" for line in body.splitlines()),
            "",
        ]
    return lines


# ----------------------------------------------------------------------------
# flops side by side
# ----------------------------------------------------------------------------
_DEVICE = re.compile(r"^sky130_fd_pr__\w*fet", re.I)
# the banner's title after the file name, with the comment lines that continue it
# up to the closing rule
_BANNER = re.compile(r"^\*\s+\S+\.spice\s+(.+?)\s*\n((?:\*(?!\s*-{4,}).*\n)*)", re.M)

# hd site of the area estimates in cells.toml, in um2
HD_SITE = 0.46 * 2.72

FLOP_ROWS = {
    "setup": (("t_cq,min", "tcq_min"), ("failing t_dc", "failing"), ("setup", "value"),
              ("setup 2", "least_tdq_at"), ("gap", "gap")),
    "hold":  (("t_cq,min", "tcq_min"), ("failing t_cd", "failing"), ("hold", "value"),
              ("gap", "gap")),
    "recovery": (("t_cq,min", "tcq_min"), ("failing t_rc", "failing"), ("recovery", "value"),
                 ("gap", "gap")),
}


def transistors(name):
    """MOS devices of NAME, each subcell instance counted by its own devices."""
    text = re.sub(r"\n\+", " ", cells.resolve(name))
    devices = {}
    uses = {}
    current = None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1]
            devices[current] = 0
            uses[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm":
            model = [token for token in tokens if "=" not in token][-1]
            if _DEVICE.match(model):
                devices[current] += 1
            else:
                uses[current].append(model)

    def total(subckt):
        if subckt not in devices:
            raise cells.CellError(f"{name}: subcell {subckt} has no netlist")
        return devices[subckt] + sum(total(used) for used in uses[subckt])

    return total(name)


def _design(cell):
    """Description of the cell from its netlist banner."""
    match = _BANNER.search(cell.netlist.read_text())
    if not match:
        return "n/a"
    more = [line.lstrip("*").strip() for line in match.group(2).splitlines()]
    return " ".join([match.group(1), *more])


def _commit_text(datasets):
    by_commit = {}
    for name, found in datasets.items():
        for data in found:
            names = by_commit.setdefault(data["commit"], [])
            if name not in names:
                names.append(name)
    if len(by_commit) == 1:
        return f"commit {next(iter(by_commit))}"
    parts = [f"{commit} ({', '.join(names)})" for commit, names in sorted(by_commit.items())]
    return "commits " + ", ".join(parts[:-1]) + " and " + parts[-1]


def flops_text(names, datasets):
    """Text of flops.rst; DATASETS maps each name to its results at every corner."""
    library = cells.load()
    title = "Flops at the reference point"
    lines = [title, "=" * len(title), ""]
    joined = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    lines += [
        f"The flops {joined} are set side by side at the reference point of each corner. "
        f"The report is written by ``{FLOPS_COMMAND}`` from the results files that "
        f"``kerf characterise`` wrote at {_commit_text(datasets)}. " + REFERENCE_TEXT["flop"],
        "",
        "The figures are defined as in the report of each cell. Setup is the data-to-clock "
        "time at which t_cq has risen 10% over t_cq,min, setup 2 is the time of least "
        "data-to-Q delay and the gap is setup less the failing time. Hold and its gap are "
        "taken in the same way on the clock-to-data time.",
        "",
    ]

    lines += _heading("1 Cells", "-")
    lines.append("The table gives the design, transistor count and estimated area of each flop. "
                 "A subcell instance counts with the transistors of its own netlist, and the "
                 "area is the estimate of cells.toml.")
    lines.append("")
    rows = []
    for name in names:
        cell = library[name]
        rows.append([name, _design(cell), transistors(name), f"{cell.area:.2f}",
                     f"{cell.area / HD_SITE:.1f}"])
    lines.append(_table(rows, ["cell", "design", "transistors", "area (um2)", "hd sites"]))
    lines.append("")

    kinds = _kinds([data for found in datasets.values() for data in found])
    for number, kind in enumerate(kinds, 2):
        lines += _heading(f"{number} {kind.capitalize()}", "-")
        lines.append(f"The table gives the {kind} figures of each case at both corners, "
                     "with a column for each flop; n/a marks a flop without the arc.")
        lines.append("")
        rows = []
        corners = [data["corner"]["name"] for data in datasets[names[0]]]
        for index, corner in enumerate(corners):
            for case_kind, table, label, _ in CASES:
                if case_kind != kind:
                    continue
                found = [_reference(datasets[name][index], kind, table) for name in names]
                held = [any(arc["kind"] == kind for arc in datasets[name][index]["arcs"])
                        for name in names]
                for figure, key in FLOP_ROWS[kind]:
                    rows.append([corner, label, figure] +
                                [("missing" if has else "n/a") if figures is None
                                 else _ps(figures.get(key)) for figures, has in zip(found, held)])
        lines.append(_table(rows, ["corner", "case", "figure", *names]))
        lines.append("")
    return "\n".join(lines)


def flops(names=FLOPS, root=None, folder=None):
    """Write reports/flops.rst, the flops NAMES side by side at every corner."""
    root = results.RESULTS if root is None else root
    folder = REPORTS if folder is None else folder
    datasets = {name: [results.load(name, corner, root) for corner in kit.corners()]
                for name in names}
    folder.mkdir(parents=True, exist_ok=True)
    return _replace(folder / "flops.rst", flops_text(list(names), datasets))


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------
def _mark(subplot, figures, kind):
    marks = [(figures["value"], "green", kind), (figures["failing"], "red", "failing")]
    if figures.get("least_tdq_at") is not None:
        marks.append((figures["least_tdq_at"], "blue", f"{kind} 2, least t_dq"))
    for x, colour, label in marks:
        subplot.axvline(x * 1e3, color=colour, linestyle="--", label=label)


def _curve_plot(name, data, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    mode = _mode(data)
    corner = data["corner"]["name"]
    rows = 2 if mode == "flop" else 1
    cases = [case for case in CASES if _reference(data, case[0], case[1]) is not None]
    figure, axes = pyplot.subplots(rows, len(cases), figsize=(4 * len(cases), 3.5 * rows),
                                   squeeze=False)
    for column, (kind, table, label, axis) in enumerate(cases):
        figures = _reference(data, kind, table)
        top = axes[0][column]
        top.set_title(f"{label}, {corner}")
        top.set_xlabel(f"{axis} (ps)")
        points = [(x, y) for x, y in figures["curve"] if y is not None]
        x = np.array([point[0] for point in points]) * 1e3
        y = np.array([point[1] for point in points])

        if mode == "latch" and kind == "hold":
            top.plot(x, y * 100.0, "o-", markersize=3)
            top.axhline(DISTURBANCE * 100.0, color="grey", linestyle=":")
            top.set_ylabel("disturbance of Q (% of swing)")
        else:
            delay = "t_dq" if mode == "latch" else "t_cq"
            top.plot(x, y * 1e3, "o-", markersize=3)
            top.axhline((1.0 + PUSHOUT) * _floor(figures) * 1e3, color="grey", linestyle=":")
            top.set_ylabel(f"{delay} (ps)")
            if mode == "latch" and figures.get("least_tdq") is not None:
                top.plot(figures["least_tdq_at"] * 1e3, figures["least_tdq"] * 1e3, "s", color="blue")
        _mark(top, figures, kind)
        top.legend(fontsize=9)

        # data-to-Q delay of a flop, whose least value is setup 2
        if mode == "flop":
            bottom = axes[1][column]
            bottom.plot(x, (x + y * 1e3), "o-", markersize=3)
            bottom.plot(figures["least_tdq_at"] * 1e3, figures["least_tdq"] * 1e3, "s", color="blue")
            _mark(bottom, figures, kind)
            bottom.set_ylabel(f"{axis} + t_cq (ps)")
            bottom.set_xlabel(f"{axis} (ps)")
    return _save(figure, folder / f"{name}_{corner}_curves.png")


def _outcome_text(point, line, plot, vectors, thresholds, vdd):
    time = plot["time"] * 1e9
    clock, data, output = (plot[vector] for vector in vectors)
    try:
        found = constraint.outcome(point, line, time, clock, output, thresholds, vdd, data)
    except MeasureError:
        return "unmeasured"
    if found.disturbance is not None:
        return f"disturbance {found.disturbance:.0%}"
    if not found.latched:
        return "not stored"
    delay = "t_dq" if point.mode == "latch" else "t_cq"
    return f"{delay} {found.tcq * 1e3:.1f} ps"


def _waveform_plot(name, data, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    from kerf import characterise

    cell = cells.get(name)
    corner = kit.corner(data["corner"]["name"])
    thresholds = Thresholds.from_header(data["header"])
    netlists = [cells.write_netlist(name), cells.write_netlist(characterise.LOAD_CELL)]
    runs = []
    plans = []
    for kind, table, label, axis in CASES:
        figures = _reference(data, kind, table)
        if figures is None:
            continue
        arc = next(arc for arc in cell.arcs if arc["kind"] == kind)
        point = constraint.Point(cell.name, corner.name, kind, table, arc["pin"], arc["clock"],
                                 cell.clock["edge"], cell.outputs[0], *characterise.REFERENCE,
                                 True, mode=cell.mode, side=characterise.side_of(arc))
        floor = _floor(figures)
        low = -(sum(characterise.REFERENCE) + floor)
        coarse = np.linspace(figures["t_far"], low, COARSE)
        coarse_fail = max(x for x in coarse if x <= figures["failing"])
        coarse_pass = min(x for x in coarse if x >= figures["passing_at_failure"])
        fine = [x for x, _ in figures["curve"]]
        fine_fail = max(x for x in fine if x <= figures["failing"])
        fine_pass = min(x for x in fine if x >= figures["passing_at_failure"])
        for sweep, x, outcome in (("coarse", coarse_pass, "passing"), ("coarse", coarse_fail, "failing"),
                                  ("fine", fine_pass, "passing"), ("fine", fine_fail, "failing")):
            line = constraint.timeline(point, x, constraint.WINDOW_FACTOR * floor,
                                       thresholds, corner.vdd)
            run_name = f"w{len(runs)}"
            vectors = tuple(f"v({characterise.node(pin)})"
                            for pin in (point.clock, point.pin, point.output))
            runs.append(spice.Run(run_name, line.stop,
                                  characterise.run_sources(point, line, corner.vdd), vectors,
                                  extra=constraint.preset_lines(cell.preset, point, corner.vdd)))
            plans.append((point, label, sweep, outcome, x, axis, line, vectors))
    session = spice.Session("constraint.sp", characterise.fields(cell, corner, cell.outputs[0], netlists),
                            runs, f"{name} waveforms")
    plots = spice.simulate(session)
    figure, axes = pyplot.subplots(len(plans) // 4, 4, figsize=(20, 4 * len(plans) // 4),
                                   squeeze=False)
    for index, (plan, plot) in enumerate(zip(plans, plots)):
        point, label, sweep, outcome, x, axis, line, vectors = plan
        found = _outcome_text(point, line, plot, vectors, thresholds, corner.vdd)
        subplot = axes[index // 4][index % 4]
        time = plot["time"] * 1e12
        for vector in vectors:
            subplot.plot(time, plot[vector], label=vector)
            # 50% crossings of each trace, marked where they fall
            for moment, _ in crossings(time, plot[vector], corner.vdd / 2):
                subplot.plot(moment, corner.vdd / 2, "o", color="black", markersize=4)
        subplot.axhline(corner.vdd / 2, color="grey", linestyle=":", linewidth=0.8)
        subplot.set_xlim((line.edge - 1.0) * 1e3, line.stop * 1e3)
        subplot.set_title(f"{label}: {sweep} {outcome}\n{axis} {x * 1e3:.1f} ps, {found}",
                          fontsize=10)
        subplot.set_xlabel("time (ps)", fontsize=10)
        subplot.set_ylabel("voltage (V)", fontsize=10)
        subplot.tick_params(labelsize=9)
        subplot.legend(fontsize=9)
    return _save(figure, folder / f"{name}_{corner.name}_waveforms.png")


def _save(figure, path):
    from matplotlib import pyplot

    figure.tight_layout()
    figure.savefig(path, dpi=85)
    pyplot.close(figure)
    return path


def write(name, plots=True, root=None, folder=None, plot_folder=None):
    """Write reports/NAME.rst from the results under ROOT, and its plots."""
    root = results.RESULTS if root is None else root
    folder = REPORTS if folder is None else folder
    plot_folder = PLOTS if plot_folder is None else plot_folder
    # a corner without a results file is left out; a garbled file is an error
    datasets = [results.load(name, corner, root) for corner in kit.corners()
                if results.path_of(name, corner, root).exists()]
    if not datasets:
        raise results.ResultsError(f"no results of {name} at any corner under {root}")
    folder.mkdir(parents=True, exist_ok=True)
    target = _replace(folder / f"{name}.rst", text(name, datasets))
    if plots:
        plot_folder.mkdir(parents=True, exist_ok=True)
        for data in datasets:
            if any(_reference(data, kind, table) for kind, table, _, _ in CASES):
                _curve_plot(name, data, plot_folder)
                _waveform_plot(name, data, plot_folder)
    return target
