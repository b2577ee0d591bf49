# --------------------------------------------------------------------------
# tables.py  delay, transition and pin charge runs
# --------------------------------------------------------------------------
import numpy as np

from kerf.measure.edges import MeasureError, crossing, ramp_points, slew

SETTLE = 0.3
REFERENCE_TRANSITION = 0.1

# a 10 ps step moves output transitions by up to 0.17 ps against 1 ps; 2 ps stays within 0.06
STEP = "2p"


FAST = 0.01


def gap(ramp, load):
    """Time left for an output to settle after an input edge, in ns."""
    return 1.5 + ramp + 30.0 * load


def edge_stimulus(cell, arc, transition, load, thresholds, vdd):
    """Clock and data of a clock-to-output run: one rising and one falling output.

    The first active edge only sets Q to 0 from the undetermined operating
    point, so it and every return edge use a fast ramp; Q is given a full
    settling gap before each measured edge.
    """
    clock = cell.clock["pin"]
    active_rising = cell.clock["edge"] == "rise"
    data = cell.ff["next_state"]
    full = thresholds.ramp(transition, active_rising)
    fast = thresholds.ramp(FAST, active_rising)
    data_full = thresholds.ramp(REFERENCE_TRANSITION, True)
    level = thresholds.input_rise

    idle = 0.0 if active_rising else vdd
    clock_points = [(0.0, idle)]
    time = 0.2
    clock_points += ramp_points(time, fast, active_rising, vdd, level)
    data_points = [(0.0, 0.0)]
    data_points += ramp_points(time + SETTLE + data_full / 2, data_full, True, vdd, level)
    time += gap(fast, load)

    edges = []
    for value in (1, 0):
        clock_points += ramp_points(time, fast, not active_rising, vdd, level)
        time += fast / 2 + SETTLE + full / 2
        clock_points += ramp_points(time, full, active_rising, vdd, level)
        edges.append((time, value))
        wait = gap(full, load)
        if value == 1:
            data_points += ramp_points(time + wait / 2, data_full, False, vdd, level)
        time += wait
    sources = {clock: clock_points, data: data_points}
    return sources, edges, time


def clear_stimulus(cell, arc, side, transition, load, thresholds, vdd):
    """Clock, data and clear pin of a clear run: one falling output.

    With the clear pin inactive, a fast active edge stores 1 from D; the clock
    and D then take their side levels on fast ramps, and after a settling gap
    the clear pin is asserted on the measured ramp.
    """
    clock = cell.clock["pin"]
    active_rising = cell.clock["edge"] == "rise"
    data = cell.ff["next_state"]
    pin = arc["from"]
    asserted = cell.clear_level
    fast = thresholds.ramp(FAST, active_rising)
    full = thresholds.ramp(transition, bool(asserted))
    level = thresholds.input_rise

    idle = 0.0 if active_rising else vdd
    clock_points = [(0.0, idle)]
    data_points = [(0.0, vdd)]
    pin_points = [(0.0, (1 - asserted) * vdd)]
    time = 0.2
    clock_points += ramp_points(time, fast, active_rising, vdd, level)
    time += gap(fast, load)
    for points, pin_name, now in ((clock_points, clock, 1 - idle / vdd), (data_points, data, 1)):
        wanted = side[pin_name]
        if wanted != now:
            points += ramp_points(time, fast, bool(wanted), vdd, level)
    time += fast / 2 + SETTLE + full / 2
    pin_points += ramp_points(time, full, bool(asserted), vdd, level)
    edges = [(time, 0)]
    time += gap(full, load)
    return {clock: clock_points, data: data_points, pin: pin_points}, edges, time


def opening_stimulus(cell, arc, transition, load, thresholds, vdd):
    """Gate and data of a latch's opening-edge run: one rising and one falling output.

    The latch starts open with D low, so Q starts low. Before each measured
    opening edge the gate closes on a fast ramp and D changes while it is
    closed, so the opening edge moves Q.
    """
    gate = arc["from"]
    data = cell.latch["data_in"]
    opening_rising = cell.edge_of(arc) == "rise"
    full = thresholds.ramp(transition, opening_rising)
    fast = thresholds.ramp(FAST, opening_rising)
    data_full = thresholds.ramp(REFERENCE_TRANSITION, True)
    level = thresholds.input_rise

    gate_points = [(0.0, vdd if opening_rising else 0.0)]
    data_points = [(0.0, 0.0)]
    time = 0.2
    edges = []
    for value in (1, 0):
        gate_points += ramp_points(time, fast, not opening_rising, vdd, level)
        time += fast / 2 + SETTLE / 2 + data_full / 2
        data_points += ramp_points(time, data_full, bool(value), vdd, level)
        time += data_full / 2 + SETTLE + full / 2
        gate_points += ramp_points(time, full, opening_rising, vdd, level)
        edges.append((time, value))
        time += gap(full, load)
    return {gate: gate_points, data: data_points}, edges, time


def combinational_stimulus(cell, arc, transition, load, thresholds, vdd):
    """Input rising then falling; the output moves as the arc's sense says."""
    full = thresholds.ramp(transition, True)
    level = thresholds.input_rise
    wait = gap(full, load)
    first = 0.2 + full / 2
    second = first + wait
    points = [(0.0, 0.0)]
    points += ramp_points(first, full, True, vdd, level)
    points += ramp_points(second, full, False, vdd, level)
    negative = arc["sense"] == "negative_unate"
    edges = [(first, 0 if negative else 1), (second, 1 if negative else 0)]
    return {arc["from"]: points}, edges, second + wait


def measure_delays(time, related, output, edges, rising_input, transition, thresholds, vdd):
    """cell_rise, cell_fall, rise_transition, fall_transition of one run, in ns."""
    found = {}
    full = thresholds.ramp(transition, True)
    for index, (edge, value) in enumerate(edges):
        input_rising = rising_input[index]
        start = crossing(time, related, thresholds.input_level(input_rising) * vdd, input_rising,
                         after=edge - full)
        if start is None:
            raise MeasureError(f"input edge missing near {edge:.4f} ns")
        rising = bool(value)
        end = crossing(time, output, thresholds.output_level(rising) * vdd, rising, after=start - full)
        if end is None:
            raise MeasureError(f"output does not {'rise' if rising else 'fall'} after {start:.4f} ns")
        transition_out = slew(time, output, vdd, rising, thresholds, after=start - full)
        if transition_out is None:
            raise MeasureError(f"output slew incomplete after {start:.4f} ns")
        kind = "rise" if rising else "fall"
        found[f"cell_{kind}"] = end - start
        found[f"{kind}_transition"] = transition_out
    return found


def capacitance_stimulus(transition, thresholds, vdd, wait=3.0):
    full = thresholds.ramp(transition, True)
    first = 0.2 + full / 2
    second = first + full + wait
    points = [(0.0, 0.0)]
    points += ramp_points(first, full, True, vdd, thresholds.input_rise)
    points += ramp_points(second, full, False, vdd, thresholds.input_fall)
    windows = [(first - full, second - full), (second - full, second + full + wait)]
    return points, windows, second + full + wait


def charge_capacitance(time, current, windows, vdd):
    """Rise and fall pin capacitance in pF, charge over swing; current in A, time in ns."""
    values = {}
    for name, (start, end) in zip(("rise", "fall"), windows):
        mask = (time >= start) & (time <= end)
        if mask.sum() < 3:
            raise MeasureError(f"too few points to integrate {name} charge")
        charge = np.trapezoid(current[mask], time[mask] * 1e-9)
        values[name] = abs(charge) / vdd * 1e12
    return values
