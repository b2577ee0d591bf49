# --------------------------------------------------------------------------
# function.py  a flop's function and shift register at slow edges
# --------------------------------------------------------------------------
import os
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kerf import cells, characterise, kit, results
from kerf.measure.edges import MeasureError, Thresholds, ramp_points
from kerf.spice import session as spice

# time from one input change to the next, ns
INTERVAL = 9.5

# a Q that ends a window further than SETTLED of the supply from its rail is
# wrong; a Q that must hold and moves more than FLIPPED of it has flipped
SETTLED = 0.1
FLIPPED = 0.5
END_SLACK = 1e-6

# maximum step of both runs, which judge levels and not delays: on a failing
# sample at ss a 10 ps step found the same wrong windows for twice the CPU
STEP = "50p"

# bits shifted through the register, with runs and lone bits of both values
BITS = (0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1)
STAGES = 3


class FunctionError(MeasureError):
    pass


@dataclass(frozen=True)
class Window:
    """Span in which one Q is judged, from an input's ramp to the next one's.
    before and after are the levels Q must hold on entry and at the end; None
    where the flop has not stored a known value yet."""
    node: str
    start: float
    end: float
    before: int | None
    after: int | None

    @property
    def holds(self):
        return self.before is not None and self.before == self.after


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------
def next_state(state, pin, edge):
    """State (clock, data, q) after PIN toggles, for a flop storing on EDGE."""
    clock, data, q = state
    if pin == "clock":
        stores = clock == (1 if edge == "fall" else 0)
        return (1 - clock, data, data if stores else q)
    return (clock, 1 - data, q)


def walk(edge):
    """Toggles from the clock's idle level and D low that take every state of
    clock, D and Q through a change of each input: the first stores D, then each
    step takes an untried toggle, or the shortest way to a state that has one."""
    idle = 1 if edge == "fall" else 0
    state = next_state((idle, 0, None), "clock", edge)
    steps = ["clock"]
    tried = set()
    everything = {((c, d, q), pin) for c in (0, 1) for d in (0, 1) for q in (0, 1)
                  for pin in ("clock", "data")}
    while tried != everything:
        path = _way_to_untried(state, tried, edge)
        for pin in path:
            tried.add((state, pin))
            state = next_state(state, pin, edge)
            steps.append(pin)
    return steps


def _way_to_untried(state, tried, edge):
    queue = deque([(state, [])])
    seen = {state}
    while queue:
        here, path = queue.popleft()
        for pin in ("clock", "data"):
            if (here, pin) not in tried:
                return path + [pin]
        for pin in ("clock", "data"):
            there = next_state(here, pin, edge)
            if there not in seen:
                seen.add(there)
                queue.append((there, path + [pin]))
    raise FunctionError("no untried toggle can be reached")


def pwl(start_level, changes, stop, thresholds, transition, vdd):
    """Corner points of a source at START_LEVEL that ramps to each (time, level)
    of CHANGES, crossing its input threshold at that time."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for time, new in changes:
        if new == level:
            continue
        rising = new > level
        full = thresholds.ramp(transition, rising)
        points += ramp_points(time, full, rising, vdd, thresholds.input_level(rising))
        level = new
    points.append((stop, level * vdd))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise FunctionError("input changes overlap: the interval is shorter than a ramp")
    return points


def ramp_start(time, thresholds, transition, rising):
    full = thresholds.ramp(transition, rising)
    return ramp_points(time, full, rising, 1.0, thresholds.input_level(rising))[0][0]


@dataclass
class Stimulus:
    sources: dict
    windows: list
    stop: float


def function_stimulus(cell, thresholds, transition, vdd):
    """The flop alone, through every state, one input change every INTERVAL."""
    edge = cell.clock["edge"]
    idle = 1 if edge == "fall" else 0
    steps = walk(edge)
    times = [INTERVAL * (k + 1) for k in range(len(steps))]
    stop = times[-1] + INTERVAL

    # states before and after each step, and where each step's ramp starts
    states = [(idle, 0, None)]
    for pin in steps:
        states.append(next_state(states[-1], pin, edge))
    starts = []
    for k, (pin, time) in enumerate(zip(steps, times)):
        which = 0 if pin == "clock" else 1
        starts.append(ramp_start(time, thresholds, transition,
                                 states[k + 1][which] > states[k][which]))
    ends = starts[1:] + [stop]
    windows = [Window(node(cell.outputs[0]), start, end, states[k][2], states[k + 1][2])
               for k, (start, end) in enumerate(zip(starts, ends))]

    clock_changes = [(time, states[k + 1][0]) for k, (pin, time) in enumerate(zip(steps, times))
                     if pin == "clock"]
    data_changes = [(time, states[k + 1][1]) for k, (pin, time) in enumerate(zip(steps, times))
                    if pin == "data"]
    sources = {characterise.source(cell.clock["pin"]):
               pwl(idle, clock_changes, stop, thresholds, transition, vdd),
               characterise.source(data_pin(cell)):
               pwl(0, data_changes, stop, thresholds, transition, vdd)}
    sources.update(side_sources(cell, stop, vdd))
    return Stimulus(sources, windows, stop)


def shift_stimulus(cell, thresholds, transition, vdd, bits=BITS, stages=STAGES):
    """STAGES flops in a chain. The input of the driving inverter changes in the
    middle of the phase after each active edge, so the first flop stores BITS in
    turn, and each later one the bit of the edge before."""
    edge = cell.clock["edge"]
    idle = 1 if edge == "fall" else 0
    edges = len(bits) + stages - 1
    clock_times = [INTERVAL * (k + 1) for k in range(2 * edges)]
    stop = clock_times[-1] + INTERVAL
    clock_changes = [(time, 1 - idle if k % 2 == 0 else idle) for k, time in enumerate(clock_times)]

    # the inverter's input is the complement of the bit that the next edge stores
    changes = [(clock_times[2 * n] + 0.5 * INTERVAL, 1 - bits[n + 1])
               for n in range(len(bits) - 1)]
    sources = {characterise.source(cell.clock["pin"]):
               pwl(idle, clock_changes, stop, thresholds, transition, vdd),
               "v_in": pwl(1 - bits[0], changes, stop, thresholds, transition, vdd)}
    sources.update(side_sources(cell, stop, vdd))

    def stored(n, stage):
        if n < stage:
            return None
        return bits[min(n - stage, len(bits) - 1)]

    windows = []
    for stage in range(stages):
        for k, time in enumerate(clock_times):
            rising = clock_changes[k][1] == 1
            start = ramp_start(time, thresholds, transition, rising)
            end = (ramp_start(clock_times[k + 1], thresholds, transition, not rising)
                   if k + 1 < len(clock_times) else stop)
            active = k // 2 if k % 2 == 0 else None
            before = stored(k // 2 - 1 if k % 2 == 0 else k // 2, stage)
            after = stored(active, stage) if active is not None else before
            windows.append(Window(f"q{stage + 1}", start, end, before, after))
    return Stimulus(sources, windows, stop)


def data_pin(cell):
    pin = cell.ff.get("next_state", "")
    if pin not in cell.inputs:
        raise FunctionError(f"{cell.name}: the function run needs a flop whose next_state "
                            f"is one input pin, not {pin!r}")
    return pin


def side_pins(cell):
    """Inputs other than clock and D, at the levels the cell's edge arc holds them."""
    arc = next((arc for arc in cell.arcs if arc["kind"] == "edge"), None)
    if arc is None:
        raise FunctionError(f"{cell.name}: no edge arc")
    side = arc.get("side", {})
    others = [pin for pin in cell.inputs if pin not in (cell.clock["pin"], data_pin(cell))]
    missing = [pin for pin in others if pin not in side]
    if missing:
        raise FunctionError(f"{cell.name}: no side level for {', '.join(missing)}")
    return {pin: side[pin] for pin in others}


def side_sources(cell, stop, vdd):
    return {characterise.source(pin): [(0.0, level * vdd), (stop, level * vdd)]
            for pin, level in side_pins(cell).items()}


def node(pin):
    return characterise.node(pin)


# ----------------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------------
@dataclass
class Verdict:
    errors: int
    bump: float
    lines: list


def judge(time, waves, windows, vdd):
    """Wrong windows and the largest move of a holding Q, as a share of VDD.

    TIME in ns; WAVES maps each window's node to its voltages. A window is wrong
    where Q ends it further than SETTLED from its rail, or where Q must hold and
    moves more than FLIPPED from its rail."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) < 0):
        raise FunctionError("time does not rise")
    errors = 0
    bump = 0.0
    lines = []
    judged = 0
    for window in windows:
        if window.after is None:
            continue
        if window.node not in waves:
            raise FunctionError(f"no waveform of {window.node}")
        wave = np.asarray(waves[window.node], dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise FunctionError(f"waveform of {window.node} is not one finite value a time point")
        # ngspice may end a run a rounding short of its stop time
        if (window.start < time[0] or window.end > time[-1] * (1 + END_SLACK)
                or window.end <= window.start):
            raise FunctionError(f"window {window.start:.3f} to {window.end:.3f} ns of "
                                f"{window.node} lies outside the run")
        rail = window.after * vdd
        end = float(np.interp(min(window.end, time[-1]), time, wave))
        wrong = abs(end - rail) > SETTLED * vdd
        if window.holds:
            inside = (time >= window.start) & (time <= window.end)
            span = np.concatenate([wave[inside], np.interp([window.start, window.end], time, wave)])
            moved = float(np.max(np.abs(span - rail))) / vdd
            bump = max(bump, moved)
            if moved > FLIPPED:
                wrong = True
        if wrong:
            errors += 1
            lines.append(f"{window.node} from {window.start:.3f} to {window.end:.3f} ns "
                         f"{'holds' if window.holds else 'stores'} {window.after} and ends at "
                         f"{end:.3f} V")
        judged += 1
    if not judged:
        raise FunctionError("no window with a known Q")
    return Verdict(errors, bump, lines)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def stage_lines(cell, stages=STAGES):
    """Instance lines of the register; stage k takes d(k) and drives q(k)."""
    lines = []
    for stage in range(1, stages + 1):
        nodes = {cell.clock["pin"]: node(cell.clock["pin"]),
                 data_pin(cell): "d1" if stage == 1 else f"q{stage - 1}",
                 cell.outputs[0]: f"q{stage}"}
        supply = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
        ports = " ".join(nodes.get(pin) or supply.get(pin) or node(pin) for pin in cell.ports)
        lines.append(f"xff{stage} {ports} {cell.name}")
    return "\n".join(lines)


def deck_fields(cell, corner, netlists, header=None):
    found = characterise.fields(cell, corner, cell.outputs[0], netlists)
    found.pop("preset")
    found.pop("load")
    if header:
        found["header"] = header
    found["stages"] = stage_lines(cell)
    return found


def shift_sources(cell, vdd):
    lines = [f"{characterise.source(cell.clock['pin'])} {node(cell.clock['pin'])} 0 "
             f"pwl(0 {vdd:g} 1n {vdd:g})", "v_in in 0 pwl(0 0 1n 0)"]
    lines += [f"{characterise.source(pin)} {node(pin)} 0 pwl(0 {level * vdd:g} 1n {level * vdd:g})"
              for pin, level in side_pins(cell).items()]
    return "\n".join(lines)


def run(cell_name, corner_name=None, jobs=None, out=print):
    """Both runs of one cell at one corner; prints their figures."""
    cell = cells.get(cell_name)
    if not cell.ff:
        raise FunctionError(f"{cell_name} is not a flop")
    corner_name = corner_name or os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise FunctionError("no corner: give --corner or run under signoff")
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    transition = results.load(cell_name, corner_name)["axes"]["delay"][0][-1]

    load = cells.write_netlist(characterise.LOAD_CELL)
    if os.environ.get("SIGNOFF_HEADER"):
        netlists = [Path(os.environ["SIGNOFF_NETLIST"]), load]
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
    else:
        netlists = [cells.write_netlist(cell_name), load]
        header = None
    fields = deck_fields(cell, corner, netlists, header)

    alone = function_stimulus(cell, thresholds, transition, vdd)
    chain = shift_stimulus(cell, thresholds, transition, vdd)
    output = node(cell.outputs[0])
    clock = node(cell.clock["pin"])
    function_save = (f"v({clock})", f"v({node(data_pin(cell))})", f"v({output})")
    shift_save = (f"v({clock})", "v(d1)", *(f"v(q{k + 1})" for k in range(STAGES)))
    function_run = spice.Run("function", alone.stop, alone.sources, function_save, step=STEP)
    shift_run = spice.Run("shift", chain.stop, chain.sources, shift_save, step=STEP)
    shift_fields = dict(fields, sources=shift_sources(cell, vdd))
    sessions = [spice.Session("function.sp", fields, [function_run], f"{cell_name} function"),
                spice.Session("shift.sp", shift_fields, [shift_run], f"{cell_name} shift")]
    plots = [found[0] for found in spice.simulate_all(sessions, cache=False, jobs=jobs)]

    figures = {}
    for name, stimulus, plot in (("function", alone, plots[0]), ("shift", chain, plots[1])):
        nodes = {window.node for window in stimulus.windows}
        waves = {each: plot[f"v({each})"] for each in nodes}
        verdict = judge(plot["time"] * 1e9, waves, stimulus.windows, vdd)
        for line in verdict.lines:
            out(f"{cell_name} {corner_name} {name}: {line}")
        figures[f"{name}_errors"] = verdict.errors
        figures[f"{name}_bump"] = verdict.bump
    for name, value in figures.items():
        out(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figures
