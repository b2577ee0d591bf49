# --------------------------------------------------------------------------
# constraint.py  stimulus and outcome of setup and hold runs
# --------------------------------------------------------------------------
from dataclasses import dataclass

from kerf.measure.edges import MeasureError, crossing, crossings, ramp_points, value_at
from kerf.measure.search import Outcome

SETTLE = 0.3
RECOVER = 1.0
FAST = 0.01

# hold runs set the held value up 2 ns before the edge, where setup t_cq has settled
HOLD_MARGIN = 2.0
FAR_WINDOW = 8.0
LATCH_BAND = 0.10
WINDOW_FACTOR = 4.0

# value stored at the edge, by constraint group and table
STORED = {
    ("setup", "rise_constraint"): 1,
    ("setup", "fall_constraint"): 0,
    ("hold", "rise_constraint"): 0,
    ("hold", "fall_constraint"): 1,
}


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

    @property
    def value(self):
        return STORED[(self.kind, self.table)]

    @property
    def label(self):
        return (f"{self.cell} {self.kind}_{'rising' if self.edge == 'rise' else 'falling'} "
                f"{self.pin} {self.table} at {self.corner}, clock {self.clock_transition:g} ns, "
                f"data {self.data_transition:g} ns")


@dataclass(frozen=True)
class Timeline:
    clock: list
    data: list
    edge: float
    stop: float
    window: float


def timeline(point, x, window, thresholds, vdd):
    """Source corners for one run at x (t_dc for setup, t_cd for hold), in ns."""
    clock_full = thresholds.ramp(point.clock_transition, point.edge == "rise")
    data_full = max(thresholds.ramp(point.data_transition, True),
                    thresholds.ramp(point.data_transition, False))
    active_rising = point.edge == "rise"
    level = thresholds.input_rise

    # a fast first edge sets Q to the old value, and Q settles before the return edge
    fast = thresholds.ramp(FAST, active_rising)
    first_edge = 0.2
    back_edge = first_edge + RECOVER
    earliest = back_edge + fast / 2 + SETTLE + clock_full / 2
    data_free = first_edge + fast / 2 + SETTLE + data_full / 2

    old = 1 - point.value
    if point.kind == "setup":
        edge = max(earliest, data_free + x)
        data_edges = [(edge - x, point.value)]
    else:
        edge = max(earliest, data_free + data_full / 2 + HOLD_MARGIN + clock_full / 2,
                   data_free + data_full + 0.1 - x)
        data_edges = [(data_free, point.value), (edge + x, old)]

    clock = [(0.0, vdd if not active_rising else 0.0)]
    for time, rising, full in ((first_edge, active_rising, fast), (back_edge, not active_rising, fast),
                               (edge, active_rising, clock_full)):
        clock += ramp_points(time, full, rising, vdd, level)

    data = [(0.0, old * vdd)]
    for time, value in data_edges:
        data += ramp_points(time, data_full, bool(value), vdd, level)

    last = max(data[-1][0], clock[-1][0])
    stop = max(edge + window, last + SETTLE)
    return Timeline(clock, data, edge, stop, window)


def outcome(point, line, time, clock, output, thresholds, vdd):
    """Did the run store the value, and its t_cq; times in ns."""
    clock_full = thresholds.ramp(point.clock_transition, point.edge == "rise")
    rising = point.edge == "rise"
    clock_at = crossing(time, clock, thresholds.input_level(rising) * vdd, rising,
                        after=line.edge - clock_full / 2)
    if clock_at is None:
        raise MeasureError(f"{point.label}: clock edge missing near {line.edge:.4f} ns")
    target = point.value * vdd
    end = clock_at + line.window
    level = thresholds.output_level(bool(point.value)) * vdd
    moves = [c for c in crossings(time, output, level) if c[0] >= line.edge - clock_full / 2]
    settled = abs(value_at(time, output, min(end, time[-1])) - target) <= LATCH_BAND * vdd
    sense = 1 if point.value else -1
    if not settled or len(moves) != 1 or moves[0][1] != sense or moves[0][0] > end:
        return Outcome(False)
    return Outcome(True, moves[0][0] - clock_at)
