# --------------------------------------------------------------------------
# test_report.py  cell reports, flop table and transistor counts
# --------------------------------------------------------------------------
import copy

import pytest

from kerf import kit, report, results
from tests.test_library import figures, flop_results

BUDGET = {"constraint_points": 40, "constraint_sessions": 41,
          "constraint_cpu_seconds": 1360.0, "workers": 8, "wall_seconds": 312.1}


def latch_figures(kind, value, failing):
    """Reference figures of a latch search, in the shape of _finish_latch."""
    found = {"tdq_far": 0.25, "t_far": 2.0, "failing": failing,
             "passing_at_failure": failing + 0.001, "value": value, "gap": value - failing,
             "runs": 30, "rounds": 9, "minimiser_runs": 0}
    if kind == "setup":
        found.update({"least_tdq_at": value + 0.02, "least_tdq": 0.249, "dip_pct": -0.4,
                      "curve": [[failing, None], [failing + 0.001, 0.31], [value, 0.275],
                                [value + 0.02, 0.249], [2.0, 0.25]]})
    else:
        found["curve"] = [[failing, 0.62], [failing + 0.001, 0.3], [value, 0.1], [2.0, 0.01]]
    return found


def latch_results():
    """kerf__dlxtg_1 results holding only the reference figures."""
    arcs = [
        {"kind": "combinational", "from": "D", "to": "Q", "sense": "positive_unate",
         "side": {"GATE": 1}, "tables": {}},
        {"kind": "edge", "from": "GATE", "to": "Q", "edge": "rise", "tables": {}},
        {"kind": "setup", "pin": "D", "clock": "GATE", "edge": "fall", "mode": "latch",
         "tables": {}, "reference": {"rise_constraint": latch_figures("setup", 0.0312, 0.0205),
                                     "fall_constraint": latch_figures("setup", 0.0544, 0.0431)}},
        {"kind": "hold", "pin": "D", "clock": "GATE", "edge": "fall", "mode": "latch",
         "tables": {}, "reference": {"rise_constraint": latch_figures("hold", 0.0187, 0.0092),
                                     "fall_constraint": latch_figures("hold", -0.0233, -0.0318)}},
    ]
    data = results.make("kerf__dlxtg_1", kit.corner("tt_025C_1v80"),
                        kit.read_header(kit.kit_liberty()), {}, arcs, {}, dict(BUDGET))
    data["commit"] = "0123456789ab"
    return data


def moved(data, cell, corner):
    """DATA as the results of CELL at CORNER."""
    data = copy.deepcopy(data)
    found = kit.corner(corner)
    data["cell"] = cell
    data["corner"] = {"name": found.name, "process": found.process, "vdd": found.vdd,
                      "temp": found.temp}
    return data


def row(text, *words):
    return next(line for line in text.splitlines() if all(word in line for word in words))


# ----------------------------------------------------------------------------
# one cell
# ----------------------------------------------------------------------------
def test_report_rows_hold_each_case():
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = dict(BUDGET)
    data["arcs"][1]["reference"] = {"rise_constraint": figures(0.0069, -0.0026),
                                    "fall_constraint": figures(0.0705, 0.0611)}
    data["arcs"][2]["reference"] = {"rise_constraint": figures(0.0425, 0.0293),
                                    "fall_constraint": figures(-0.0402, -0.0495)}
    text = report.text("kerf__dfntg_1", [data])
    lines = text.splitlines()
    latching_one = next(line for line in lines if "latching 1" in line)
    assert "-2.6" in latching_one and "6.9" in latching_one and "16.9" in latching_one
    holding_one = next(line for line in lines if "holding 1" in line)
    assert "-49.5" in holding_one and "-40.2" in holding_one and "9.3" in holding_one
    assert "34.0" in text and "1.02" in text
    assert "0123456789ab" in text
    assert "t_cq,min" in text and "t_dq,min" not in text


@pytest.mark.parametrize("greatest", ["preset", "cycle", "toggled"])
def test_report_gives_each_history_and_the_greatest(greatest):
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = dict(BUDGET, constraint_searches=120)
    values = {"preset": 0.0069, "cycle": 0.0069, "toggled": 0.0069}
    values[greatest] = 0.0081
    found = figures(values["preset"], -0.0026)
    found["histories"] = {name: {"value": values[name]} for name in ("cycle", "toggled")}
    data["arcs"][1]["reference"] = {"rise_constraint": found,
                                    "fall_constraint": figures(0.0705, 0.0611)}
    data["arcs"][2]["reference"] = {"rise_constraint": figures(0.0425, 0.0293),
                                    "fall_constraint": figures(-0.0402, -0.0495)}
    lines = report.text("kerf__dfntg_1", [data]).splitlines()
    header = next(line for line in lines if line.split()[:3] == ["corner", "case", "preset"])
    assert header.split()[3:] == ["cycle", "toggled", "Liberty"]
    row = [line for line in lines if "latching 1" in line][-1].split()
    assert row[-4:] == [f"{values[name] * 1e3:.1f}" for name in ("preset", "cycle", "toggled")] \
        + ["8.1"]
    assert not [line for line in lines if "latching 0" in line and "70.5" in line][1:]


def test_report_marks_a_missing_case():
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = {"constraint_points": 0, "constraint_sessions": 0,
                      "constraint_cpu_seconds": 0.0, "workers": 1, "wall_seconds": 1.0}
    text = report.text("kerf__dfntg_1", [data])
    assert "missing" in text


def test_latch_report_uses_the_latch_figures():
    text = report.text("kerf__dlxtg_1", [latch_results()])
    assert "t_dq,min" in text and "t_cq,min" not in text
    assert "closing edge" in text and "10% of the swing" in text

    latching_one = row(text, "latching 1").split()
    assert latching_one[3:] == ["250.0", "20.5", "31.2", "51.2", "10.7", "-0.40%"]
    holding_one = row(text, "holding 1").split()
    assert holding_one[3:] == ["250.0", "-31.8", "-23.3", "n/a", "8.5", "n/a"]
    holding_zero = row(text, "holding 0").split()
    assert holding_zero[4:6] == ["9.2", "18.7"]


def test_latch_curve_plot(tmp_path):
    pytest.importorskip("matplotlib")
    path = report._curve_plot("kerf__dlxtg_1", latch_results(), tmp_path)
    assert path.name == "kerf__dlxtg_1_tt_025C_1v80_curves.png" and path.stat().st_size > 0


def test_missing_results_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="no results of kerf__dlxtg_1"):
        report.write("kerf__dlxtg_1", plots=False, root=tmp_path, folder=tmp_path / "reports")
    with pytest.raises(results.ResultsError, match="kerf__dfntg_1.json: No such file"):
        report.flops(root=tmp_path, folder=tmp_path / "reports")


def test_write_reads_the_given_root(tmp_path):
    results.write(latch_results(), tmp_path)
    target = report.write("kerf__dlxtg_1", plots=False, root=tmp_path,
                          folder=tmp_path / "reports")
    assert target == tmp_path / "reports" / "kerf__dlxtg_1.rst"
    assert "t_dq,min" in target.read_text()


# ----------------------------------------------------------------------------
# flops side by side
# ----------------------------------------------------------------------------
def test_transistor_counts():
    assert report.transistors("kerf__dfntg_1") == 24
    assert report.transistors("kerf__dfnnand_1") == 10 * 4 + 4 * 2
    assert report.transistors("kerf__dlxtg_1") == 16


def flop_reference(data, shift):
    """Reference figures of a synthetic flop, each moved by SHIFT in ns."""
    cases = {"setup": {"rise_constraint": (0.0069, -0.0026), "fall_constraint": (0.0705, 0.0611)},
             "hold":  {"rise_constraint": (0.0425, 0.0293), "fall_constraint": (-0.0402, -0.0495)}}
    for arc in data["arcs"][1:]:
        arc["reference"] = {}
        for table, (value, failing) in cases[arc["kind"]].items():
            found = figures(value + shift, failing + shift)
            found["tcq_min"] += shift
            arc["reference"][table] = found
    return data


def test_flops_table_sets_the_flops_side_by_side(tmp_path):
    base = flop_results()
    base["budget"] = dict(BUDGET)
    for name, commit, shift in (("kerf__dfntg_1", "aaaaaaaaaaaa", 0.0),
                                ("kerf__dfnnand_1", "bbbbbbbbbbbb", 0.0117)):
        for corner, slow in (("tt_025C_1v80", 0.0), ("ss_125C_1v60", 0.1)):
            data = flop_reference(moved(base, name, corner), shift + slow)
            data["commit"] = commit
            results.write(data, tmp_path / "results")

    pair = ("kerf__dfntg_1", "kerf__dfnnand_1")
    target = report.flops(pair, root=tmp_path / "results", folder=tmp_path / "reports")
    text = target.read_text()
    assert target.name == "flops.rst"
    assert "commits aaaaaaaaaaaa (kerf__dfntg_1) and bbbbbbbbbbbb (kerf__dfnnand_1)" in text
    assert "HEAD" not in text and "at commit" not in text.split("wrote at")[0]

    assert row(text, "kerf__dfntg_1", "master-slave").split()[-3:] == ["24", "20.02", "16.0"]
    assert row(text, "kerf__dfnnand_1", "master-slave").split()[-3:] == ["48", "65.06", "52.0"]
    assert row(text, "tt_025C_1v80", "latching 1", "setup 2").split()[-2:] == ["16.9", "28.6"]
    assert row(text, "ss_125C_1v60", "latching 0", "failing").split()[-2:] == ["161.1", "172.8"]
    assert row(text, "tt_025C_1v80", "holding 1", " hold ").split()[-2:] == ["-40.2", "-28.5"]
    assert row(text, "ss_125C_1v60", "holding 0", "t_cq,min").split()[-2:] == ["400.0", "411.7"]
    assert row(text, "tt_025C_1v80", "latching 0", "gap").split()[-2:] == ["9.4", "9.4"]
    assert "hold 2" not in text

    written = target.stat().st_mtime_ns
    assert report.flops(pair, root=tmp_path / "results", folder=tmp_path / "reports") == target
    assert target.stat().st_mtime_ns == written


def test_recovery_column_of_the_reset_flop(tmp_path):
    """A flop without a reset shows n/a in the recovery rows, the reset flop its figures."""
    from tests.test_reset import reset_results

    base = flop_results()
    base["budget"] = dict(BUDGET)
    for corner in ("tt_025C_1v80", "ss_125C_1v60"):
        results.write(flop_reference(moved(base, "kerf__dfntg_1", corner), 0.0),
                      tmp_path / "results")
        reset = reset_results()
        reset["corner"] = dict(reset["corner"], name=corner)
        reset["budget"] = dict(BUDGET)
        for arc in reset["arcs"]:
            if arc["kind"] in ("setup", "hold", "recovery"):
                arc["reference"] = {table: rows[1][1] for table, rows in arc["tables"].items()}
        results.write(reset, tmp_path / "results")
    names = ("kerf__dfntg_1", "kerf__dfrtntg_1")
    text = report.flops(names, root=tmp_path / "results", folder=tmp_path / "reports").read_text()
    assert "4 Recovery" in text
    assert row(text, "tt_025C_1v80", "released, latching 1", " recovery ").split()[-2:] == [
        "n/a", "310.0"]
    cell = report.text("kerf__dfrtntg_1", [results.load("kerf__dfrtntg_1", corner,
                                                        tmp_path / "results")
                                           for corner in ("tt_025C_1v80", "ss_125C_1v60")])
    assert "3 Recovery" in cell and "4 Clear" in cell and "5 Cost" in cell
    assert row(cell, "tt_025C_1v80", "largest spread").split()[-2:] == ["23.0", "23.0"]


def test_bench_section_quotes_the_file(tmp_path, monkeypatch):
    from kerf import bench
    monkeypatch.setattr(bench, "RESULTS", tmp_path)
    row = {"points": 40, "cpu_seconds_per_point": 8.6, "transients_per_point": 33.6,
           "ngspice_starts_per_point": 0.38}
    data = {"command": "kerf bench --jobs 4", "commit": "0123456789ab", "cell": "kerf__dfntg_1",
            "corner": "tt_025C_1v80", "jobs": 4, "kerf": row,
            "baseline": dict(row, points=4, cpu_seconds_per_point=145.2),
            "cpu_ratio": 16.88, "cases": []}
    bench.write(data, tmp_path)
    text = "\n".join(report.bench_text("kerf__dfntg_1"))
    assert "kerf bench --jobs 4" in text and "0123456789ab" in text and "16.88" in text


def test_garbled_bench_file_fails(tmp_path, monkeypatch):
    from kerf import bench
    monkeypatch.setattr(bench, "RESULTS", tmp_path)
    (tmp_path / "kerf__dfntg_1_tt_025C_1v80.json").write_text("{\"command\": ")
    with pytest.raises(results.ResultsError, match="unreadable benchmark"):
        report.bench_text("kerf__dfntg_1")


def test_report_names_the_results_commit_only(tmp_path):
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = dict(BUDGET)
    results.write(data, tmp_path / "results")
    first = report.write("kerf__dfntg_1", plots=False, root=tmp_path / "results",
                         folder=tmp_path / "reports")
    before = first.stat().st_mtime_ns
    second = report.write("kerf__dfntg_1", plots=False, root=tmp_path / "results",
                          folder=tmp_path / "reports")
    assert second.stat().st_mtime_ns == before
    assert "0123456789ab" in first.read_text()


def test_report_refuses_a_cut_results_file(tmp_path):
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = dict(BUDGET)
    path = results.write(data, tmp_path / "results")
    reports = tmp_path / "reports"
    report.write("kerf__dfntg_1", plots=False, root=tmp_path / "results", folder=reports)
    kept = (reports / "kerf__dfntg_1.rst").read_text()
    path.write_text(path.read_text()[:2000])
    with pytest.raises(results.ResultsError, match=str(path)):
        report.write("kerf__dfntg_1", plots=False, root=tmp_path / "results", folder=reports)
    assert (reports / "kerf__dfntg_1.rst").read_text() == kept


@pytest.mark.parametrize("simulated, note", [(10, False), (4, True)])
def test_cost_notes_sessions_from_the_cache(simulated, note):
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = dict(BUDGET, sessions=10, simulated_sessions=simulated)
    data["arcs"][1]["reference"] = {"rise_constraint": figures(0.0069, -0.0026),
                                    "fall_constraint": figures(0.0705, 0.0611)}
    data["arcs"][2]["reference"] = {"rise_constraint": figures(0.0425, 0.0293),
                                    "fall_constraint": figures(-0.0402, -0.0495)}
    text = report.text("kerf__dfntg_1", [data])
    assert ("At tt_025C_1v80, 6 of 10 sessions of that run came from the cache" in text) == note
