# --------------------------------------------------------------------------
# constraint.py  stimulus and outcome of setup and hold runs
# --------------------------------------------------------------------------
from dataclasses import dataclass

from kerf.measure.edges import MeasureError, crossing, crossings, ramp_points, value_at
from kerf.measure.search import FAR_START, Outcome

SETTLE = 0.3

# storage nodes are held at the starting state until RELEASE, and no source
# moves before START
RELEASE = 0.02
START = 0.05
FAR_WINDOW = 4.0
LATCH_BAND = 0.10
WINDOW_FACTOR = 4.0

# starting histories: the preset storage nodes alone, or a clock cycle before the
# measured edge that stores the opposite value, with D steady in the open phase
# or toggled there; a recovery run's pin is pulsed from the stored value instead
HISTORIES = ("preset", "cycle", "toggled", "pulse")
KIND_HISTORIES = {
    "setup": ("preset", "cycle", "toggled"),
    "hold": ("preset", "cycle", "toggled"),
    "recovery": ("preset", "pulse"),
}

# starts of the offgrid bench's own that characterisation does not search under:
# a reset held from the operating point, which must clear a preset 1 by itself
BENCH_HISTORIES = {"recovery": ("held",)}
HISTORY_PERIOD = 4.0
HISTORY_GAP = 1.0

# value stored at the edge, by constraint group and table; recovery releases the
# clear pin (rising) before the active edge, which then stores 1 from D
STORED = {
    ("setup", "rise_constraint"): 1,
    ("setup", "fall_constraint"): 0,
    ("hold", "rise_constraint"): 0,
    ("hold", "fall_constraint"): 1,
    ("recovery", "rise_constraint"): 1,
}
KIND_TABLES = {
    "setup": ("rise_constraint", "fall_constraint"),
    "hold": ("rise_constraint", "fall_constraint"),
    "recovery": ("rise_constraint",),
}
CONSTRAINT_KINDS = tuple(KIND_TABLES)

# a recovery far run starts at the larger of this and the clock and pin ramps
# together, since a released reset can take over a nanosecond to pass the master
RECOVERY_FAR_START = 4.0


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    kind: str            # setup or hold
    table: str           # rise_constraint or fall_constraint
    pin: str
    clock: str
    edge: str            # active clock edge, rise or fall
    output: str
    clock_transition: float
    data_transition: float
    reference: bool = False
    mode: str = "flop"   # flop or latch
    history: str = "preset"
    side: tuple = ()     # (pin, level) of every other input, held through the run

    @property
    def value(self):
        return STORED[(self.kind, self.table)]

    @property
    def start(self):
        """Q before the measured edges: the held value in latch hold runs, else the old one."""
        if self.mode == "latch" and self.kind == "hold":
            return self.value
        return 1 - self.value

    @property
    def initial(self):
        """Q that the storage nodes are preset to: the start, under a clocked
        history the opposite of the value that the measured edge stores, and
        before a reset pulse the value that the pulse clears."""
        if self.history == "preset":
            return self.start
        return self.value if self.history in ("pulse", "held") else 1 - self.value

    @property
    def setup_form(self):
        """True where the constrained pin moves before the edge: setup and recovery."""
        return self.kind in ("setup", "recovery")

    @property
    def search_mode(self):
        return "flop" if self.mode == "flop" else f"latch_{self.kind}"

    @property
    def label(self):
        history = "" if self.history == "preset" else f", {self.history} history"
        return (f"{self.cell} {self.kind}_{'rising' if self.edge == 'rise' else 'falling'} "
                f"{self.pin} {self.table} at {self.corner}, clock {self.clock_transition:g} ns, "
                f"data {self.data_transition:g} ns{history}")


@dataclass(frozen=True)
class Timeline:
    clock: list
    data: list
    edge: float
    stop: float
    window: float


def preset_deck(nodes):
    """Switches that hold each storage node of the cell until RELEASE."""
    if not nodes:
        return ""
    lines = [f"vrelease release 0 pwl(0 1 {RELEASE:g}n 1 {RELEASE + 0.001:g}n 0)",
             ".model preset sw vt=0.5 vh=0.1 ron=10 roff=1e15"]
    for node in nodes:
        name = node.replace(".", "_")
        lines += [f"vpreset_{name} preset_{name} 0 0",
                  f"spreset_{name} xdut.{node} preset_{name} release 0 preset"]
    return "\n".join(lines)


def preset_lines(nodes, point, vdd):
    """Control lines that set the storage nodes for Q at the point's starting value."""
    start = point.initial
    lines = []
    for node, sense in nodes.items():
        level = 1 - start if sense.startswith("!") else start
        lines.append(f"alter vpreset_{node.replace('.', '_')} dc = {level * vdd:g}")
    return lines


def history_prefix(point, thresholds, vdd):
    """Clock and data corners of a clocked history, the time after which the
    measured ramps may start, and the earliest measured edge; in ns.

    The previous active edge stores the opposite of the measured value with D
    at that opposite value, the clock then opens the cell again, and D moves to
    its value before the measured ramps: the old value for setup, steady, and
    the held value for hold. A toggled history adds a pulse of D to the other
    value and back in the open phase. A pulse history starts a recovery run
    with the stored value and the clear pin inactive, and asserts the pin so
    that it clears Q before the measured release; a held history starts it
    with the stored value and the pin asserted from the operating point.
    """
    allowed = KIND_HISTORIES.get(point.kind, ()) + BENCH_HISTORIES.get(point.kind, ())
    if point.history not in allowed:
        raise MeasureError(f"{point.label}: history {point.history!r} is none of "
                           f"{', '.join(allowed)}")
    clock_full = thresholds.ramp(point.clock_transition, point.edge == "rise")
    data_full = max(thresholds.ramp(point.data_transition, True),
                    thresholds.ramp(point.data_transition, False))
    active_rising = point.edge == "rise"
    level = thresholds.input_rise
    old = 1 - point.value
    clock = [(0.0, 0.0 if active_rising else vdd)]
    data = [(0.0, (old if point.history != "preset" or point.setup_form
                   else point.value) * vdd)]
    if point.history == "preset":
        return clock, data, START, 0.0
    if point.history == "held":
        # the pin asserted from the operating point clears the preset value, and the
        # nodes that it leaves floating sit at their DC levels, as after a long reset
        return clock, data, START + HISTORY_GAP, 0.0
    if point.history == "pulse":
        data = [(0.0, point.value * vdd)]
        data += ramp_points(START + (level if old else 1.0 - level) * data_full, data_full,
                            bool(old), vdd, level)
        return clock, data, data[-1][0] + HISTORY_GAP, 0.0

    previous = START + (level if active_rising else 1.0 - level) * clock_full
    clock += ramp_points(previous, clock_full, active_rising, vdd, level)
    opened = previous + clock_full + HISTORY_GAP
    clock += ramp_points(opened, clock_full, not active_rising, vdd, level)
    quiet = opened + clock_full
    levels = [point.value] if point.kind == "hold" else []
    if point.history == "toggled":
        levels += [old, point.value] if point.kind == "hold" else [point.value, old]
    current = old
    for target in levels:
        middle = quiet + HISTORY_GAP + data_full / 2
        data += ramp_points(middle, data_full, target > current, vdd, level)
        quiet = middle + data_full / 2
        current = target
    return clock, data, quiet + HISTORY_GAP, previous + HISTORY_PERIOD


def timeline(point, x, window, thresholds, vdd):
    """Source corners for one run at x (t_dc for setup, t_cd for hold), in ns.

    Q starts at the opposite of the stored value, from the preset of the
    storage nodes; D starts at the old value for setup and at the stored
    value for hold, so the operating point settles the open latch. A clocked
    history comes first, and the measured ramps follow it.
    """
    clock_full = thresholds.ramp(point.clock_transition, point.edge == "rise")
    data_full = max(thresholds.ramp(point.data_transition, True),
                    thresholds.ramp(point.data_transition, False))
    active_rising = point.edge == "rise"
    level = thresholds.input_rise
    clock_lead = (level if active_rising else 1.0 - level) * clock_full
    clock, data, begin, earliest = history_prefix(point, thresholds, vdd)

    old = 1 - point.value
    if point.setup_form:
        edge = max(begin + clock_lead, begin + data_full / 2 + x, earliest)
        data += ramp_points(edge - x, data_full, bool(point.value), vdd, level)
        stop = edge + window
        if point.mode == "latch":
            # a latch's t_dq needs the data edge, which can come after the closing edge
            stop = max(stop, data[-1][0] + SETTLE)
    else:
        edge = max(begin + clock_lead, begin + data_full / 2 - x, earliest)
        data += ramp_points(edge + x, data_full, bool(old), vdd, level)
        stop = max(edge + window, data[-1][0] + SETTLE)

    clock += ramp_points(edge, clock_full, active_rising, vdd, level)
    return Timeline(clock, data, edge, stop, window)


def far_start(point, thresholds):
    """First t_far of a point's far runs, in ns."""
    if point.kind != "recovery":
        return FAR_START
    return max(RECOVERY_FAR_START,
               thresholds.ramp(point.clock_transition, point.edge == "rise")
               + thresholds.ramp(point.data_transition, bool(point.value)))


def start_check(point, line, time, output, thresholds, vdd):
    """Q must sit at its starting value where the run's first edge starts.

    That is the clock ramp's start for a flop, the data ramp's start in a latch
    setup run, and the earlier of the two in a latch hold run.
    """
    clock_full = thresholds.ramp(point.clock_transition, point.edge == "rise")
    clock_start = line.clock[-2][0]
    data_start = line.data[-2][0]
    if point.mode == "flop":
        start, where = clock_start, "the clock edge starts"
    elif point.setup_form:
        start, where = data_start, "the data edge starts"
    else:
        start = min(clock_start, data_start)
        where = "the first edge starts"
    level = value_at(time, output, start)
    wanted = point.start * vdd
    if abs(level - wanted) > LATCH_BAND * vdd:
        raise MeasureError(f"{point.label}: Q is at {level:.3f} V at {start:.4f} ns, where {where}, "
                           f"not at {wanted:g} V; the run does not start from the state of its "
                           f"definition (edge at {line.edge:.4f} ns, clock ramp {clock_full:.4f} ns)")


def outcome(point, line, time, clock, output, thresholds, vdd, data=None):
    """Did the run store the value, and its t_cq; times in ns.

    A latch run needs the data trace: its delay is t_dq, and a hold run
    gives the disturbance of the held Q instead.
    """
    start_check(point, line, time, output, thresholds, vdd)
    clock_full = thresholds.ramp(point.clock_transition, point.edge == "rise")
    rising = point.edge == "rise"
    clock_at = crossing(time, clock, thresholds.input_level(rising) * vdd, rising,
                        after=line.edge - clock_full / 2)
    if clock_at is None:
        raise MeasureError(f"{point.label}: clock edge missing near {line.edge:.4f} ns")
    if point.mode == "latch":
        if data is None:
            raise MeasureError(f"{point.label}: a latch run needs its data trace")
        if point.kind == "hold":
            return _latch_hold(point, line, time, output, vdd)
        return _latch_setup(point, line, time, data, output, clock_at, thresholds, vdd)
    target = point.value * vdd
    end = clock_at + line.window
    level = thresholds.output_level(bool(point.value)) * vdd
    moves = [c for c in crossings(time, output, level) if c[0] >= line.edge - clock_full / 2]
    settled = abs(value_at(time, output, min(end, time[-1])) - target) <= LATCH_BAND * vdd
    if not settled or len(moves) != 1 or moves[0][0] > end:
        return Outcome(False)
    return Outcome(True, moves[0][0] - clock_at)


def _latch_setup(point, line, time, data, output, clock_at, thresholds, vdd):
    """t_dq of a latch run, if Q takes the new value and keeps it after the closing edge."""
    rising = bool(point.value)
    data_start = line.data[-2][0]
    data_at = crossing(time, data, thresholds.input_level(rising) * vdd, rising,
                       after=data_start - 1e-6)
    if data_at is None:
        raise MeasureError(f"{point.label}: data edge missing near {line.data[-1][0]:.4f} ns")
    end = clock_at + line.window
    level = thresholds.output_level(rising) * vdd
    moves = [c for c in crossings(time, output, level) if c[0] >= data_start]
    settled = abs(value_at(time, output, min(end, time[-1])) - point.value * vdd) <= LATCH_BAND * vdd
    if not settled or len(moves) != 1 or moves[0][0] > end:
        return Outcome(False)
    return Outcome(True, moves[0][0] - data_at)


def _latch_hold(point, line, time, output, vdd):
    """Largest move of the held Q after the first edge, and whether Q still holds at the end."""
    start = min(line.clock[-2][0], line.data[-2][0])
    held = point.value * vdd
    after = time >= start
    disturbance = float(abs(output[after] - held).max()) / vdd
    holds = abs(value_at(time, output, time[-1]) - held) <= LATCH_BAND * vdd
    return Outcome(holds and disturbance < 0.5, None, disturbance)
