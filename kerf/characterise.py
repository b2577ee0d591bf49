# --------------------------------------------------------------------------
# characterise.py  tables and constraint searches of one cell and corner
# --------------------------------------------------------------------------
import dataclasses
import itertools
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kerf import cells, histories, kit, results
from kerf.measure import constraint, solver, tables
from kerf.measure.edges import MeasureError, Thresholds
from kerf.spice import session as spice

LOAD_CELL = "kerf__inv_1"


# ----------------------------------------------------------------------------
# deck fields
# ----------------------------------------------------------------------------
def node(pin):
    return pin.lower()


def source(pin):
    return f"v_{pin.lower()}"


def header_text(corner):
    return (f"* {corner.process} section of {kit.model_library()}\n"
            f"{kit.model_section(corner.process)}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}")


def ports(cell):
    supply = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    return " ".join(supply.get(pin, node(pin)) for pin in cell.ports)


def source_lines(cell, levels, vdd):
    lines = []
    for pin in cell.inputs:
        value = levels.get(pin, 0) * vdd
        lines.append(f"{source(pin)} {node(pin)} 0 pwl(0 {value:g} 1n {value:g})")
    return "\n".join(lines)


def fields(cell, corner, output, netlists, levels=None, load=0.0):
    """Deck fields; the preset lines serve the constraint template alone."""
    return {
        "cell": cell.name,
        "corner": corner.name,
        "header": header_text(corner),
        "netlist": "\n".join(f'.include "{path}"' for path in netlists),
        "vdd": f"{corner.vdd:g}",
        "sources": source_lines(cell, levels or {}, corner.vdd),
        "ports": ports(cell),
        "output": node(output),
        "load": f"{load:g}p",
        "preset": constraint.preset_deck(cell.preset),
    }


def run_sources(form, line, vdd):
    """Sources of one constraint run: the clock and the constrained pin move, and
    every side input of the point holds its level."""
    sources = {source(form.clock): line.clock, source(form.pin): line.data}
    for pin, level in form.side:
        sources[source(pin)] = [(0.0, level * vdd), (line.stop, level * vdd)]
    return sources


def sessions_of(runs, template, deck_fields, label, jobs, minimum=spice.MINIMUM_RUNS):
    return [spice.Session(template, deck_fields, chunk, f"{label} {i}")
            for i, chunk in enumerate(spice.split(runs, jobs, minimum))]


def _plots_by_name(sessions, plots):
    found = {}
    for session, session_plots in zip(sessions, plots):
        for run, plot in zip(session.runs, session_plots):
            found[run.name] = plot
    return found


# ----------------------------------------------------------------------------
# delay and transition tables
# ----------------------------------------------------------------------------
def delay_tables(cell, arc, corner, thresholds, axes, netlists, jobs, tally=None):
    transitions, loads = axes
    vdd = corner.vdd
    output = arc["to"]
    related = arc["from"]
    runs = []
    plans = {}
    for (i, transition), (j, load) in itertools.product(enumerate(transitions), enumerate(loads)):
        if arc["kind"] == "edge" and cell.latch:
            sources, edges, stop = tables.opening_stimulus(cell, arc, transition, load,
                                                           thresholds, vdd)
            rising_input = [cell.edge_of(arc) == "rise"] * len(edges)
        elif arc["kind"] == "edge":
            sources, edges, stop = tables.edge_stimulus(cell, arc, transition, load, thresholds, vdd)
            falling_clock = cell.clock["edge"] == "fall"
            rising_input = [not falling_clock] * len(edges)
        else:
            sources, edges, stop = tables.combinational_stimulus(cell, arc, transition, load,
                                                                 thresholds, vdd)
            rising_input = [True, False]
        name = f"d{i}_{j}"
        runs.append(spice.Run(name, stop, {source(pin): points for pin, points in sources.items()},
                              (f"v({node(related)})", f"v({node(output)})"),
                              step=tables.STEP, extra=[f"alter cload = {load:g}p"]))
        plans[name] = (i, j, edges, rising_input, transition)

    deck_fields = fields(cell, corner, output, netlists, levels=arc.get("side"), load=loads[0])
    sessions = sessions_of(runs, "arc.sp", deck_fields, f"{cell.name} {related}->{output}", jobs)
    plots = _plots_by_name(sessions, spice.simulate_all(sessions, jobs=jobs, tally=tally))

    shape = (len(transitions), len(loads))
    found = {name: np.full(shape, np.nan) for name in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for name, (i, j, edges, rising_input, transition) in plans.items():
        plot = plots[name]
        time = plot["time"] * 1e9
        try:
            values = tables.measure_delays(time, plot[f"v({node(related)})"],
                                           plot[f"v({node(output)})"], edges, rising_input,
                                           transition, thresholds, vdd)
        except MeasureError as error:
            raise MeasureError(f"{cell.name} {related}->{output} at {corner.name}, transition "
                               f"{transition:g} ns, load {loads[j]:g} pF: {error}") from None
        for key, value in values.items():
            found[key][i, j] = value
    return {key: value.tolist() for key, value in found.items()}


def side_states(cell, arc):
    """Every level of the inputs other than a clear arc's pin, in pin order."""
    others = [pin for pin in cell.inputs if pin != arc["from"]]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def clear_tables(cell, arc, corner, thresholds, axes, netlists, jobs, tally=None):
    """cell_fall and fall_transition of the clear arc in each side state of the
    other inputs, each state's tables kept."""
    transitions, loads = axes
    vdd = corner.vdd
    output, related = arc["to"], arc["from"]
    runs = []
    plans = {}
    states = side_states(cell, arc)
    for k, side in enumerate(states):
        for (i, transition), (j, load) in itertools.product(enumerate(transitions),
                                                            enumerate(loads)):
            sources, edges, stop = tables.clear_stimulus(cell, arc, side, transition, load,
                                                         thresholds, vdd)
            name = f"c{k}_{i}_{j}"
            runs.append(spice.Run(name, stop,
                                  {source(pin): points for pin, points in sources.items()},
                                  (f"v({node(related)})", f"v({node(output)})"),
                                  step=tables.STEP, extra=[f"alter cload = {load:g}p"]))
            plans[name] = (k, i, j, edges, transition)

    deck_fields = fields(cell, corner, output, netlists, load=loads[0])
    sessions = sessions_of(runs, "arc.sp", deck_fields, f"{cell.name} {related}->{output} clear",
                           jobs)
    plots = _plots_by_name(sessions, spice.simulate_all(sessions, jobs=jobs, tally=tally))

    shape = (len(transitions), len(loads))
    found = [{name: np.full(shape, np.nan) for name in CLEAR_TABLES} for _ in states]
    falling = not cell.clear_level
    for name, (k, i, j, edges, transition) in plans.items():
        plot = plots[name]
        try:
            values = tables.measure_delays(plot["time"] * 1e9, plot[f"v({node(related)})"],
                                           plot[f"v({node(output)})"], edges,
                                           [not falling], transition, thresholds, vdd)
        except MeasureError as error:
            state = ", ".join(f"{pin} = {level}" for pin, level in states[k].items())
            raise MeasureError(f"{cell.name} {related}->{output} clear at {corner.name}, "
                               f"{state}, transition {transition:g} ns, load {loads[j]:g} pF: "
                               f"{error}") from None
        for key in CLEAR_TABLES:
            found[k][key][i, j] = values[key]
    return [{"side": side, "tables": {key: value.tolist() for key, value in tables_.items()}}
            for side, tables_ in zip(states, found)]


CLEAR_TABLES = ("cell_fall", "fall_transition")


# ----------------------------------------------------------------------------
# pin capacitance
# ----------------------------------------------------------------------------
def input_levels(cell, pin):
    """Static levels of the other inputs while PIN's charge is measured.

    The clock idles at its inactive level, so the master or latch is open to
    D, a clear pin at its inactive level, and a gate input sees its arc's side
    levels, so the output switches.
    """
    levels = {}
    if cell.clock:
        levels[cell.clock["pin"]] = 1 if cell.clock["edge"] == "fall" else 0
    if cell.clear:
        levels[cell.clear_pin] = 1 - cell.clear_level
    for arc in cell.arcs_of("combinational"):
        if arc["from"] == pin:
            levels.update(arc.get("side", {}))
            break
    levels.pop(pin, None)
    return levels


def capacitances(cell, corner, thresholds, axes, netlists, jobs, tally=None):
    vdd = corner.vdd
    output = cell.outputs[0]
    groups = {}
    for pin in cell.inputs:
        points, window, stop = tables.capacitance_stimulus(tables.REFERENCE_TRANSITION,
                                                           thresholds, vdd)
        name = f"c_{pin.lower()}"
        run = spice.Run(name, stop, {source(pin): points},
                        (f"v({node(pin)})", f"i({source(pin)})"), step=tables.STEP)
        levels = input_levels(cell, pin)
        groups.setdefault(tuple(sorted(levels.items())), []).append((run, pin, window))
    deck_sessions = []
    windows = {}
    for levels, members in groups.items():
        deck_fields = fields(cell, corner, output, netlists, levels=dict(levels), load=axes[1][0])
        deck_sessions += sessions_of([run for run, _, _ in members], "arc.sp", deck_fields,
                                     f"{cell.name} capacitance", jobs)
        windows.update({run.name: (pin, window) for run, pin, window in members})
    plots = _plots_by_name(deck_sessions, spice.simulate_all(deck_sessions, jobs=jobs,
                                                             tally=tally))
    found = {}
    for name, (pin, window) in windows.items():
        plot = plots[name]
        found[pin] = tables.charge_capacitance(plot["time"] * 1e9, plot[f"i({source(pin)})"],
                                               window, vdd)
    return {pin: found[pin] for pin in cell.inputs}


# ----------------------------------------------------------------------------
# constraint searches
# ----------------------------------------------------------------------------
REFERENCE = (0.1, 0.1)


def delay_index(axes):
    """The kit's delay index with the midpoint of every interval added.

    On the kit's own 7 by 7 index, kerf__inv_1's tt cell_fall missed the
    midpoint of its last transition interval (1.075 ns, 0.91 fF) by 4.2 ps.
    """
    dense = []
    for axis in axes:
        values = [axis[0]]
        for low, high in zip(axis, axis[1:]):
            values += [float(f"{(low + high) / 2:.7g}"), high]
        dense.append(values)
    return dense


# points added to the kit's 3 by 3 setup_falling index on both axes, where the
# off-grid bound or its survey missed between its points
ADDED_CONSTRAINT_INDEX = (0.05, 0.1, 0.175, 0.25, 0.375, 0.75, 1.0)


def constraint_index(axes):
    """The kit's constraint index with the added points, on both axes."""
    return [sorted(set(axis) | set(ADDED_CONSTRAINT_INDEX)) for axis in axes]


def kind_histories(names, kind):
    """The histories of NAMES that KIND of constraint takes. NAMES is a list for
    every kind, or maps each kind to its own list (a kind it lacks keeps the preset
    start)."""
    found = names.get(kind, ["preset"]) if isinstance(names, dict) else names
    return [name for name in found if name in constraint.KIND_HISTORIES[kind]]


def with_histories(points, names):
    """POINTS, then each of them again under every history of NAMES but the preset
    that its kind of constraint takes (kind_histories)."""
    extra = [dataclasses.replace(point, history=name) for name in constraint.HISTORIES
             if name != "preset" for point in points
             if name in kind_histories(names, point.kind)]
    return points + extra


def fold_histories(points, found):
    """Preset points and their figures, each holding the figures of its other
    histories under "histories", without their curves."""
    preset = {}
    for point, figures in zip(points, found):
        if point.history == "preset":
            preset[point] = figures
    for point, figures in zip(points, found):
        if point.history != "preset":
            entry = {key: value for key, value in figures.items() if key != "curve"}
            preset[dataclasses.replace(point, history="preset")].setdefault(
                "histories", {})[point.history] = entry
    return list(preset), list(preset.values())


def constraint_points(cell, corner, axes):
    """Every grid point of every constraint table, then the reference point of each."""
    points = []
    output = cell.outputs[0]
    for arc in cell.arcs:
        if arc["kind"] not in constraint.CONSTRAINT_KINDS:
            continue
        grid = list(itertools.product(*cells.arc_axes(arc, axes)))
        for table in constraint.KIND_TABLES[arc["kind"]]:
            marks = [False] * len(grid) + [True]
            for (clock_transition, data_transition), reference in zip(grid + [REFERENCE], marks):
                points.append(constraint.Point(
                    cell.name, corner.name, arc["kind"], table, arc["pin"], arc["clock"],
                    cell.clock["edge"], output, clock_transition, data_transition, reference,
                    cell.mode, side=side_of(arc)))
    return points


def side_of(arc):
    """(pin, level) of the inputs that a constraint arc holds, in pin order."""
    return tuple(sorted(arc.get("side", {}).items()))


far_form = solver.far_form



def search_points(cell, corner, points, thresholds, netlists, jobs, progress=None, tally=None,
                  steps=(spice.MAX_STEP, spice.DECISIVE_STEP), warm_start=True, tallies=None):
    """Results of the searches of POINTS, and the rounds they took.

    STEPS holds the maximum step of the sweeps and bisection and that of the
    decisive runs; with no decisive step the figures come from the sweep step.
    With WARM_START, grid points start from their solved neighbours (kerf/measure
    /solver.py). TALLIES maps "sweep" and "decisive" to counters of the runs at
    each step.
    """
    vdd = corner.vdd
    if points and not cell.preset:
        raise MeasureError(f"{cell.name}: cells.toml names no preset nodes, so its constraint "
                           "runs have no starting state")
    sweep_step, decisive_step = steps
    deck_fields = fields(cell, corner, cell.outputs[0], netlists)
    tallies = tallies or {}
    rounds = [0]

    def step_of(decisive, retry):
        step = decisive_step if decisive else sweep_step
        return spice.finer(step) if retry else step

    def simulate(requests, retry=False):
        rounds[0] += 1
        runs = {False: [], True: []}
        lines = {}
        for request in requests:
            form = request.form
            line = constraint.timeline(form, request.x, request.window, thresholds, vdd)
            name = f"r{len(lines)}"
            runs[request.decisive].append(spice.Run(
                name, line.stop, run_sources(form, line, vdd),
                (f"v({node(form.clock)})", f"v({node(form.pin)})", f"v({node(form.output)})"),
                step=step_of(request.decisive, retry),
                extra=constraint.preset_lines(cell.preset, form, vdd)))
            lines[name] = (request, line)
        sessions = []
        for decisive, step_runs in runs.items():
            kind = "decisive" if decisive else "sweep"
            step = step_of(decisive, retry)
            minimum = spice.MINIMUM_DECISIVE_RUNS if decisive else spice.MINIMUM_RUNS
            for session in sessions_of(step_runs, "constraint.sp", deck_fields,
                                       f"{cell.name} {corner.name} round {rounds[0]} at {step}",
                                       jobs, minimum):
                session.tallies = [tallies[kind]] if kind in tallies else []
                session.stalls = True
                sessions.append(session)
        plots = _plots_by_name(sessions, spice.simulate_all(sessions, jobs=jobs, tally=tally))
        outcomes = {}
        stalled = []
        for name, (request, line) in lines.items():
            form, plot = request.form, plots[name]
            if plot is None:
                stalled.append(request)
                outcomes[request] = MeasureError(
                    f"{form.label}: the run at {request.x:.6f} ns stalls (timestep too small) "
                    f"at the maximum step and at {spice.STALL_STEP:g} of it")
                continue
            try:
                outcomes[request] = constraint.outcome(
                    form, line, plot["time"] * 1e9, plot[f"v({node(form.clock)})"],
                    plot[f"v({node(form.output)})"], thresholds, vdd, plot[f"v({node(form.pin)})"])
            except MeasureError as error:
                outcomes[request] = error

        # a stalled run is simulated again once at a slightly finer step
        if stalled and not retry:
            outcomes.update(simulate(stalled, retry=True))
        return outcomes

    return solver.solve(points, simulate, confirm=decisive_step is not None,
                        warm_start=warm_start, progress=progress,
                        far_start=lambda point: constraint.far_start(point, thresholds))


def constraint_arcs(cell, points, found, axes):
    """Setup and hold arcs with a grid of figures a table, and the reference point."""
    arcs = []
    for arc in cell.arcs:
        if arc["kind"] not in constraint.CONSTRAINT_KINDS:
            continue
        entry = dict(arc, edge=cell.clock["edge"], mode=cell.mode, tables={}, reference={})
        entry.pop("added_index", None)
        own = cells.arc_axes(arc, axes)
        if own != axes:
            entry["axes"] = own
        for table in constraint.KIND_TABLES[arc["kind"]]:
            grid = [[None] * len(own[1]) for _ in own[0]]
            for point, figures in zip(points, found):
                if (point.kind, point.pin, point.table) != (arc["kind"], arc["pin"], table):
                    continue
                if point.reference:
                    entry["reference"][table] = dict(figures, clock_transition=REFERENCE[0],
                                                     data_transition=REFERENCE[1])
                    continue
                i = own[0].index(point.clock_transition)
                j = own[1].index(point.data_transition)
                grid[i][j] = figures
            entry["tables"][table] = grid
        arcs.append(entry)
    return arcs


# ----------------------------------------------------------------------------
# one cell at one corner
# ----------------------------------------------------------------------------
def characterise(name, corner_name, jobs=None, progress=None):
    cell = cells.get(name)
    corner = kit.corner(corner_name)
    header = kit.read_header(kit.kit_liberty())
    thresholds = Thresholds.from_header(header)
    delay_axes = delay_index(kit.delay_axes())
    constraint_axes = constraint_index(kit.constraint_axes())
    jobs = jobs or spice.workers()
    netlists = [cells.write_netlist(name)]
    if name != LOAD_CELL:
        netlists.append(cells.write_netlist(LOAD_CELL))

    started = time.time()
    side = spice.Counter()
    searches = spice.Counter()

    # delay tables and pin capacitance run beside the constraint rounds
    def tables_and_capacitance():
        found = []
        for arc in cell.arcs:
            if arc["kind"] in ("edge", "combinational"):
                entry = dict(arc)
                entry["tables"] = delay_tables(cell, arc, corner, thresholds, delay_axes,
                                               netlists, jobs, side)
                found.append(entry)
            elif arc["kind"] == "clear":
                found.append(dict(arc, states=clear_tables(cell, arc, corner, thresholds,
                                                           delay_axes, netlists, jobs, side)))
        return found, capacitances(cell, corner, thresholds, delay_axes, netlists, jobs, side)

    by_kind = histories.histories_of(name, corner_name) if cell.sequential else {}
    points = with_histories(constraint_points(cell, corner, constraint_axes),
                            by_kind or ["preset"])
    split = {"sweep": spice.Counter(), "decisive": spice.Counter()}
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(tables_and_capacitance)
        found, rounds = search_points(cell, corner, points, thresholds, netlists, jobs, progress,
                                      searches, tallies=split)
        arcs, capacitance = pending.result()
    searched = len(points)
    kinds = search_budget(found, split)
    points, found = fold_histories(points, found)
    arcs += constraint_arcs(cell, points, found, constraint_axes)
    tables = side.snapshot()
    constraints = searches.snapshot()

    return results.make(
        cell=cell.name, corner=corner, header=header,
        axes={"delay": delay_axes, "constraint": constraint_axes},
        arcs=arcs, capacitance=capacitance,
        budget={
            "workers": jobs,
            "wall_seconds": round(time.time() - started, 1),
            "cpu_seconds": round(tables["cpu"] + constraints["cpu"], 1),
            "sessions": tables["sessions"] + constraints["sessions"],
            "simulated_sessions": tables["simulated"] + constraints["simulated"],
            "transients": tables["transients"] + constraints["transients"],
            "constraint_points": len(points),
            **history_budget(by_kind),
            "constraint_searches": searched,
            "constraint_rounds": rounds,
            "constraint_sessions": constraints["simulated"],
            "constraint_transients": constraints["transients"],
            "constraint_cpu_seconds": round(constraints["cpu"], 1),
            **kinds,
        })


def history_budget(by_kind):
    """The histories that the constraint points were searched under, and where the
    kinds of constraint were given different ones, those of each kind."""
    if not by_kind:
        return {"histories": ["preset"]}
    found = {"histories": histories.union(by_kind)}
    if len({tuple(names) for names in by_kind.values()}) > 1:
        found["history_kinds"] = by_kind
    return found


def search_budget(found, split):
    """CPU-seconds and transients of the sweep-step and the decisive runs, and how
    many points ran the warm and the full search, the full ones by cause."""
    budget = {}
    for kind, counter in split.items():
        counts = counter.snapshot()
        budget[f"{kind}_cpu_seconds"] = round(counts["cpu"], 1)
        budget[f"{kind}_transients"] = counts["transients"]
    searches = {}
    causes = {}
    for figures in found:
        searches[figures.get("search", "full")] = searches.get(figures.get("search", "full"), 0) + 1
        cause = figures.get("cause")
        if figures.get("search") == "full" and cause:
            causes[cause] = causes.get(cause, 0) + 1
    budget["searches"] = dict(sorted(searches.items()))
    budget["full_search_causes"] = dict(sorted(causes.items()))
    return budget


def characterise_point(name, corner_name, spec, jobs=None, root=None):
    """Search one grid point again and write it into the results file."""
    try:
        kind, table, clock_text, data_text = spec.split(":")
        clock_transition, data_transition = float(clock_text), float(data_text)
    except ValueError:
        raise MeasureError(f"--point {spec!r} is not KIND:TABLE:CLOCK:DATA") from None
    cell = cells.get(name)
    corner = kit.corner(corner_name)
    data = results.load(name, corner_name, root or results.RESULTS)
    arc = next((arc for arc in data["arcs"] if arc["kind"] == kind), None)
    if arc is None or table not in arc.get("tables", {}):
        raise MeasureError(f"{name} has no {kind} {table} table")
    axes = arc.get("axes", data["axes"]["constraint"])
    if clock_transition not in axes[0] or data_transition not in axes[1]:
        raise MeasureError(f"--point {spec!r} is not on the constraint index {axes}")
    point = constraint.Point(cell.name, corner.name, kind, table, arc["pin"], arc["clock"],
                             cell.clock["edge"], cell.outputs[0], clock_transition,
                             data_transition, mode=cell.mode,
                             side=side_of(next(entry for entry in cell.arcs
                                               if entry["kind"] == kind)))
    thresholds = Thresholds.from_header(data["header"])
    netlists = [cells.write_netlist(name), cells.write_netlist(LOAD_CELL)]
    budget = data["budget"]
    points = with_histories([point], budget.get("history_kinds", budget.get("histories",
                                                                            ["preset"])))
    found, _ = search_points(cell, corner, points, thresholds, netlists, jobs or spice.workers(),
                             warm_start=False)
    _, found = fold_histories(points, found)
    arc["tables"][table][axes[0].index(clock_transition)][axes[1].index(data_transition)] = found[0]
    return data


# ----------------------------------------------------------------------------
# starting histories
# ----------------------------------------------------------------------------
def compared_points(cell, corner, axes):
    """Every constraint table at the reference point and the grid's four corners,
    under each history."""
    transitions = [REFERENCE] + list(itertools.product((axes[0][0], axes[0][-1]),
                                                       (axes[1][0], axes[1][-1])))
    points = []
    for arc in cell.arcs:
        if arc["kind"] not in constraint.CONSTRAINT_KINDS:
            continue
        for table in constraint.KIND_TABLES[arc["kind"]]:
            for clock_transition, data_transition in transitions:
                for name in constraint.KIND_HISTORIES[arc["kind"]]:
                    points.append(constraint.Point(
                        cell.name, corner.name, arc["kind"], table, arc["pin"], arc["clock"],
                        cell.clock["edge"], cell.outputs[0], clock_transition,
                        data_transition, mode=cell.mode, history=name, side=side_of(arc)))
    return points


def compare_histories(name, corner_name, jobs=None, progress=None):
    """t_cq,min and the constraint of the compared points under each history."""
    cell = cells.get(name)
    corner = kit.corner(corner_name)
    if not cell.sequential:
        raise histories.HistoryError(f"{name} is not a flop or latch")
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    axes = constraint_index(kit.constraint_axes())
    netlists = [cells.write_netlist(name), cells.write_netlist(LOAD_CELL)]
    points = compared_points(cell, corner, axes)
    tally = spice.Counter()
    found, _ = search_points(cell, corner, points, thresholds, netlists,
                             jobs or spice.workers(), progress, tally, warm_start=False)

    grouped = {}
    for point, figures in zip(points, found):
        key = dataclasses.replace(point, history="preset")
        entry = {item: value for item, value in figures.items() if item != "curve"}
        grouped.setdefault(key, {})[point.history] = entry
    compared = [{"kind": key.kind, "table": key.table,
                 "clock_transition": key.clock_transition, "data_transition": key.data_transition,
                 "figures": by_history, "moves": histories.moves(by_history, key.kind)}
                for key, by_history in grouped.items()]
    counts = tally.snapshot()
    return histories.summary(compared, cell.name, corner.name,
                             {"cpu_seconds": round(counts["cpu"], 1),
                              "transients": counts["transients"], "searches": len(points)})

