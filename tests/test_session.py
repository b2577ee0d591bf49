# --------------------------------------------------------------------------
# test_session.py  sessions against lone runs, step, meas and run folders
# --------------------------------------------------------------------------
import dataclasses
import json
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kerf import cells, characterise, kit, results
from kerf.kit import ROOT
from kerf.measure import constraint, tables
from kerf.measure.edges import MeasureError, Thresholds
from kerf.spice import session as spice
from kerf.spice.raw import Plot, RawError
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


def constraint_run(bench, x, name, step=spice.MAX_STEP, after=(), point=None, start=None):
    """A run at x of POINT, its storage nodes preset for the state of START."""
    cell, corner, thresholds, netlists, default = bench
    point = point or default
    line = constraint.timeline(point, x, 1.2, thresholds, corner.vdd)
    run = spice.Run(name, line.stop, {"v_clk_n": line.clock, "v_d": line.data},
                    ("v(clk_n)", "v(d)", "v(q)"), step=step,
                    extra=constraint.preset_lines(cell.preset, start or point, corner.vdd),
                    after=list(after))
    return run, line, point


def session_of(bench, runs, label="test"):
    cell, corner, thresholds, netlists, _ = bench
    return spice.Session("constraint.sp", characterise.fields(cell, corner, "Q", netlists),
                         runs, label)


def tcq_of(bench, runs, cache=False):
    cell, corner, thresholds, netlists, _ = bench
    session = session_of(bench, [run for run, _, _ in runs])
    plots = spice.simulate(session, cache=cache)
    found = []
    for (run, line, point), plot in zip(runs, plots):
        outcome = constraint.outcome(point, line, plot["time"] * 1e9, plot["v(clk_n)"],
                                     plot["v(q)"], thresholds, corner.vdd)
        assert outcome.latched
        found.append(outcome.tcq)
    return found, session


def entry(key):
    return spice.BUILD / "cache" / key[:2] / f"{key}.raw"


@pytest.fixture
def folders(monkeypatch):
    """Run folders of the test, removed afterwards with those a failure keeps."""
    made = []
    original = spice.run_folder

    def recording():
        folder = original()
        made.append(folder)
        return folder

    monkeypatch.setattr(spice, "run_folder", recording)
    yield made
    for folder in made:
        shutil.rmtree(folder, ignore_errors=True)


def test_run_in_session_equals_run_alone(bench):
    xs = [1.0, 0.3, 0.012, 0.5]
    together, _ = tcq_of(bench, [constraint_run(bench, x, f"r{i}") for i, x in enumerate(xs)])
    alone, _ = tcq_of(bench, [constraint_run(bench, 0.012, "r0")])
    assert abs(together[2] - alone[0]) * 1e3 <= 0.1


def test_order_of_runs_in_a_session(bench):
    cell, corner, thresholds, netlists, point = bench
    falling = dataclasses.replace(point, table="fall_constraint")
    forward, _ = tcq_of(bench, [constraint_run(bench, 0.012, "r0"),
                                constraint_run(bench, 0.3, "r1", point=falling)])
    backward, _ = tcq_of(bench, [constraint_run(bench, 0.3, "r0", point=falling),
                                 constraint_run(bench, 0.012, "r1")])
    assert abs(forward[0] - backward[1]) * 1e3 <= 0.01
    assert abs(forward[1] - backward[0]) * 1e3 <= 0.01


@pytest.fixture(scope="module")
def steps(bench):
    """t_cq at the sweep step and at 1 ps: far, near setup, 1.1 ps above the failure."""
    xs = [1.0, 0.012, -0.0015]
    chosen, _ = tcq_of(bench, [constraint_run(bench, x, f"r{i}") for i, x in enumerate(xs)])
    fine, _ = tcq_of(bench, [constraint_run(bench, x, f"r{i}", step="1p") for i, x in enumerate(xs)])
    return np.abs(np.array(chosen) - np.array(fine)) * 1e3


def test_sweep_step_against_one_picosecond(steps):
    assert np.max(steps[:2]) <= 0.1


def test_sweep_step_misses_near_the_failing_point(steps):
    """Why the runs that decide a figure take the decisive step."""
    assert steps[2] > 0.1


# ----------------------------------------------------------------------------
# the decisive step at the setup and failing points of each flop and latch
# ----------------------------------------------------------------------------
STORAGE = ("kerf__dfntg_1", "kerf__dfnnand_1", "kerf__dlxtg_1")
CORNERS = ("tt_025C_1v80", "ss_125C_1v60")

# (cell, kind) of each step test: setup of every flop and latch, and recovery
CASES = [(name, "setup") for name in STORAGE + ("kerf__dfrtntg_1",)] + [
    ("kerf__dfrtntg_1", "recovery")]
HALF_STEP = "0.5p"


def deciding_runs(name, corner_name, xs, kind="setup"):
    """Outcomes at the committed reference point, rise_constraint of KIND, at each x
    for the decisive step and for half of it."""
    cell = cells.get(name)
    corner = kit.corner(corner_name)
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    netlists = [cells.write_netlist(name), cells.write_netlist("kerf__inv_1")]
    arc = next(arc for arc in results.load(name, corner_name)["arcs"] if arc["kind"] == kind)
    figures = arc["reference"]["rise_constraint"]
    point = constraint.Point(name, corner_name, kind, "rise_constraint", arc["pin"],
                             arc["clock"], cell.clock["edge"], "Q", 0.1, 0.1, mode=cell.mode,
                             side=characterise.side_of(arc))
    window = constraint.WINDOW_FACTOR * figures.get("tcq_min", figures.get("tdq_far"))
    saved = tuple(f"v({characterise.node(pin)})" for pin in (point.clock, point.pin, "Q"))
    runs, lines = [], []
    for step in (spice.DECISIVE_STEP, HALF_STEP):
        for key in xs:
            line = constraint.timeline(point, figures[key], window, thresholds, corner.vdd)
            runs.append(spice.Run(f"r{len(runs)}", line.stop,
                                  characterise.run_sources(point, line, corner.vdd),
                                  saved, step=step,
                                  extra=constraint.preset_lines(cell.preset, point, corner.vdd)))
            lines.append(line)
    session = spice.Session("constraint.sp", characterise.fields(cell, corner, "Q", netlists),
                            runs, f"{name} {corner_name} decisive step")
    plots = spice.simulate(session, cache=False)
    found = [constraint.outcome(point, line, plot["time"] * 1e9, plot[saved[0]], plot[saved[2]],
                                thresholds, corner.vdd, plot[saved[1]])
             for line, plot in zip(lines, plots)]
    return found[:len(xs)], found[len(xs):]


def test_decisive_far_run_in_the_shorter_window(bench):
    """The decisive far run ends 4 t_cq,min after the edge, not 4 ns; t_cq is the same."""
    cell, corner, thresholds, netlists, point = bench
    far = characterise.far_form(point)
    found = []
    for window in (constraint.FAR_WINDOW, 1.2):
        line = constraint.timeline(far, 2.0, window, thresholds, corner.vdd)
        run = spice.Run("r", line.stop, {"v_clk_n": line.clock, "v_d": line.data},
                        ("v(clk_n)", "v(d)", "v(q)"), step=spice.DECISIVE_STEP,
                        extra=constraint.preset_lines(cell.preset, far, corner.vdd))
        plot = spice.simulate(session_of(bench, [run]), cache=False)[0]
        found.append(constraint.outcome(far, line, plot["time"] * 1e9, plot["v(clk_n)"],
                                        plot["v(q)"], thresholds, corner.vdd).tcq)
    assert abs(found[0] - found[1]) * 1e3 <= 0.001


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name, kind", CASES)
def test_decisive_step_at_the_setup_point(name, kind, corner):
    (decisive,), (half,) = deciding_runs(name, corner, ["value"], kind)
    assert decisive.latched and half.latched
    assert abs(decisive.tcq - half.tcq) * 1e3 <= 0.1


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name, kind", CASES)
def test_decisive_step_at_the_failing_point(name, kind, corner):
    """t_cq a picosecond above the failure moves by a picosecond or more with the step,
    so the figure is the outcome on each side of the failing value."""
    decisive, half = deciding_runs(name, corner, ["failing", "passing_at_failure"], kind)
    assert [outcome.latched for outcome in decisive] == [False, True]
    assert [outcome.latched for outcome in half] == [False, True]


def test_tcq_against_ngspice_meas(bench):
    corner = bench[1]
    run, line, point = constraint_run(bench, 0.3, "r0")
    half = corner.vdd / 2
    run.after = [f"meas tran tcq trig v(clk_n) val={half:g} fall=1 targ v(q) val={half:g} rise=1"]
    found, session = tcq_of(bench, [(run, line, point)])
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


def test_unreadable_cache_entry_is_simulated_again(bench, capsys):
    runs = [constraint_run(bench, 0.4, "r0")]
    first, session = tcq_of(bench, runs, cache=True)
    path = entry(spice.run_keys(session)[0])
    path.write_bytes(path.read_bytes()[:-500])
    capsys.readouterr()
    again, _ = tcq_of(bench, runs, cache=True)
    assert again == first
    assert path.stat().st_size > 1000
    assert "cache entry dropped" in capsys.readouterr().err


def test_run_key_ignores_companions_and_name(bench):
    near = constraint_run(bench, 0.012, "r0")[0]
    keys = spice.run_keys(session_of(bench, [constraint_run(bench, 0.3, "r0")[0],
                                             constraint_run(bench, 0.012, "r1")[0]]))
    other = spice.run_keys(session_of(bench, [near], "other"))
    assert keys[1] == other[0]
    assert keys[0] != keys[1]

    # a changed tran line or alter line makes another entry
    fine = spice.run_keys(session_of(bench, [dataclasses.replace(near, step="1p")]))
    extra = [line.replace("dc = 0", "dc = 0.1") for line in near.extra]
    assert extra != near.extra
    altered = spice.run_keys(session_of(bench, [dataclasses.replace(near, extra=extra)]))
    assert len({other[0], fine[0], altered[0]}) == 3


def test_run_key_follows_included_netlist(bench, tmp_path, monkeypatch):
    cell, corner, thresholds, netlists, point = bench
    run = constraint_run(bench, 0.4, "r0")[0]

    def key(paths):
        deck = characterise.fields(cell, corner, "Q", paths)
        return spice.run_keys(spice.Session("constraint.sp", deck, [run]))[0]

    before = key(netlists)

    # copies under another root, one with a longer transistor
    same = [tmp_path / "same" / path.name for path in netlists]
    changed = [tmp_path / "changed" / path.name for path in netlists]
    for folder in (same, changed):
        folder[0].parent.mkdir()
        for source, copy in zip(netlists, folder):
            copy.write_text(source.read_text())
    text = netlists[0].read_text()
    assert "w=0.42 l=0.15" in text
    changed[0].write_text(text.replace("w=0.42 l=0.15", "w=0.42 l=0.30", 1))
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert key(same) == before
    assert key(changed) != before


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------
def test_missing_ngspice(bench, monkeypatch):
    monkeypatch.setenv("KERF_NGSPICE", "ngspice-absent")
    with pytest.raises(SimulationError, match="ngspice not found"):
        spice.ngspice()


def test_short_plot_is_a_raw_error():
    run = spice.Run("r0", 1.0, {}, ("v(q)",))
    variables = ["time", "v(q)"]
    full = np.linspace(0.0, 1e-9, 101)
    short = full[:60]
    plot = Plot("t", "Transient Analysis", "real", variables,
                {"time": full, "v(q)": np.zeros_like(full)})
    assert spice.check_plot("r0.raw", [plot], run) is plot
    plot = Plot("t", "Transient Analysis", "real", variables,
                {"time": short, "v(q)": np.zeros_like(short)})
    with pytest.raises(RawError, match="ends at"):
        spice.check_plot("r0.raw", [plot], run)


def test_short_transient_fails_the_session(bench, folders):
    # a second, shorter tran leaves the write line a plot that ends early
    run = constraint_run(bench, 0.3, "r0", after=["tran 1p 0.3n 0 10p"])[0]
    session = session_of(bench, [run], "short")
    with pytest.raises(SimulationError, match=r"session short \(.*\.sp\): .*ends at"):
        spice.simulate(session, cache=False)


def test_error_in_second_run_caches_nothing(bench, folders):
    first = constraint_run(bench, 0.61, "r0")[0]
    second = constraint_run(bench, 0.3, "r1")[0]
    second.extra.append("alter vnothing dc = 1")
    session = session_of(bench, [first, second], "second")
    key = spice.run_keys(session)[0]
    entry(key).unlink(missing_ok=True)
    with pytest.raises(SimulationError) as caught:
        spice.simulate(session, cache=True)
    deck = folders[0] / f"{spice.cache_key(spice.render(session))[:16]}.sp"
    assert f"session second ({deck})" in str(caught.value)
    assert not entry(key).exists()


def test_ngspice_error_names_the_deck(bench, folders):
    cell, corner, thresholds, netlists, point = bench
    deck = characterise.fields(cell, corner, "Q", netlists)
    deck["sources"] += "\nxbroken q 0 no_such_subcircuit"
    run = constraint_run(bench, 0.4, "r0")[0]
    with pytest.raises(SimulationError, match=r"session broken \(.*\.sp\)"):
        spice.simulate(spice.Session("constraint.sp", deck, [run], "broken"), cache=False)


def test_unfilled_deck_field(bench):
    cell, corner, thresholds, netlists, point = bench
    deck = characterise.fields(cell, corner, "Q", netlists)
    del deck["ports"]
    with pytest.raises(SimulationError, match="ports"):
        spice.render(spice.Session("constraint.sp", deck, []))


def test_preset_for_the_other_table_is_a_measure_error(bench):
    cell, corner, thresholds, netlists, point = bench
    falling = dataclasses.replace(point, table="fall_constraint")
    run, line, point = constraint_run(bench, 0.3, "r0", start=falling)
    plot = spice.simulate(session_of(bench, [run], "preset"), cache=False)[0]
    with pytest.raises(MeasureError, match="does not start from the state"):
        constraint.outcome(point, line, plot["time"] * 1e9, plot["v(clk_n)"], plot["v(q)"],
                           thresholds, corner.vdd)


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


def test_split_over_the_workers():
    assert spice.split([], 8) == []
    runs = list(range(45))
    chunks = spice.split(runs, 8)
    assert [len(chunk) for chunk in chunks] == [12, 11, 11, 11]
    assert [run for chunk in chunks for run in chunk] == runs
    assert spice.split(list(range(19)), 8) == [list(range(19))]
    assert len(spice.split(list(range(20)), 8)) == 2
    assert [len(chunk) for chunk in spice.split(list(range(1000)), 8)] == [125] * 8
    assert spice.split(list(range(5)), 1) == [list(range(5))]
    # decisive runs, dearer, go three or more a session
    assert [len(chunk) for chunk in spice.split(list(range(8)), 8,
                                                spice.MINIMUM_DECISIVE_RUNS)] == [4, 4]


def test_model_section_against_library_statement(bench):
    """The deck that inlines the tt section gives the .lib statement's t_cq."""
    cell, corner, thresholds, netlists, point = bench
    runs = [constraint_run(bench, x, f"r{i}") for i, x in enumerate((0.3, 0.012))]
    section, _ = tcq_of(bench, runs)
    fields = characterise.fields(cell, corner, "Q", netlists)
    fields["header"] = (f'.lib "{kit.model_library()}" {corner.process}\n.temp {corner.temp:g}\n'
                        f".param vdd={corner.vdd:g}")
    session = spice.Session("constraint.sp", fields, [run for run, _, _ in runs], "lib")
    plots = spice.simulate(session, cache=False)
    statement = [constraint.outcome(point, line, plot["time"] * 1e9, plot["v(clk_n)"], plot["v(q)"],
                                    thresholds, corner.vdd).tcq
                 for (_, line, _), plot in zip(runs, plots)]
    assert np.max(np.abs(np.array(section) - np.array(statement))) * 1e3 <= 1e-6


# ----------------------------------------------------------------------------
# transients stopped at their stop time
# ----------------------------------------------------------------------------
STOPS = [spice.Run("d0", 19.944, {}, ("v(b)", "v(y)")), spice.Run("d1", 9.5, {}, ("v(b)", "v(y)"))]
BATCH_END = ("Error: incomplete or empty netlist\n"
             '       or no ".plot", ".print", or ".fourier" lines in batch mode;\n'
             "no simulations run!\n")


def stopped(time="1.9944e-08", step="2.5e-24"):
    return ("doAnalyses: TRAN:  Timestep too small; "
            f'time = {time}, timestep = {step}: trouble with node "v_b#branch"\n\n\n'
            "tran simulation(s) aborted\n")


def test_stop_at_the_stop_time_is_accepted():
    assert spice.stops_at_end(stopped() + BATCH_END, STOPS) == (1, [])


def test_stop_before_the_stop_time_is_an_error():
    ended, remaining = spice.stops_at_end(stopped(time="1.5e-08") + BATCH_END, STOPS)
    assert ended == 0
    assert any("Timestep too small" in line for line in remaining)


def test_stop_on_a_real_step_is_an_error():
    ended, remaining = spice.stops_at_end(stopped(step="1e-15") + BATCH_END, STOPS)
    assert ended == 0
    assert any("timestep = 1e-15" in line for line in remaining)


def test_other_errors_remain_beside_an_accepted_stop():
    unknown = "Error: unknown subckt: xdut a b 0 0 vdd vdd y kerf__nand3_1"
    ended, remaining = spice.stops_at_end(f"{unknown}\n" + stopped() + BATCH_END, STOPS)
    assert ended == 1
    assert remaining == [unknown]


def test_second_abort_remains_beside_an_accepted_stop():
    # the second transient's cause is a line the error pattern does not catch
    other = "doAnalyses: TRAN:  iteration limit reached\n\ntran simulation(s) aborted\n"
    ended, remaining = spice.stops_at_end(stopped() + other + BATCH_END, STOPS)
    assert ended == 1
    assert "tran simulation(s) aborted" in remaining


def test_transient_stopped_at_its_stop_time():
    """ngspice 45 ends nand2 B to Y at 1.5 ns and 0.1749 pF with a tiny step at 19.944 ns."""
    cell = cells.get("kerf__nand2_1")
    corner = kit.corner(CORNER)
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    arc = next(arc for arc in cell.arcs_of("combinational") if arc["from"] == "B")
    sources, edges, stop = tables.combinational_stimulus(cell, arc, 1.5, 0.1749, thresholds,
                                                         corner.vdd)
    assert stop == pytest.approx(19.944)

    stimulus = {characterise.source(pin): points for pin, points in sources.items()}
    run = spice.Run("d0", stop, stimulus, ("v(b)", "v(y)"), step=tables.STEP,
                    extra=["alter cload = 0.1749p"])
    deck = characterise.fields(cell, corner, "Y", [cells.write_netlist(cell.name)],
                               levels=arc["side"], load=0.1749)
    session = spice.Session("arc.sp", deck, [run], "end stop")
    plot = spice.simulate(session, cache=False)[0]
    assert abs(plot["time"][-1] - stop * 1e-9) <= stop * 1e-9 * 1e-6
    assert re.search(r"Timestep too small; time = 1\.9944e-0?8", session.log)

    values = tables.measure_delays(plot["time"] * 1e9, plot["v(b)"], plot["v(y)"], edges,
                                   [True, False], 1.5, thresholds, corner.vdd)
    assert set(values) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert all(np.isfinite(value) and value > 0 for value in values.values())


# ----------------------------------------------------------------------------
# a transient that stalls part-way
# ----------------------------------------------------------------------------
def test_stall_lines_apart_from_other_errors():
    unknown = "Error: unknown subckt: xdut a b 0 0 vdd vdd y kerf__nand3_1"
    ended, errors = spice.stops_at_end(stopped(time="1.5e-08") + BATCH_END, STOPS)
    assert spice.stalls_of(errors, ended) == ([1.5e-08], [])
    ended, errors = spice.stops_at_end(f"{unknown}\n" + stopped(time="1.5e-08") + BATCH_END,
                                       STOPS)
    assert spice.stalls_of(errors, ended) == ([1.5e-08], [unknown])


def test_second_abort_remains_beside_a_stall():
    other = "doAnalyses: TRAN:  iteration limit reached\n\ntran simulation(s) aborted\n"
    ended, errors = spice.stops_at_end(stopped(time="1.5e-08") + other + BATCH_END, STOPS)
    times, remaining = spice.stalls_of(errors, ended)
    assert times == [1.5e-08]
    assert "tran simulation(s) aborted" in remaining


@pytest.mark.parametrize("step, finer", [("1p", "0.97p"), ("10p", "9.7p")])
def test_finer_step(step, finer):
    assert spice.finer(step) == finer


def test_finer_step_of_a_garbled_step():
    with pytest.raises(SimulationError, match="'p1' is not a number"):
        spice.finer("p1")


@pytest.fixture(scope="module")
def stalling():
    """kerf__dfnnand_1's far run at tt after a clock cycle, clock 0.375 ns and data
    0.01 ns at t_dc = 2 ns, stalls at 1 ps where its data ramp starts (3.6125 ns)."""
    from kerf import verify
    bench = verify.Bench("kerf__dfnnand_1", CORNER, jobs=1)
    point = bench.point("setup", "rise_constraint", 0.375, 0.01, history="cycle")
    return bench, point


def stalling_session(stalling, stalls):
    bench, point = stalling
    line = constraint.timeline(point, 2.0, 0.8294286, bench.thresholds, bench.corner.vdd)
    run = spice.Run("s0", line.stop, {characterise.source(point.clock): line.clock,
                                      characterise.source(point.pin): line.data},
                    ("v(clk_n)", "v(d)", "v(q)"), step=spice.DECISIVE_STEP,
                    extra=constraint.preset_lines(bench.cell.preset, point, bench.corner.vdd))
    return spice.Session("constraint.sp", bench.fields, [run], "stall", stalls=stalls)


def test_stalled_run_fails_a_session_that_allows_no_stall(stalling, folders):
    with pytest.raises(SimulationError, match="Timestep too small; time = 3.6125e-09"):
        spice.simulate(stalling_session(stalling, False), cache=False)


def test_stalled_run_comes_back_as_none(stalling, folders):
    assert spice.simulate(stalling_session(stalling, True), cache=False) == [None]


def test_stalled_run_simulated_again_at_a_finer_step(stalling):
    bench, point = stalling
    before = bench.rounds
    outcome, = bench.run([(point, 2.0, 0.8294286)], step=spice.DECISIVE_STEP)
    assert bench.rounds - before == 2
    assert outcome.latched and 0.2 < outcome.tcq < 0.5


def test_run_that_stalls_twice_stops_its_point(bench, monkeypatch):
    cell, corner, thresholds, netlists, point = bench
    steps = []

    def stalled(sessions, **options):
        steps.append({run.step for session in sessions for run in session.runs})
        assert all(session.stalls for session in sessions)
        return [[None] * len(session.runs) for session in sessions]

    monkeypatch.setattr(spice, "simulate_all", stalled)
    with pytest.raises(MeasureError, match=r"stalls \(timestep too small\) at the maximum "
                                           r"step and at 0.97 of it"):
        characterise.search_points(cell, corner, [point], thresholds, netlists, 1,
                                   warm_start=False)
    assert steps == [{spice.MAX_STEP}, {spice.finer(spice.MAX_STEP)}]
