# --------------------------------------------------------------------------
# test_edges.py  crossings, slews and ramps on drawn waveforms
# --------------------------------------------------------------------------
import numpy as np
import pytest

from kerf.measure.edges import (MeasureError, Thresholds, crossing, crossings, ramp_points,
                                slew, value_at)

VDD = 1.8

# 0 to vdd between 2 ns and 4 ns
RAMP_T = np.array([0.0, 2.0, 4.0, 10.0])
RAMP_V = np.array([0.0, 0.0, VDD, VDD])

# high from 1.5 ns to 3.5 ns and from 5.5 ns to 7.5 ns at the 0.5 level
PULSES_T = np.arange(9.0)
PULSES_V = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0])

HEADER = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 40.0,
    "output_threshold_pct_rise": 55.0,
    "output_threshold_pct_fall": 45.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 30.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 70.0,
    "slew_derate_from_library": 0.6,
    "time_unit": "1ns",
}


# straight ramp

def test_ramp_midpoint_crossing():
    assert crossing(RAMP_T, RAMP_V, 0.5 * VDD, True) == pytest.approx(3.0)


def test_ramp_slew_is_20_to_80_span():
    assert slew(RAMP_T, RAMP_V, VDD, True, Thresholds()) == pytest.approx(1.2)


def test_falling_ramp_slew_is_80_to_20_span():
    falling = VDD - RAMP_V
    assert slew(RAMP_T, falling, VDD, False, Thresholds()) == pytest.approx(1.2)


def test_slew_none_when_upper_never_reached():
    short = RAMP_V * 0.7
    assert slew(RAMP_T, short, VDD, True, Thresholds()) is None


# liberty transition to full ramp

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_full_swing_is_transition_over_span(rising):
    assert Thresholds().ramp(0.3, rising) == pytest.approx(0.3 / 0.6)


def test_ramp_full_swing_scales_with_derate():
    assert Thresholds(derate=0.6).ramp(0.3, True) == pytest.approx(0.3)
    assert Thresholds(derate=0.3).ramp(0.3, True) == pytest.approx(0.15)


def test_slew_of_derated_ramp_returns_its_transition():
    thresholds = Thresholds(derate=0.6)
    full = thresholds.ramp(0.3, True)
    points = [(0.0, 0.0)] + ramp_points(5.0, full, True, VDD) + [(10.0, VDD)]
    t, v = np.array(points).T

    assert slew(t, v, VDD, True, thresholds) == pytest.approx(0.3)


@pytest.mark.parametrize("level", [0.5, 0.4])
@pytest.mark.parametrize("rising", [True, False])
def test_ramp_points_cross_level_at_midpoint(rising, level):
    t, v = np.array(ramp_points(5.0, 1.0, rising, VDD, level)).T
    assert crossing(t, v, level * VDD, rising) == pytest.approx(5.0)


# crossings and windows

def test_two_crossings_in_order_with_senses():
    t = np.arange(5.0)
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.5) == [(1.5, 1), (3.5, -1)]


def test_crossing_after_window():
    assert crossing(PULSES_T, PULSES_V, 0.5, True, after=2.0) == 5.5


def test_crossing_before_window():
    assert crossing(PULSES_T, PULSES_V, 0.5, True, before=5.0) == 1.5


def test_crossing_none_when_window_holds_no_edge_of_that_sense():
    assert crossing(PULSES_T, PULSES_V, 0.5, True, after=2.0, before=5.0) is None


def test_falling_sense_skips_earlier_rise():
    assert crossing(PULSES_T, PULSES_V, 0.5, False) == 3.5


def test_rising_sense_skips_earlier_fall():
    assert crossing(PULSES_T, 1.0 - PULSES_V, 0.5, True) == 3.5


# value lookup

def test_value_at_interpolates():
    assert value_at(RAMP_T, RAMP_V, 3.0) == pytest.approx(0.9)


@pytest.mark.parametrize("time", [-0.1, 10.1])
def test_value_at_outside_run_raises(time):
    with pytest.raises(MeasureError):
        value_at(RAMP_T, RAMP_V, time)


# library header

def test_from_header_gives_fractions():
    assert Thresholds.from_header(HEADER) == Thresholds(0.5, 0.4, 0.55, 0.45, 0.2, 0.3, 0.8, 0.7, 0.6)


def test_from_header_missing_key_raises():
    header = dict(HEADER)
    del header["slew_upper_threshold_pct_fall"]
    with pytest.raises(MeasureError, match="slew_upper_threshold_pct_fall"):
        Thresholds.from_header(header)


def test_from_header_whole_number_percent():
    header = dict(HEADER, input_threshold_pct_rise=50)
    assert Thresholds.from_header(header).input_rise == 0.5


def test_from_header_garbled_number():
    header = dict(HEADER, slew_derate_from_library="one")
    with pytest.raises(MeasureError, match="slew_derate_from_library"):
        Thresholds.from_header(header)
