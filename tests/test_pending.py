# --------------------------------------------------------------------------
# test_pending.py  accuracy rows refused on the pending list
# --------------------------------------------------------------------------
import pytest

from kerf import pending
from kerf.pending import PendingError


@pytest.mark.parametrize("key", [
    "kerf:arcs",
    "kerf:arcs:kerf__dfntg_1/tt_025C_1v80/setup",
    "kerf:reference",
    "kerf:*",
    "kerf:spec:offgrid_kerf__dfntg_1",
    "kerf:spec:definition_kerf__dfntg_1",
    "kerf:spec:paths",
    "kerf:spec:*",
    "kerf:goals:kit_median_error_tt_025C_1v80_constraints_pct",
    "kerf:goals:*",
    "*:arcs",
])
def test_accuracy_rows_refused(key):
    assert pending.accuracy(key)


@pytest.mark.parametrize("key", [
    "kerf:liberty:kerf__nand2_1/tt_025C_1v80/present",
    "kerf:faults",
    "kerf:goals:library_cells",
    "brief:fault:pushout_at_failing_point",
    "brief:study:corner_scaling",
])
def test_other_rows_pass(key):
    assert not pending.accuracy(key)


def test_main_fails_on_a_median_goal_row(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(
        "kerf:liberty:kerf__nand2_1/tt_025C_1v80/present   not built yet\n"
        "kerf:goals:kit_median_error_tt_025C_1v80_constraints_pct   27% against 25%\n")
    assert pending.main([str(path)]) == 1
    assert "REFUSED kerf:goals:kit_median_error" in capsys.readouterr().out


def test_main_passes_without_accuracy_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nbrief:fault:units   not built yet\n")
    assert pending.main([str(path)]) == 0


def test_garbled_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("kerf:faults\n")
    with pytest.raises(PendingError, match="garbled"):
        pending.rows(path)
    assert pending.main([str(path)]) == 2


def test_missing_file(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 2
