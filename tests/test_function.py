# --------------------------------------------------------------------------
# test_function.py  function and shift-register runs of a flop
# --------------------------------------------------------------------------
import numpy as np
import pytest

from kerf import cells, function
from kerf.function import FunctionError, Window, judge
from kerf.measure.edges import Thresholds

VDD = 1.8
THRESHOLDS = Thresholds()
TRANSITION = 1.5
FLOP = "kerf__dfnnand_1"


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_walk_takes_every_toggle_of_every_state(edge):
    steps = function.walk(edge)
    idle = 1 if edge == "fall" else 0
    state = function.next_state((idle, 0, None), steps[0], edge)
    tried = set()
    for pin in steps[1:]:
        tried.add((state, pin))
        state = function.next_state(state, pin, edge)
    assert steps[0] == "clock"
    assert len(tried) == 16


def test_next_state_stores_on_the_named_edge_only():
    assert function.next_state((1, 1, 0), "clock", "fall") == (0, 1, 1)
    assert function.next_state((0, 1, 0), "clock", "fall") == (1, 1, 0)
    assert function.next_state((0, 1, 0), "clock", "rise") == (1, 1, 1)
    assert function.next_state((1, 1, 0), "clock", "rise") == (0, 1, 0)
    assert function.next_state((0, 1, 0), "data", "fall") == (0, 0, 0)


def test_walk_of_a_falling_edge_flop_by_hand():
    # CLK_N falls storing 0, rises and falls again, D rises in the low phase, and
    # CLK_N rises with D unlike Q, then falls storing 1
    steps = function.walk("fall")
    assert steps[:6] == ["clock", "clock", "clock", "data", "clock", "clock"]
    state = (1, 0, None)
    levels = []
    for pin in steps[:6]:
        state = function.next_state(state, pin, "fall")
        levels.append(state)
    assert levels == [(0, 0, 0), (1, 0, 0), (0, 0, 0), (0, 1, 0), (1, 1, 0), (0, 1, 1)]


def test_function_windows_follow_the_flop():
    cell = cells.get(FLOP)
    stimulus = function.function_stimulus(cell, THRESHOLDS, TRANSITION, VDD)
    steps = function.walk("fall")
    assert len(stimulus.windows) == len(steps)
    assert stimulus.windows[0].before is None and stimulus.windows[0].after == 0

    # each window ends where the next input's ramp starts: 2.5 ns ramps, 20 to 80% in 1.5 ns
    full = THRESHOLDS.ramp(TRANSITION, True)
    assert full == pytest.approx(2.5)
    for window, following in zip(stimulus.windows, stimulus.windows[1:]):
        assert window.end == pytest.approx(following.start)
        assert following.start == pytest.approx(window.start + function.INTERVAL)
    clock = stimulus.sources["v_clk_n"]
    assert clock[0] == (0.0, VDD)
    assert clock[1] == pytest.approx((function.INTERVAL - 0.5 * full, VDD))
    assert clock[2] == pytest.approx((function.INTERVAL + 0.5 * full, 0.0))


def test_shift_windows_store_each_bit_one_edge_later_a_stage():
    cell = cells.get(FLOP)
    bits = (1, 0, 0, 1)
    stimulus = function.shift_stimulus(cell, THRESHOLDS, TRANSITION, VDD, bits=bits, stages=3)
    by_stage = {}
    for window in stimulus.windows:
        by_stage.setdefault(window.node, []).append(window)

    # windows alternate: after a falling CLK_N edge (stores), after a rising one (holds)
    for stage, name in enumerate(("q1", "q2", "q3")):
        windows = by_stage[name]
        stored = [window.after for window in windows[0::2]]
        expected = [None] * stage + [bits[min(n, len(bits) - 1)]
                                     for n in range(len(windows) // 2 - stage)]
        assert stored == expected
        for window in windows[1::2]:
            assert window.after == window.before

    # the inverter's input changes in the middle of the low phase
    source = stimulus.sources["v_in"]
    assert source[0] == (0.0, 0.0)
    first_fall = function.INTERVAL
    middle = first_fall + 0.5 * function.INTERVAL
    assert 0.5 * (source[1][0] + source[2][0]) == pytest.approx(middle)
    assert source[2][1] == pytest.approx(VDD)


def test_ramps_longer_than_the_interval_are_refused():
    cell = cells.get(FLOP)
    with pytest.raises(FunctionError, match="overlap"):
        function.function_stimulus(cell, THRESHOLDS, 6.0, VDD)


def test_a_cell_with_no_edge_arc_is_refused():
    with pytest.raises(FunctionError, match="not a flop"):
        function.run("kerf__dlxtg_1", "tt_025C_1v80")


def test_register_instances_chain_q_to_d():
    lines = function.stage_lines(cells.get(FLOP)).splitlines()
    assert lines == ["xff1 clk_n d1 0 0 vdd vdd q1 kerf__dfnnand_1",
                     "xff2 clk_n q1 0 0 vdd vdd q2 kerf__dfnnand_1",
                     "xff3 clk_n q2 0 0 vdd vdd q3 kerf__dfnnand_1"]


def test_side_inputs_take_the_edge_arc_levels():
    cell = cells.get("kerf__dfrtntg_1")
    assert function.side_pins(cell) == {"RESET_B": 1}


# ----------------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------------
TIME = np.linspace(0.0, 20.0, 2001)


def held(level, bump=0.0, at=5.0):
    """Q at LEVEL with a triangular move of BUMP share of VDD towards the other rail."""
    wave = np.full_like(TIME, level * VDD)
    shape = np.clip(1 - np.abs(TIME - at), 0, None) * bump * VDD
    return wave - shape if level else wave + shape


def test_a_quiet_q_passes():
    verdict = judge(TIME, {"q": held(0)}, [Window("q", 0, 10, 0, 0)], VDD)
    assert verdict.errors == 0
    assert verdict.bump == 0.0


@pytest.mark.parametrize("level", [0, 1])
def test_a_move_just_under_half_the_supply_passes_and_just_over_fails(level):
    window = [Window("q", 0, 10, level, level)]
    assert judge(TIME, {"q": held(level, 0.499)}, window, VDD).errors == 0
    verdict = judge(TIME, {"q": held(level, 0.501)}, window, VDD)
    assert verdict.errors == 1
    assert verdict.bump == pytest.approx(0.501)


def test_an_end_level_just_inside_and_just_outside_a_tenth_of_the_rail():
    window = [Window("q", 0, 10, 0, 1)]
    near = np.full_like(TIME, VDD * (1 - 0.099))
    far = np.full_like(TIME, VDD * (1 - 0.101))
    assert judge(TIME, {"q": near}, window, VDD).errors == 0
    assert judge(TIME, {"q": far}, window, VDD).errors == 1


def test_a_storing_window_does_not_count_its_own_change():
    rising = np.clip((TIME - 2.0) / 0.5, 0, 1) * VDD
    verdict = judge(TIME, {"q": rising}, [Window("q", 0, 10, 0, 1)], VDD)
    assert verdict.errors == 0
    assert verdict.bump == 0.0


def test_a_q_that_flips_and_returns_is_caught():
    wave = held(1, 0.9)
    verdict = judge(TIME, {"q": wave}, [Window("q", 0, 10, 1, 1)], VDD)
    assert verdict.errors == 1
    assert verdict.lines and "holds 1" in verdict.lines[0]


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_the_largest_move_is_taken_in_either_order(order):
    waves = {"a": held(0, order[0]), "b": held(1, order[1])}
    windows = [Window("a", 0, 10, 0, 0), Window("b", 0, 10, 1, 1)]
    assert judge(TIME, waves, windows, VDD).bump == pytest.approx(max(order))


def test_errors_count_each_wrong_window():
    waves = {"a": held(0, 0.8), "b": held(1, 0.8), "c": held(1)}
    windows = [Window("a", 0, 10, 0, 0), Window("b", 0, 10, 1, 1), Window("c", 0, 10, 1, 1)]
    assert judge(TIME, waves, windows, VDD).errors == 2


def test_a_window_before_the_first_store_is_not_judged():
    windows = [Window("q", 0, 10, None, None), Window("q", 10, 20, None, 0)]
    wave = np.where(TIME < 10, VDD, 0.0)
    assert judge(TIME, {"q": wave}, windows, VDD).errors == 0


def test_no_known_window_fails():
    with pytest.raises(FunctionError, match="no window"):
        judge(TIME, {"q": held(0)}, [Window("q", 0, 10, None, None)], VDD)


def test_a_missing_waveform_fails():
    with pytest.raises(FunctionError, match="no waveform of q2"):
        judge(TIME, {"q1": held(0)}, [Window("q2", 0, 10, 0, 0)], VDD)


def test_a_garbled_waveform_fails():
    wave = held(0)
    wave[40] = np.nan
    with pytest.raises(FunctionError, match="finite"):
        judge(TIME, {"q": wave}, [Window("q", 0, 10, 0, 0)], VDD)
    with pytest.raises(FunctionError, match="finite"):
        judge(TIME, {"q": held(0)[:-1]}, [Window("q", 0, 10, 0, 0)], VDD)


def test_time_that_does_not_rise_fails():
    with pytest.raises(FunctionError, match="rise"):
        judge(TIME[::-1], {"q": held(0)}, [Window("q", 0, 10, 0, 0)], VDD)


def test_a_window_outside_the_run_fails():
    with pytest.raises(FunctionError, match="outside"):
        judge(TIME, {"q": held(0)}, [Window("q", 5, 25, 0, 0)], VDD)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def test_the_flop_passes_both_runs_without_mismatch(capsys):
    figures = function.run(FLOP, "tt_025C_1v80")
    assert figures["function_errors"] == 0
    assert figures["shift_errors"] == 0
    assert 0 < figures["function_bump"] < function.FLIPPED
    assert 0 < figures["shift_bump"] < function.FLIPPED
    assert "function_errors = 0" in capsys.readouterr().out
