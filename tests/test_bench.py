# --------------------------------------------------------------------------
# test_bench.py  baseline bisection and bench figures
# --------------------------------------------------------------------------
import json
import math

import pytest

from kerf import bench, cli
from kerf.measure.search import Outcome, SearchError
from tests.test_search import regeneration

TCQ_MIN = 0.300
TAU = 0.025
LOW = -(0.1 + 0.1 + TCQ_MIN)


def pushout_crossing(failing):
    return failing - TAU * math.log(1.0 - math.exp(-0.10 * TCQ_MIN / TAU))


def counted(model):
    calls = []

    def run(x):
        calls.append(x)
        return model(x)

    return run, calls


# ----------------------------------------------------------------------------
# bisection
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("width, halvings", [(2048 * 0.001, 11), (2048 * 0.001001, 12)])
def test_bisection_stops_at_the_resolution(width, halvings):
    high = LOW + width
    model = regeneration(0.050)
    run, calls = counted(model)
    found = bench.bisection(model(high), run, 0.1, 0.1, high=high)
    lo, hi = found["bracket"]
    assert len(calls) == 1 + halvings
    assert found["runs"] == 2 + halvings
    assert calls[0] == pytest.approx(LOW)
    assert hi - lo <= 0.001 * (1 + 1e-6)
    assert lo <= found["value"] <= hi
    assert found["value"] == pytest.approx(pushout_crossing(0.050), abs=0.001)


def test_bisection_from_the_far_point():
    model = regeneration(0.050)
    found = bench.bisection(model(bench.FAR), model, 0.1, 0.1)
    assert found["tcq_min"] == pytest.approx(TCQ_MIN, abs=1e-9)
    assert found["low"] == pytest.approx(LOW)
    assert found["runs"] == 2 + 12
    assert found["value"] == pytest.approx(pushout_crossing(0.050), abs=0.001)


def test_low_end_that_passes_raises():
    model = regeneration(-2.0)
    run, calls = counted(model)
    with pytest.raises(SearchError, match="low end"):
        bench.bisection(model(bench.FAR), run, 0.1, 0.1, "synthetic")
    assert calls == [pytest.approx(LOW)]


def test_far_point_that_does_not_latch_raises():
    run, calls = counted(regeneration(0.050))
    with pytest.raises(SearchError, match="far point"):
        bench.bisection(Outcome(False), run, 0.1, 0.1, "synthetic")
    assert calls == []


# ----------------------------------------------------------------------------
# table and file
# ----------------------------------------------------------------------------
def bench_data(kerf, baseline, cases):
    return {"command": "kerf bench", "commit": "abc", "cell": "kerf__dfntg_1",
            "corner": "tt_025C_1v80", "jobs": 4, **bench.summary(kerf, baseline, cases)}


def test_baseline_dearer_than_kerf(tmp_path):
    kerf = bench.Tally(40, 80.0, 30.0, 1400, 13)
    baseline = bench.Tally(4, 140.0, 40.0, 56, 56)
    data = bench_data(kerf, baseline, [("setup rise_constraint", 0.1000, 0.1004)])
    assert data["kerf"]["cpu_seconds_per_point"] == 2.0
    assert data["baseline"]["cpu_seconds_per_point"] == 35.0
    assert data["cpu_ratio"] == 17.5
    assert data["kerf"]["transients_per_point"] == 35.0
    assert data["baseline"]["ngspice_starts_per_point"] == 14.0
    assert data["cases"][0]["difference_ps"] == pytest.approx(0.4)

    text = bench.table(data)
    assert "bisection/kerf: 17.50" in text
    assert "+0.40" in text

    path = bench.write(data, tmp_path)
    assert path.name == "kerf__dfntg_1_tt_025C_1v80.json"
    assert json.loads(path.read_text()) == data
    assert [entry.name for entry in tmp_path.iterdir()] == [path.name]


def test_kerf_dearer_than_baseline(tmp_path):
    kerf = bench.Tally(40, 400.0, 90.0, 1400, 13)
    baseline = bench.Tally(4, 20.0, 10.0, 56, 56)
    data = bench_data(kerf, baseline, [("hold fall_constraint", -0.0502, -0.0510),
                                       ("setup fall_constraint", 0.070530, 0.070526)])
    assert data["cpu_ratio"] == 0.5
    assert data["cases"][0]["kerf_ps"] == pytest.approx(-50.2)
    assert data["cases"][0]["difference_ps"] == pytest.approx(-0.8)
    assert data["cases"][1]["difference_ps"] == 0.0

    text = bench.table(data)
    assert "bisection/kerf: 0.50" in text
    assert "-0.80" in text
    assert "-0.00" not in text

    first = bench.write(data, tmp_path)
    data["cpu_ratio"] = 0.25
    assert bench.write(data, tmp_path) == first
    assert json.loads(first.read_text())["cpu_ratio"] == 0.25


def test_no_jobs_is_refused(capsys):
    with pytest.raises(SystemExit):
        cli.main(["bench", "--jobs", "0"])
    assert "positive count" in capsys.readouterr().err


def test_library_statement_row_and_ratio():
    kerf = bench.Tally(40, 80.0, 30.0, 1400, 13)
    baseline = bench.Tally(4, 40.0, 10.0, 56, 56)
    statement = bench.Tally(4, 560.0, 40.0, 56, 56)
    data = dict(bench_data(kerf, baseline, []), **bench.summary(kerf, baseline, [], statement))
    assert data["cpu_ratio"] == 5.0 and data["cpu_ratio_lib"] == 70.0
    text = bench.table(data)
    assert "with .lib" in text and "bisection with .lib/kerf: 70.00" in text


@pytest.mark.parametrize("cpu, ratio", [(220.0, 2.75), (40.0, 0.5)])
def test_full_search_row_and_ratio(cpu, ratio):
    """The full search beside the warm start, dearer or cheaper, on the same points."""
    kerf = bench.Tally(40, 80.0, 30.0, 700, 13, {"cpu": 36.0, "transients": 200})
    baseline = bench.Tally(4, 40.0, 10.0, 56, 56)
    full = bench.Tally(40, cpu, 30.0, 1400, 13, {"cpu": 20.0, "transients": 240})
    data = dict(bench_data(kerf, baseline, []), **bench.summary(kerf, baseline, [], full=full))
    assert data["cpu_ratio_full"] == ratio
    assert data["full"]["transients_per_point"] == 35.0
    assert data["full"]["decisive_cpu_seconds_per_point"] == 0.5
    assert data["kerf"]["decisive_transients_per_point"] == 5.0
    assert "decisive_cpu_seconds_per_point" not in data["baseline"]
    text = bench.table(data)
    assert f"full search/warm start: {ratio:.2f}" in text
