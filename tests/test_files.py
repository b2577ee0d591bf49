# --------------------------------------------------------------------------
# test_files.py  atomic writes of project files
# --------------------------------------------------------------------------
import pytest

from kerf import files


def test_write_replaces_and_sets_mode(tmp_path):
    target = tmp_path / "deep" / "file.txt"
    files.write_text(target, "first\n")
    files.write_text(target, "second\n")
    assert target.read_text() == "second\n"
    assert target.stat().st_mode & 0o777 == 0o644
    assert [path.name for path in target.parent.iterdir()] == ["file.txt"]


def test_failed_write_keeps_the_old_file_and_no_temporary(tmp_path):
    target = tmp_path / "file.txt"
    target.write_text("old\n")
    with pytest.raises(TypeError):
        files.write_text(target, b"not text")
    assert target.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["file.txt"]
