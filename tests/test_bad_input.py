# --------------------------------------------------------------------------
# test_bad_input.py  garbled results, unwritable folders and worker count
# --------------------------------------------------------------------------
import hashlib
import json
import os
import tempfile

import pytest

from kerf import cli, files, results, verify
from kerf.files import FilesError
from kerf.results import ResultsError
from kerf.spice import session as spice
from tests.test_library import CORNER, flop_results

CELL = "kerf__dfntg_1"


def digests(folder):
    return {path.relative_to(folder): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def written_with(tmp_path, change):
    """A results file of the test flop with CHANGE made to its data, written as text
    so that a NaN reaches the file as json writes it."""
    data = flop_results()
    change(data)
    path = results.path_of(CELL, CORNER, tmp_path / "results")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return path


def set_in(*keys, value):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return change


# ----------------------------------------------------------------------------
# results files that Liberty cannot take
# ----------------------------------------------------------------------------
BAD = {
    "nan capacitance": (set_in("capacitance", "D", "rise", value=float("nan")),
                        "capacitance.D.rise is nan"),
    "negative capacitance": (set_in("capacitance", "D", "fall", value=-1e-9),
                             "capacitance.D.fall is -1e-09, a negative capacitance"),
    "nan delay": (lambda data: data["arcs"][0]["tables"]["cell_rise"][2].__setitem__(
        3, float("nan")), "arcs[0].tables.cell_rise[2][3] is nan"),
    "infinite constraint": (lambda data: data["arcs"][1]["tables"]["rise_constraint"][1][
        2].__setitem__("value", float("inf")), "rise_constraint[1][2].value is inf"),
    "negative transition": (lambda data: data["arcs"][0]["tables"]["fall_transition"][0]
                            .__setitem__(0, -0.001),
                            "fall_transition[0][0] is -0.001, a negative transition"),
    "negative index": (lambda data: data["axes"]["delay"][1].__setitem__(0, -0.0005),
                       "axes.delay[1] holds a negative index value"),
    "unsorted index": (lambda data: data["axes"]["constraint"][0].reverse(),
                       "axes.constraint[0] does not rise"),
}


@pytest.mark.parametrize("change, message", BAD.values(), ids=BAD.keys())
def test_results_refused_when_read(tmp_path, change, message):
    path = written_with(tmp_path, change)
    with pytest.raises(ResultsError) as caught:
        results.load(CELL, CORNER, tmp_path / "results")
    assert str(path) in str(caught.value) and message in str(caught.value)


def test_zero_capacitance_and_transition_taken(tmp_path):
    def change(data):
        data["capacitance"]["D"]["rise"] = 0.0
        data["arcs"][0]["tables"]["rise_transition"][0][0] = 0.0
    written_with(tmp_path, change)
    assert results.load(CELL, CORNER, tmp_path / "results")["capacitance"]["D"]["rise"] == 0.0


@pytest.mark.parametrize("name", ["nan delay", "negative capacitance"])
def test_liberty_unchanged_after_a_refused_results_file(tmp_path, capsys, name):
    lib = tmp_path / "lib"
    results.write(flop_results(), tmp_path / "good")
    assert cli.main(["liberty", "write", CELL, "--corner", CORNER,
                     "--results", str(tmp_path / "good"), "--lib", str(lib)]) == 0
    before = digests(lib)
    written_with(tmp_path, BAD[name][0])
    assert cli.main(["liberty", "write", CELL, "--corner", CORNER,
                     "--results", str(tmp_path / "results"), "--lib", str(lib)]) == 1
    err = capsys.readouterr().err
    assert BAD[name][1] in err and len(err.strip().splitlines()) == 1
    assert digests(lib) == before


# ----------------------------------------------------------------------------
# folders that cannot be written
# ----------------------------------------------------------------------------
def test_write_under_a_file(tmp_path):
    (tmp_path / "lib").write_text("not a folder\n")
    with pytest.raises(FilesError, match=f"{tmp_path / 'lib' / 'x.lib'}: cannot write"):
        files.write_text(tmp_path / "lib" / "x.lib", "text\n")


def test_write_refused(tmp_path, monkeypatch):
    def refused(*args, **kwargs):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(tempfile, "mkstemp", refused)
    with pytest.raises(FilesError, match="x.lib: cannot write: Permission denied"):
        files.write_text(tmp_path / "x.lib", "text\n")
    assert not list(tmp_path.iterdir())


def test_liberty_into_a_folder_that_cannot_be_made(tmp_path, capsys):
    blocked = tmp_path / "lib"
    blocked.write_text("not a folder\n")
    results.write(flop_results(), tmp_path / "results")
    assert cli.main(["liberty", "write", CELL, "--corner", CORNER,
                     "--results", str(tmp_path / "results"), "--lib", str(blocked)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(blocked) in err[0] and "cannot write" in err[0]
    assert blocked.read_text() == "not a folder\n"


def test_results_into_a_folder_that_cannot_be_made(tmp_path):
    blocked = tmp_path / "results"
    blocked.write_text("not a folder\n")
    with pytest.raises(FilesError, match="cannot write"):
        results.write(flop_results(), blocked)


def test_other_unwritable_path_is_one_line(monkeypatch, capsys):
    def refused(args):
        raise PermissionError(13, "Permission denied", "/nowhere/build/run")

    monkeypatch.setattr(cli, "_netlist", refused)
    assert cli.main(["netlist", "kerf__inv_1"]) == 1
    assert capsys.readouterr().err == "kerf: error: /nowhere/build/run: Permission denied\n"


# ----------------------------------------------------------------------------
# workers and the survey's report
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("allowed", [{0, 1, 2, 3, 4, 5}, {3}])
def test_workers_are_the_cpus_the_process_may_use(monkeypatch, allowed):
    monkeypatch.delenv("KERF_WORKERS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(allowed))
    assert spice.workers() == len(allowed)


def test_workers_setting_wins(monkeypatch):
    monkeypatch.setenv("KERF_WORKERS", "3")
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice.workers() == 3


def test_survey_report_names_the_results_commit(tmp_path):
    path = tmp_path / "offgrid.txt"
    verify.write_report(path, "kerf verify offgrid kerf__dfntg_1 --survey", ["worst_ratio = 0.5"],
                        "0123456789ab")
    first = path.read_text()
    verify.write_report(path, "kerf verify offgrid kerf__dfntg_1 --survey", ["worst_ratio = 0.5"],
                        "0123456789ab")
    assert path.read_text() == first
    assert first.splitlines()[0] == ("# generated by kerf verify offgrid kerf__dfntg_1 --survey "
                                     "on the results of commit 0123456789ab")
