# --------------------------------------------------------------------------
# test_latch.py  latch runs in ngspice against second sources
# --------------------------------------------------------------------------
import re

import numpy as np
import pytest

from kerf import cells, characterise, kit
from kerf.measure import constraint
from kerf.measure.edges import Thresholds
from kerf.measure.search import DISTURBANCE, SearchError
from kerf.spice import session as spice

CORNER = "tt_025C_1v80"
CELL = "kerf__dlxtg_1"


@pytest.fixture(scope="module")
def latch():
    cell = cells.get(CELL)
    corner = kit.corner(CORNER)
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    netlists = [cells.write_netlist(CELL), cells.write_netlist(characterise.LOAD_CELL)]
    return cell, corner, thresholds, netlists


def point(kind, table):
    return constraint.Point(CELL, CORNER, kind, table, "D", "GATE", "fall", "Q",
                            *characterise.REFERENCE, mode="latch")


def runs_of(latch, spot, xs, window, after=None):
    cell, corner, thresholds, _ = latch
    runs, lines = [], []
    for k, x in enumerate(xs):
        line = constraint.timeline(spot, x, window, thresholds, corner.vdd)
        runs.append(spice.Run(f"l{k}", line.stop, {"v_gate": line.clock, "v_d": line.data},
                              ("v(gate)", "v(d)", "v(q)"),
                              extra=constraint.preset_lines(cell.preset, spot, corner.vdd),
                              after=list(after or [])))
        lines.append(line)
    return runs, lines


def outcomes(latch, spot, xs, window, after=None):
    cell, corner, thresholds, netlists = latch
    runs, lines = runs_of(latch, spot, xs, window, after)
    session = spice.Session("constraint.sp", characterise.fields(cell, corner, "Q", netlists),
                            runs, "latch check")
    plots = spice.simulate(session, cache=False)
    found = [constraint.outcome(spot, line, plot["time"] * 1e9, plot["v(gate)"], plot["v(q)"],
                                thresholds, corner.vdd, plot["v(d)"])
             for line, plot in zip(lines, plots)]
    return found, session


# ----------------------------------------------------------------------------
# t_dq,min against ngspice's own .meas
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("table, edge", [("rise_constraint", "rise"),
                                         ("fall_constraint", "fall")])
def test_tdq_min_against_ngspice_meas(latch, table, edge):
    half = latch[1].vdd / 2
    meas = [f"meas tran tdq trig v(d) val={half:g} {edge}=1 targ v(q) val={half:g} {edge}=1"]
    found, session = outcomes(latch, point("setup", table), [2.0], constraint.FAR_WINDOW, meas)
    match = re.search(r"^tdq\s*=\s*([-+0-9.eE]+)", session.log, re.M)
    assert match, "no .meas result in the log"
    assert found[0].latched
    assert abs(float(match.group(1)) * 1e9 - found[0].tcq) * 1e3 <= 0.05


# ----------------------------------------------------------------------------
# hold against a 1 ps brute-force sweep
# ----------------------------------------------------------------------------
def test_hold_disturbance_against_a_one_picosecond_sweep(latch):
    cell, corner, thresholds, netlists = latch
    spot = point("hold", "rise_constraint")
    found, _ = characterise.search_points(cell, corner, [spot], thresholds, netlists, 4)
    figures = found[0]
    xs = np.round(figures["value"], 3) + 0.001 * np.arange(-3, 4)
    sweep, _ = outcomes(latch, spot, xs, constraint.WINDOW_FACTOR * figures["tdq_far"])
    shares = [outcome.disturbance for outcome in sweep]

    # the disturbance falls through 10% once, between the two runs around the hold value
    assert all(a > b for a, b in zip(shares, shares[1:]))
    crossing = next(k for k, share in enumerate(shares) if share < DISTURBANCE)
    assert xs[crossing - 1] < figures["value"] <= xs[crossing] + 1e-9
    assert all(outcome.latched for outcome in sweep)


# ----------------------------------------------------------------------------
# a latch that does not follow D
# ----------------------------------------------------------------------------
def test_latch_that_does_not_follow_d_names_the_point(latch, tmp_path):
    cell, corner, thresholds, netlists = latch
    text = netlists[0].read_text()
    # the input gate's devices tied off, so the storage node never sees D
    broken = text.replace("Xt1n m g  dn", "Xt1n m 0  dn").replace("Xt1p m gb dn", "Xt1p m vpwr dn")
    assert broken != text
    path = tmp_path / f"{CELL}.spice"
    path.write_text(broken)
    spot = point("setup", "rise_constraint")
    with pytest.raises(SearchError, match=re.escape(spot.label) + ".*does not latch"):
        characterise.search_points(cell, corner, [spot], thresholds, [path, netlists[1]], 2)
