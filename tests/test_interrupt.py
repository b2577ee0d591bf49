# --------------------------------------------------------------------------
# test_interrupt.py  interrupted runs, stale cache entries and deck errors
# --------------------------------------------------------------------------
import hashlib
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from kerf import cells, characterise, kit
from kerf.kit import ROOT
from kerf.measure import constraint
from kerf.measure.edges import Thresholds
from kerf.spice import session as spice
from kerf.spice.raw import read_raw
from kerf.spice.session import SimulationError

CELL = "kerf__dfntg_1"
CORNER = "tt_025C_1v80"
PROJECT = ("kerf", "cells", "decks", "signoff", "results")
SAVE = ("v(clk_n)", "v(d)", "v(q)")

# polls of 0.1 s for ngspice to start; the stop is allowed 10 s, well short of
# the time that the first round's sessions run
POLLS = 600
POLL = 0.1
STOP_TIMEOUT = 10


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    netlists = tmp_path_factory.mktemp("netlists")
    cell = cells.get(CELL)
    corner = kit.corner(CORNER)
    thresholds = Thresholds.from_header(kit.read_header(kit.kit_liberty()))
    paths = [cells.write_netlist(CELL, netlists), cells.write_netlist("kerf__inv_1", netlists)]
    point = constraint.Point(CELL, CORNER, "setup", "rise_constraint", "D", "CLK_N", "fall", "Q",
                             0.1, 0.1)
    return cell, corner, thresholds, paths, point


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Cache and run folders under the test's temporary folder, and no stop in force."""
    folder = tmp_path / "build"
    monkeypatch.setattr(spice, "BUILD", folder)
    monkeypatch.setattr(spice, "_stopping", threading.Event())
    return folder


def constraint_session(bench, xs=(0.4,), label="test", netlists=None):
    cell, corner, thresholds, paths, point = bench
    runs = []
    for i, x in enumerate(xs):
        line = constraint.timeline(point, x, 1.2, thresholds, corner.vdd)
        runs.append(spice.Run(f"r{i}", line.stop, {"v_clk_n": line.clock, "v_d": line.data}, SAVE,
                              extra=constraint.preset_lines(cell.preset, point, corner.vdd)))
    deck = characterise.fields(cell, corner, "Q", netlists or paths)
    return spice.Session("constraint.sp", deck, runs, label)


def entries(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def clean_build(folder):
    """No run folder left, no temporary cache file, every cache entry whole."""
    assert not any((folder / "run").iterdir())
    cache = list((folder / "cache").rglob("*")) if (folder / "cache").exists() else []
    assert not [path for path in cache if path.name.startswith(".tmp-")]
    for path in cache:
        if path.is_file():
            read_raw(path)


def digests(root):
    return {path: hashlib.sha256(path.read_bytes()).hexdigest()
            for name in PROJECT for path in sorted((root / name).rglob("*")) if path.is_file()}


# ----------------------------------------------------------------------------
# ngspice processes
# ----------------------------------------------------------------------------
def ngspice_children(parent):
    """Running ngspice processes that PARENT started."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name == "ngspice" and int(fields[1]) == parent and fields[0] != "Z":
            found.append(int(entry.name))
    return found


def ngspice_below(folder):
    """Live ngspice processes whose working folder is below FOLDER."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if name == "ngspice" and cwd.startswith(str(folder)):
            found.append(int(entry.name))
    return found


# ----------------------------------------------------------------------------
# SIGINT during kerf characterise
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("target", ["process", "group"])
def test_sigint_stops_characterise(tmp_path, target):
    copy = tmp_path / "project"
    for name in PROJECT:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    sources = digests(copy)
    results = tmp_path / "results"
    env = dict(os.environ, KERF_WORKERS="2", PYTHONDONTWRITEBYTECODE="1")
    for name in ("MAKEFLAGS", "SIGNOFF_DIR"):
        env.pop(name, None)

    # the copy's kerf is imported from the working folder, so its build/ is used
    process = subprocess.Popen(
        [sys.executable, "-m", "kerf.cli", "characterise", CELL, "--corner", CORNER,
         "--results", str(results)],
        cwd=copy, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
        start_new_session=True)
    try:
        for _ in range(POLLS):
            running = ngspice_children(process.pid)
            if running or process.poll() is not None:
                break
            time.sleep(POLL)
        assert running, "no ngspice started"

        if target == "group":
            os.killpg(process.pid, signal.SIGINT)
        else:
            os.kill(process.pid, signal.SIGINT)
        out, err = process.communicate(timeout=STOP_TIMEOUT)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()

    assert process.returncode == 130
    assert err == "kerf: interrupted\n"
    assert not ngspice_below(copy)
    assert not (results.exists() and entries(results))
    assert digests(copy) == sources
    clean_build(copy / "build")


def test_stop_kills_a_running_session(bench, build):
    session = constraint_session(bench, xs=(0.4, 0.3, 0.2, 0.1, 0.05, 0.02), label="stopped")
    caught = []

    def simulate():
        try:
            spice.simulate(session, cache=True)
        except BaseException as error:
            caught.append(error)

    worker = threading.Thread(target=simulate)
    worker.start()
    for _ in range(POLLS):
        processes = list(spice._live)
        if processes or not worker.is_alive():
            break
        time.sleep(POLL)
    assert processes, "no ngspice started"

    spice.stop_sessions()
    worker.join(STOP_TIMEOUT)
    assert not worker.is_alive()
    assert len(caught) == 1 and isinstance(caught[0], KeyboardInterrupt)
    assert all(process.returncode == -signal.SIGKILL for process in processes)
    assert not spice._live

    # a session asked for after the stop starts no ngspice
    with pytest.raises(KeyboardInterrupt):
        spice.simulate(constraint_session(bench, label="after"), cache=True)
    clean_build(build)
    assert not (build / "cache").exists()


def test_interrupt_inside_popen_loses_no_child(bench, build, monkeypatch):
    started = []
    popen = subprocess.Popen

    def interrupted_popen(*args, **options):
        process = popen(*args, **options)
        started.append(process)
        # as if SIGINT came while the main thread was inside Popen
        spice.on_interrupt(signal.SIGINT, None)
        return process

    monkeypatch.setattr(spice.subprocess, "Popen", interrupted_popen)
    with pytest.raises(KeyboardInterrupt):
        spice.simulate(constraint_session(bench, label="popen"), cache=True)
    assert len(started) == 1 and started[0].returncode == -signal.SIGKILL
    assert not spice._live
    clean_build(build)


@pytest.mark.parametrize("ending", ["exit 130", "kill -INT $$"], ids=["exit", "signal"])
def test_ngspice_ended_by_the_terminal_interrupt(bench, build, monkeypatch, tmp_path, ending):
    """ngspice exits 130, or dies of SIGINT, when the signal reaches it before kerf's
    handler has run."""
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\n{ending}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("KERF_NGSPICE", str(fake))
    monkeypatch.setattr(spice, "_version", "ngspice-45 (test)")
    with pytest.raises(KeyboardInterrupt):
        spice.simulate(constraint_session(bench, label="terminal"), cache=False)
    clean_build(build)


def test_run_folders_of_this_process_removed(build):
    ours = [spice.run_folder(), spice.run_folder()]
    other = build / "run" / "w1-other"
    other.mkdir()
    (ours[0] / "kept.log").write_text("a failed session's log\n")
    spice.remove_run_folders()
    assert not any(folder.exists() for folder in ours)
    assert other.is_dir()


# ----------------------------------------------------------------------------
# cache entries that do not match their run
# ----------------------------------------------------------------------------
def rename_vectors(path, names):
    """Give the variables of a raw file NAMES in place of their own, data unchanged."""
    header, data = path.read_bytes().split(b"Binary:\n", 1)
    lines = header.decode("latin-1").split("\n")
    start = lines.index("Variables:") + 1
    for i, name in enumerate(names):
        index, _, kind = lines[start + i].split("\t")[1:]
        lines[start + i] = f"\t{index}\t{name}\t{kind}"
    path.write_bytes("\n".join(lines).encode("latin-1") + b"Binary:\n" + data)


@pytest.mark.parametrize("names", [("time", "v(clk_n)", "v(q)", "v(d)"),
                                   ("time", "v(clk_n)", "v(d)", "v(qn)")],
                         ids=["exchanged", "renamed"])
def test_mismatched_cache_entry_is_simulated_again(bench, build, capsys, names):
    session = constraint_session(bench, label="cache")
    first = spice.simulate(session, cache=True)[0]
    key = spice.run_keys(session)[0]
    entry = build / "cache" / key[:2] / f"{key}.raw"
    assert read_raw(entry)[0].variables == ["time", *SAVE]

    rename_vectors(entry, names)
    capsys.readouterr()
    again = spice.simulate(session, cache=True)[0]
    err = capsys.readouterr().err
    assert (f"kerf: warning: cache entry dropped and simulated again: {entry}: vectors "
            f"{' '.join(names)}, expected time {' '.join(SAVE)}") in err
    for name in ("time", *SAVE):
        assert np.array_equal(again[name], first[name])

    # the entry is written again whole, and a third run reads it without a warning
    assert read_raw(entry)[0].variables == ["time", *SAVE]
    third = spice.simulate(session, cache=True)[0]
    assert "cache entry dropped" not in capsys.readouterr().err
    assert np.array_equal(third["v(q)"], first["v(q)"])
    assert entries(build / "cache") == [entry.relative_to(build / "cache")]
    clean_build(build)


# ----------------------------------------------------------------------------
# ngspice errors in a deck
# ----------------------------------------------------------------------------
def test_unknown_subcircuit_names_deck_and_error(bench, build, tmp_path):
    # the load inverter copied with a misspelt subcircuit name
    cell, corner, thresholds, paths, point = bench
    copies = tmp_path / "netlists"
    copies.mkdir()
    misspelt = copies / "kerf__inv_1.spice"
    text = paths[1].read_text()
    misspelt.write_text(text.replace("kerf__inv_1 A", "kerf__inv_l A").replace(
        ".ends kerf__inv_1", ".ends kerf__inv_l"))
    assert misspelt.read_text() != text
    session = constraint_session(bench, xs=(0.4, 0.3, 0.2), label="misspelt",
                                 netlists=[paths[0], misspelt])

    with pytest.raises(SimulationError) as caught:
        spice.simulate(session, cache=True)
    message = str(caught.value)
    folders = list((build / "run").iterdir())
    assert len(folders) == 1
    name = spice.cache_key(spice.render(session))[:16]
    deck, log = folders[0] / f"{name}.sp", folders[0] / f"{name}.log"
    headline, *lines = message.splitlines()
    assert headline == f"session misspelt ({deck}): ngspice exited 1, log {log}"
    assert any(line.startswith("Error: unknown subckt: xload1 ") for line in lines)
    assert all(line in log.read_text() for line in lines)

    # the deck and its log stay for inspection, nothing is cached
    assert {path.name for path in folders[0].iterdir()} == {".spiceinit", deck.name, log.name}
    assert deck.read_text() == spice.render(session)
    assert not (build / "cache").exists()


def test_failed_session_keeps_deck_and_log_only(bench, build, monkeypatch):
    session = constraint_session(bench, xs=(0.4, 0.3), label="second")
    session.runs[1].extra.append("alter vnothing dc = 1")
    before = []
    keep = spice._keep_deck_and_log

    def listing(folder, deck, log):
        before.extend(sorted(path.name for path in folder.iterdir()))
        keep(folder, deck, log)

    monkeypatch.setattr(spice, "_keep_deck_and_log", listing)
    with pytest.raises(SimulationError, match="vnothing") as caught:
        spice.simulate(session, cache=True)
    folder, = (build / "run").iterdir()
    name = spice.cache_key(spice.render(session))[:16]
    assert f"session second ({folder / name}.sp)" in str(caught.value)
    assert f"log {folder / name}.log" in str(caught.value)

    # the first run wrote its raw file before the error, and that file is removed
    assert "r0.raw" in before
    assert {path.name for path in folder.iterdir()} == {".spiceinit", f"{name}.sp", f"{name}.log"}
    assert not (build / "cache").exists()


def test_error_lines_come_from_the_whole_log():
    unknown = "Error: unknown subckt: xload1 q 0 0 vdd vdd load1 kerf__inv_1"
    log = (f"{unknown}\n" + "".join(f"line {i}\n" for i in range(40))
           + "Error: incomplete or empty netlist\n" + f"{unknown}\n")
    assert spice.error_lines(log) == [unknown, "Error: incomplete or empty netlist"]
