# --------------------------------------------------------------------------
# test_constraint.py  constraint stimulus, latch judgement and point set
# --------------------------------------------------------------------------
import numpy as np
import pytest

from kerf import cells, characterise, kit
from kerf.measure import constraint
from kerf.measure.edges import MeasureError, Thresholds, crossing

VDD = 1.8
THRESHOLDS = Thresholds()


def point(kind, table, clock=0.1, data=0.1):
    return constraint.Point("kerf__dfntg_1", "tt_025C_1v80", kind, table, "D", "CLK_N", "fall",
                            "Q", clock, data)


def waveform(points, time):
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


TIME = np.linspace(0.0, 12.0, 120001)


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("table, rising", [("rise_constraint", True), ("fall_constraint", False)])
def test_setup_data_moves_before_the_edge(table, rising):
    line = constraint.timeline(point("setup", table), 0.25, 1.0, THRESHOLDS, VDD)
    clock = waveform(line.clock, TIME)
    data = waveform(line.data, TIME)
    edge = crossing(TIME, clock, VDD / 2, False, after=line.edge - 0.2)
    moved = crossing(TIME, data, VDD / 2, rising)
    assert edge == pytest.approx(line.edge, abs=1e-4)
    assert edge - moved == pytest.approx(0.25, abs=1e-4)
    assert data[0] == (0.0 if rising else VDD)
    assert min(t for t, _ in line.clock[1:] + line.data[1:]) >= constraint.START - 1e-9


@pytest.mark.parametrize("table, rising", [("rise_constraint", True), ("fall_constraint", False)])
def test_hold_data_moves_after_the_edge(table, rising):
    spot = point("hold", table)
    line = constraint.timeline(spot, 0.04, 1.0, THRESHOLDS, VDD)
    data = waveform(line.data, TIME)
    clock = waveform(line.clock, TIME)
    edge = crossing(TIME, clock, VDD / 2, False, after=line.edge - 0.2)
    moved = crossing(TIME, data, VDD / 2, rising)
    assert moved - edge == pytest.approx(0.04, abs=1e-4)

    # data sits at the stored value from the start until the late change
    start = moved - THRESHOLDS.ramp(0.1, rising) / 2 - 0.001
    assert data[0] == spot.value * VDD
    assert np.all(data[TIME <= start] == spot.value * VDD)


@pytest.mark.parametrize("clock, data, x", [(0.01, 0.5, 0.22), (0.01, 1.5, 0.3), (1.5, 1.5, -0.8)])
def test_clock_holds_the_master_open_through_the_data_ramp(clock, data, x):
    """The data ramp lies wholly where the master is open (CLK_N high).

    The first stimulus moved a 0.5 ns data ramp across the master's opening
    edge, which put setup at a 0.01 ns clock 4 ps (tt) and 12 ps (ss) early.
    """
    line = constraint.timeline(point("setup", "fall_constraint", clock, data), x, 1.0,
                               THRESHOLDS, VDD)
    ramp_start, ramp_end = line.data[1][0], line.data[2][0]
    clock_start = line.clock[-2][0]
    assert min(ramp_start, clock_start) >= constraint.START
    levels = waveform(line.clock, np.linspace(0.0, clock_start, 1001))
    assert np.all(levels == VDD)
    assert ramp_start < ramp_end


def test_negative_hold_time_keeps_edges_apart():
    line = constraint.timeline(point("hold", "rise_constraint", data=1.5), -1.2, 1.0, THRESHOLDS, VDD)
    times = [t for t, _ in line.data]
    assert times == sorted(times)
    assert times[1] >= constraint.START - 1e-9


def test_setup_slews_are_straight_ramps():
    line = constraint.timeline(point("setup", "rise_constraint", clock=0.5, data=1.5), 0.3, 1.0,
                               THRESHOLDS, VDD)
    (start, low), (end, high) = line.data[1:3]
    assert end - start == pytest.approx(1.5 / 0.6)
    (start, _), (end, _) = line.clock[-2:]
    assert end - start == pytest.approx(0.5 / 0.6)


# ----------------------------------------------------------------------------
# latch judgement
# ----------------------------------------------------------------------------
def judged(q_points, table="rise_constraint"):
    spot = point("setup", table)
    line = constraint.timeline(spot, 0.3, 1.0, THRESHOLDS, VDD)
    return constraint.outcome(spot, line, TIME, waveform(line.clock, TIME),
                              waveform(q_points(line.edge), TIME), THRESHOLDS, VDD), line


def test_clean_rise_latches_with_tcq():
    outcome, line = judged(lambda e: [(0, 0), (e + 0.2, 0), (e + 0.3, VDD), (20, VDD)])
    assert outcome.latched and outcome.tcq == pytest.approx(0.25, abs=1e-3)


def test_glitch_back_does_not_latch():
    outcome, _ = judged(lambda e: [(0, 0), (e + 0.2, 0), (e + 0.3, VDD), (e + 0.5, 0), (20, 0)])
    assert not outcome.latched


def test_final_level_just_inside_and_just_past_the_band():
    inside, _ = judged(lambda e: [(0, 0), (e + 0.2, 0), (e + 0.3, 0.901 * VDD), (20, 0.901 * VDD)])
    past, _ = judged(lambda e: [(0, 0), (e + 0.2, 0), (e + 0.3, 0.899 * VDD), (20, 0.899 * VDD)])
    assert inside.latched and not past.latched


def test_crossing_after_the_window_does_not_latch():
    outcome, _ = judged(lambda e: [(0, 0), (e + 1.1, 0), (e + 1.2, VDD), (20, VDD)])
    assert not outcome.latched


def test_q_at_the_new_value_before_the_edge():
    with pytest.raises(MeasureError, match="does not start from the state"):
        judged(lambda e: [(0, VDD), (20, VDD)])
    with pytest.raises(MeasureError, match="does not start from the state"):
        judged(lambda e: [(0, 0), (20, 0)], table="fall_constraint")

    # an early move of Q is caught where the clock ramp starts
    with pytest.raises(MeasureError, match="does not start from the state"):
        judged(lambda e: [(0, 0), (e - 0.2, 0), (e - 0.1, VDD), (20, VDD)])
    inside, _ = judged(lambda e: [(0, 0.099 * VDD), (e + 0.2, 0.099 * VDD), (e + 0.3, VDD),
                                  (20, VDD)])
    assert inside.latched


def test_missing_clock_edge():
    spot = point("setup", "rise_constraint")
    line = constraint.timeline(spot, 0.3, 1.0, THRESHOLDS, VDD)
    with pytest.raises(MeasureError, match="clock edge missing"):
        constraint.outcome(spot, line, TIME, np.full_like(TIME, VDD), np.zeros_like(TIME),
                           THRESHOLDS, VDD)


# ----------------------------------------------------------------------------
# point set and index
# ----------------------------------------------------------------------------
def test_points_of_the_flop():
    cell = cells.get("kerf__dfntg_1")
    points = characterise.constraint_points(cell, kit.corner("tt_025C_1v80"),
                                            [[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]])
    assert len(points) == 2 * 2 * (9 + 1)
    assert sum(p.reference for p in points) == 4
    assert all((p.clock_transition, p.data_transition) == (0.1, 0.1) for p in points if p.reference)


def test_reference_point_on_the_grid_is_kept_apart():
    cell = cells.get("kerf__dfntg_1")
    points = characterise.constraint_points(cell, kit.corner("tt_025C_1v80"),
                                            [[0.01, 0.1], [0.1, 0.5]])
    assert sum(p.reference for p in points) == 4
    assert sum(1 for p in points if (p.clock_transition, p.data_transition) == (0.1, 0.1)) == 8


def test_delay_index_adds_every_midpoint():
    dense = characterise.delay_index([[0.01, 0.5, 1.5], [1.0, 3.0]])
    assert dense == [[0.01, 0.255, 0.5, 1.0, 1.5], [1.0, 2.0, 3.0]]


# ----------------------------------------------------------------------------
# latch runs
# ----------------------------------------------------------------------------
def latch_point(kind, table, clock=0.1, data=0.1):
    return constraint.Point("kerf__dlxtg_1", "tt_025C_1v80", kind, table, "D", "GATE", "fall",
                            "Q", clock, data, mode="latch")


def latch_judged(kind, table, x, q_points):
    spot = latch_point(kind, table)
    line = constraint.timeline(spot, x, 1.0, THRESHOLDS, VDD)
    data_at = crossing(TIME, waveform(line.data, TIME), VDD / 2, spot.value == 1 if kind == "setup"
                       else spot.value == 0)
    return constraint.outcome(spot, line, TIME, waveform(line.clock, TIME),
                              waveform(q_points(line.edge, data_at), TIME), THRESHOLDS, VDD,
                              waveform(line.data, TIME))


def test_latch_starting_values():
    assert latch_point("setup", "rise_constraint").start == 0
    assert latch_point("setup", "fall_constraint").start == 1
    # hold runs start from the held value, where a flop starts from the other one
    assert latch_point("hold", "rise_constraint").start == 0
    assert latch_point("hold", "fall_constraint").start == 1
    assert point("hold", "rise_constraint").start == 1
    assert latch_point("hold", "fall_constraint").search_mode == "latch_hold"
    assert point("hold", "fall_constraint").search_mode == "flop"


def test_latch_preset_follows_the_held_value():
    nodes = {"m": "!Q", "mb": "Q"}
    held_one = constraint.preset_lines(nodes, latch_point("hold", "fall_constraint"), VDD)
    flop_one = constraint.preset_lines(nodes, point("hold", "fall_constraint"), VDD)
    assert held_one == ["alter vpreset_m dc = 0", "alter vpreset_mb dc = 1.8"]
    assert flop_one == ["alter vpreset_m dc = 1.8", "alter vpreset_mb dc = 0"]


def test_latch_setup_gives_tdq_from_the_data_edge():
    # Q follows D 0.16 ns after its 50% point, well before the closing edge
    outcome = latch_judged("setup", "rise_constraint", 0.5,
                           lambda e, d: [(0, 0), (d + 0.15, 0), (d + 0.17, VDD), (20, VDD)])
    assert outcome.latched and outcome.tcq == pytest.approx(0.16, abs=1e-3)


def test_latch_setup_that_falls_back_after_closing_fails():
    outcome = latch_judged("setup", "rise_constraint", 0.05,
                           lambda e, d: [(0, 0), (d + 0.15, 0), (d + 0.17, VDD), (e + 0.1, VDD),
                                         (e + 0.2, 0), (20, 0)])
    assert not outcome.latched


def test_latch_setup_starts_at_the_old_value_before_the_data_edge():
    with pytest.raises(MeasureError, match="where the data edge starts"):
        latch_judged("setup", "rise_constraint", 0.5, lambda e, d: [(0, VDD), (20, VDD)])


def test_latch_hold_disturbance_and_end_value():
    # holding 0: D rises after the closing edge and lifts Q by 0.3 V for a moment
    outcome = latch_judged("hold", "rise_constraint", 0.02,
                           lambda e, d: [(0, 0), (d + 0.1, 0), (d + 0.15, 0.3), (d + 0.3, 0),
                                         (20, 0)])
    assert outcome.latched
    assert outcome.disturbance == pytest.approx(0.3 / VDD, abs=1e-3)

    flipped = latch_judged("hold", "rise_constraint", -0.05,
                           lambda e, d: [(0, 0), (d + 0.1, 0), (d + 0.2, VDD), (20, VDD)])
    assert not flipped.latched and flipped.disturbance == pytest.approx(1.0)


def test_latch_hold_starts_at_the_held_value():
    with pytest.raises(MeasureError, match="where the first edge starts"):
        latch_judged("hold", "fall_constraint", 0.02, lambda e, d: [(0, 0), (20, 0)])


def test_latch_run_needs_its_data_trace():
    spot = latch_point("setup", "rise_constraint")
    line = constraint.timeline(spot, 0.3, 1.0, THRESHOLDS, VDD)
    with pytest.raises(MeasureError, match="needs its data trace"):
        constraint.outcome(spot, line, TIME, waveform(line.clock, TIME),
                           waveform([(0, 0), (20, VDD)], TIME), THRESHOLDS, VDD)


def test_points_of_the_latch():
    cell = cells.get("kerf__dlxtg_1")
    points = characterise.constraint_points(cell, kit.corner("tt_025C_1v80"),
                                            [[0.01, 0.5], [0.01, 0.5]])
    assert {p.mode for p in points} == {"latch"}
    assert {p.clock for p in points} == {"GATE"} and {p.edge for p in points} == {"fall"}


def test_latch_setup_run_reaches_a_late_data_edge():
    """Data after the closing edge: the run must still hold the data edge."""
    late = latch_point("setup", "rise_constraint", clock=0.01, data=1.0)
    line = constraint.timeline(late, -1.18, 0.6, THRESHOLDS, VDD)
    assert line.stop >= line.data[-1][0] + constraint.SETTLE - 1e-9
    flop = constraint.timeline(point("setup", "rise_constraint", clock=0.01, data=1.0), -1.18,
                               0.6, THRESHOLDS, VDD)
    assert flop.stop == pytest.approx(flop.edge + 0.6)
