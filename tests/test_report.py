# --------------------------------------------------------------------------
# test_report.py  reference-point report text
# --------------------------------------------------------------------------
import pytest

from kerf import report, results
from tests.test_library import figures, flop_results


def test_report_rows_hold_each_case():
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = {"constraint_points": 40, "constraint_sessions": 41,
                      "constraint_cpu_seconds": 1360.0, "workers": 8, "wall_seconds": 312.1}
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


def test_report_marks_a_missing_case():
    data = flop_results()
    data["commit"] = "0123456789ab"
    data["budget"] = {"constraint_points": 0, "constraint_sessions": 0,
                      "constraint_cpu_seconds": 0.0, "workers": 1, "wall_seconds": 1.0}
    text = report.text("kerf__dfntg_1", [data])
    assert "missing" in text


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
