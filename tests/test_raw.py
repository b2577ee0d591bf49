# --------------------------------------------------------------------------
# test_raw.py  raw reader against spicelib and bad files
# --------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from kerf.spice.raw import RawError, read_raw

DECK = Path(__file__).parent / "cases" / "raw_rc.sp"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_rc")
    shutil.copy(DECK, folder / DECK.name)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def damaged(runs, tmp_path, pattern, new):
    blob, count = re.subn(pattern, new, (runs / "rc.raw").read_bytes(), count=1)
    assert count == 1
    path = tmp_path / "damaged.raw"
    path.write_bytes(blob)
    return path


def raises_naming(path):
    with pytest.raises(RawError) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


# agreement with spicelib

@pytest.mark.parametrize("name, flags", [("rc.raw", "real"), ("rc_ac.raw", "complex")])
def test_vectors_match_spicelib(runs, name, flags):
    [plot] = read_raw(runs / name)
    reference = RawRead(runs / name, verbose=False)

    assert plot.flags == flags
    assert plot.variables == [trace.lower() for trace in reference.get_trace_names()]
    for trace in reference.get_trace_names():
        expected = reference.get_trace(trace).get_wave(0)
        assert np.iscomplexobj(plot[trace]) == (flags == "complex")
        assert np.array_equal(plot[trace], expected), trace


def test_two_plots_in_one_file_read_as_two(runs):
    plots = read_raw(runs / "rc_both.raw")
    [transient] = read_raw(runs / "rc.raw")
    [ac] = read_raw(runs / "rc_ac.raw")

    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    for plot, single in zip(plots, (transient, ac)):
        assert plot.variables == single.variables
        for name in single.variables:
            assert np.array_equal(plot[name], single[name])


def test_concatenated_files_read_as_two_plots(runs, tmp_path):
    path = tmp_path / "joined.raw"
    path.write_bytes((runs / "rc.raw").read_bytes() + (runs / "rc_ac.raw").read_bytes())

    plots = read_raw(path)
    [transient] = read_raw(runs / "rc.raw")
    [ac] = read_raw(runs / "rc_ac.raw")

    assert [plot.flags for plot in plots] == ["real", "complex"]
    assert [plot.points for plot in plots] == [transient.points, ac.points]


# vector lookup

def test_vector_lookup_ignores_case(runs):
    [plot] = read_raw(runs / "rc.raw")
    assert plot["V(OUT)"] is plot["v(out)"]


def test_missing_vector_raises(runs):
    [plot] = read_raw(runs / "rc.raw")
    with pytest.raises(RawError, match="v\\(nowhere\\)"):
        plot["v(nowhere)"]


# bad files

def test_truncated_data_raises(runs, tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes((runs / "rc.raw").read_bytes()[:-100])
    raises_naming(path)


def test_point_count_not_a_number_raises(runs, tmp_path):
    raises_naming(damaged(runs, tmp_path, rb"No. Points: \d+", b"No. Points: many"))


@pytest.mark.parametrize("count", [b"2", b"4"])
def test_variable_count_unlike_list_raises(runs, tmp_path, count):
    raises_naming(damaged(runs, tmp_path, rb"No. Variables: 3", b"No. Variables: " + count))


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.touch()
    raises_naming(path)


def test_missing_file_raises(tmp_path):
    raises_naming(tmp_path / "absent.raw")


def test_ascii_file_refused(runs):
    assert b"Values:" in (runs / "rc_ascii.raw").read_bytes()
    raises_naming(runs / "rc_ascii.raw")
