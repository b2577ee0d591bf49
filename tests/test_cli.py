# --------------------------------------------------------------------------
# test_cli.py  command line errors and Liberty from results
# --------------------------------------------------------------------------
import pytest

from kerf import cli
from tests.test_library import CORNER, flop_results
from kerf import results


def test_unknown_cell(capsys):
    assert cli.main(["characterise", "kerf__nothing_1", "--corner", CORNER]) == 1
    assert "unknown cell 'kerf__nothing_1'" in capsys.readouterr().err


def test_unknown_corner():
    with pytest.raises(SystemExit):
        cli.main(["characterise", "kerf__inv_1", "--corner", "nokit_corner"])


def test_liberty_from_missing_results(tmp_path, capsys):
    code = cli.main(["liberty", "write", "kerf__dfntg_1", "--corner", CORNER,
                     "--results", str(tmp_path / "results"), "--lib", str(tmp_path / "lib")])
    assert code == 1
    assert "kerf__dfntg_1.json" in capsys.readouterr().err


def test_liberty_write_and_merge(tmp_path):
    results.write(flop_results(), tmp_path / "results")
    assert cli.main(["liberty", "write", "kerf__dfntg_1", "--corner", CORNER,
                     "--results", str(tmp_path / "results"), "--lib", str(tmp_path / "lib")]) == 0
    assert cli.main(["liberty", "merge", "--corner", CORNER, "--lib", str(tmp_path / "lib")]) == 0
    merged = (tmp_path / "lib" / f"kerf_sky130__{CORNER}.lib").read_text()
    assert 'cell ("kerf__dfntg_1")' in merged


# ----------------------------------------------------------------------------
# counts, corners and points
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("jobs, text", [("0", "0 is not a positive count"),
                                        ("-1", "-1 is not a positive count"),
                                        ("many", "'many' is not a count")])
def test_jobs_must_be_a_positive_count(jobs, text, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "kerf__dfntg_1", "--corner", CORNER, "--jobs", jobs])
    assert stop.value.code == 2
    assert text in capsys.readouterr().err


def test_verify_without_a_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["verify", "definition", "kerf__dfntg_1"]) == 1
    assert "no corner: give --corner" in capsys.readouterr().err


def test_garbled_point(capsys):
    assert cli.main(["characterise", "kerf__dfntg_1", "--corner", CORNER, "--point", "garbled"]) == 1
    assert "--point 'garbled' is not KIND:TABLE:CLOCK:DATA" in capsys.readouterr().err
