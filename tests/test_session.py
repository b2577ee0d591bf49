# --------------------------------------------------------------------------
# test_session.py  sessions against lone runs, step, meas and run folders
# --------------------------------------------------------------------------
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from kerf import cells, characterise, kit
from kerf.kit import ROOT
from kerf.measure import constraint, tables
from kerf.measure.edges import MeasureError, Thresholds
from kerf.spice import session as spice
from kerf.spice.session import SimulationError

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def bench():
    cell = cells.get("kerf__dfntg_1")
    corner = kit.corner(CORNER)
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    netlists = [cells.write_netlist(cell.name), cells.write_netlist("kerf__inv_1")]
    point = constraint.Point(cell.name, CORNER, "setup", "rise_constraint", "D", "CLK_N", "fall",
                             "Q", 0.1, 0.1)
    return cell, corner, thresholds, netlists, point


def constraint_run(bench, x, name, step=spice.MAX_STEP, after=()):
    cell, corner, thresholds, netlists, point = bench
    line = constraint.timeline(point, x, 1.2, thresholds, corner.vdd)
    run = spice.Run(name, line.stop, {"v_clk_n": line.clock, "v_d": line.data},
                    ("v(clk_n)", "v(d)", "v(q)"), step=step, after=list(after))
    return run, line


def tcq_of(bench, runs, cache=False):
    cell, corner, thresholds, netlists, point = bench
    session = spice.Session("constraint.sp", characterise.fields(cell, corner, "Q", netlists),
                            [run for run, _ in runs], "test")
    plots = spice.simulate(session, cache=cache)
    found = []
    for (run, line), plot in zip(runs, plots):
        outcome = constraint.outcome(point, line, plot["time"] * 1e9, plot["v(clk_n)"],
                                     plot["v(q)"], thresholds, corner.vdd)
        assert outcome.latched
        found.append(outcome.tcq)
    return found, session


def test_run_in_session_equals_run_alone(bench):
    xs = [1.0, 0.3, 0.012, 0.5]
    together, _ = tcq_of(bench, [constraint_run(bench, x, f"r{i}") for i, x in enumerate(xs)])
    alone, _ = tcq_of(bench, [constraint_run(bench, 0.012, "r0")])
    assert abs(together[2] - alone[0]) * 1e3 <= 0.1


def test_max_step_against_one_picosecond(bench):
    xs = [1.0, 0.012]
    chosen, _ = tcq_of(bench, [constraint_run(bench, x, f"r{i}") for i, x in enumerate(xs)])
    fine, _ = tcq_of(bench, [constraint_run(bench, x, f"r{i}", step="1p") for i, x in enumerate(xs)])
    assert np.max(np.abs(np.array(chosen) - np.array(fine))) * 1e3 <= 0.1


def test_tcq_against_ngspice_meas(bench):
    cell, corner, thresholds, netlists, point = bench
    run, line = constraint_run(bench, 0.3, "r0")
    half = corner.vdd / 2
    run.after = [f"meas tran tcq trig v(clk_n) val={half:g} fall=2 targ v(q) val={half:g} rise=1"]
    found, session = tcq_of(bench, [(run, line)])
    match = re.search(r"^tcq\s*=\s*([-+0-9.eE]+)", session.log, re.M)
    assert match, "no .meas result in the log"
    assert abs(float(match.group(1)) * 1e9 - found[0]) * 1e3 <= 0.05


def test_delay_against_one_picosecond(bench):
    cell, corner, thresholds, netlists, _ = bench
    arc = cell.arcs_of("edge")[0]
    values = {}
    for step in (tables.STEP, "1p"):
        sources, edges, stop = tables.edge_stimulus(cell, arc, 0.1, 0.0093508, thresholds,
                                                    corner.vdd)
        run = spice.Run("d0", stop, {f"v_{pin.lower()}": pts for pin, pts in sources.items()},
                        ("v(clk_n)", "v(q)"), step=step, extra=["alter cload = 0.0093508p"])
        deck = characterise.fields(cell, corner, "Q", netlists[:1], load=0.0093508)
        plot = spice.simulate(spice.Session("arc.sp", deck, [run], "step"), cache=False)[0]
        values[step] = tables.measure_delays(plot["time"] * 1e9, plot["v(clk_n)"], plot["v(q)"],
                                             edges, [False, False], 0.1, thresholds, corner.vdd)
    for name in values["1p"]:
        assert abs(values[tables.STEP][name] - values["1p"][name]) * 1e3 <= 0.1, name


# ----------------------------------------------------------------------------
# run folders and cache
# ----------------------------------------------------------------------------
SCRIPT = """
import json, sys
sys.path.insert(0, {root!r})
from tests.test_session import *
from kerf.measure.edges import Thresholds
cell = cells.get("kerf__dfntg_1")
corner = kit.corner("tt_025C_1v80")
thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
netlists = [cells.write_netlist(cell.name), cells.write_netlist("kerf__inv_1")]
point = constraint.Point(cell.name, "tt_025C_1v80", "setup", "rise_constraint", "D", "CLK_N",
                         "fall", "Q", 0.1, 0.1)
bench = (cell, corner, thresholds, netlists, point)
folders = []
original = spice.run_folder
def recording():
    folder = original()
    folders.append(str(folder))
    return folder
spice.run_folder = recording
found, _ = tcq_of(bench, [constraint_run(bench, {x}, "r0")], cache=True)
print(json.dumps({{"tcq": found[0], "folders": folders}}))
"""


def test_two_searches_at_once_share_no_file(bench, tmp_path, monkeypatch):
    """Two processes in one build folder, same run names, different points."""
    processes = [subprocess.Popen([sys.executable, "-c", SCRIPT.format(root=str(ROOT), x=x)],
                                  cwd=ROOT, stdout=subprocess.PIPE, text=True)
                 for x in (1.0, 0.012)]
    outputs = [json.loads(process.communicate()[0].strip().splitlines()[-1])
               for process in processes]
    assert all(process.returncode == 0 for process in processes)
    far, near = outputs
    assert set(far["folders"]).isdisjoint(near["folders"])
    alone, _ = tcq_of(bench, [constraint_run(bench, 0.012, "r0")])
    assert abs(near["tcq"] - alone[0]) * 1e3 <= 0.1
    assert abs(far["tcq"] - near["tcq"]) * 1e3 > 1.0


def test_unreadable_cache_entry_is_simulated_again(bench):
    runs = [constraint_run(bench, 0.4, "r0")]
    first, session = tcq_of(bench, runs, cache=True)
    key = spice.cache_key(spice.render(session))
    entry = spice.BUILD / "cache" / key[:2] / key / "r0.raw"
    entry.write_bytes(entry.read_bytes()[:-500])
    again, _ = tcq_of(bench, runs, cache=True)
    assert again == first
    assert entry.stat().st_size > 1000


def test_cache_key_follows_included_netlist(bench, tmp_path, monkeypatch):
    cell, corner, thresholds, netlists, point = bench
    deck = spice.render(spice.Session("constraint.sp",
                                      characterise.fields(cell, corner, "Q", netlists),
                                      [constraint_run(bench, 0.4, "r0")[0]]))
    before = spice.cache_key(deck)
    copy = tmp_path / "kerf__dfntg_1.spice"
    copy.write_text(netlists[0].read_text().replace("w=0.42 l=0.15", "w=0.42 l=0.30", 1))
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    changed = spice.cache_key(deck.replace(str(netlists[0]), str(copy)))
    assert before != changed


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------
def test_missing_ngspice(bench, monkeypatch):
    monkeypatch.setenv("KERF_NGSPICE", "ngspice-absent")
    with pytest.raises(SimulationError, match="ngspice not found"):
        spice.ngspice()


def test_ngspice_error_names_the_deck(bench):
    cell, corner, thresholds, netlists, point = bench
    deck = characterise.fields(cell, corner, "Q", netlists)
    deck["sources"] += "\nxbroken q 0 no_such_subcircuit"
    run, _ = constraint_run(bench, 0.4, "r0")
    with pytest.raises(SimulationError, match=r"session broken \(.*\.sp\)"):
        spice.simulate(spice.Session("constraint.sp", deck, [run], "broken"), cache=False)


def test_unfilled_deck_field(bench):
    cell, corner, thresholds, netlists, point = bench
    deck = characterise.fields(cell, corner, "Q", netlists)
    del deck["ports"]
    with pytest.raises(SimulationError, match="ports"):
        spice.render(spice.Session("constraint.sp", deck, []))


def test_failed_measure_names_the_edge(bench):
    time = np.linspace(0.0, 5.0, 501)
    flat = np.zeros_like(time)
    ramp = np.clip((time - 1.0) / 0.1, 0.0, 1.0) * 1.8
    thresholds = bench[2]
    with pytest.raises(MeasureError, match="output does not rise"):
        tables.measure_delays(time, ramp, flat, [(1.05, 1)], [True], 0.06, thresholds, 1.8)


def test_workers_setting(monkeypatch):
    monkeypatch.setenv("KERF_WORKERS", "3")
    assert spice.workers() == 3
    monkeypatch.setenv("KERF_WORKERS", "three")
    with pytest.raises(SimulationError, match="KERF_WORKERS"):
        spice.workers()


def test_split_keeps_order_and_minimum():
    runs = list(range(50))
    chunks = spice.split(runs, 8, minimum=24)
    assert [run for chunk in chunks for run in chunk] == runs
    assert len(chunks) == 3 and min(len(chunk) for chunk in chunks) >= 16
    assert len(spice.split(list(range(600)), 8)) == 8
    assert spice.split(list(range(7)), 8) == [list(range(7))]
