# --------------------------------------------------------------------------
# test_kit_errors.py  broken kit Liberty copies name file and line
# --------------------------------------------------------------------------
import re

import pytest

from kerf import kit
from kerf.kit import KitError

CELL = kit.AXIS_CELL
CONSTRAINT_INDEX = "0.0100000000, 0.5000000000, 1.5000000000"


@pytest.fixture(scope="module")
def liberty():
    """The kit's tt Liberty split into its header and the axis cell."""
    text = kit.kit_liberty().read_text(encoding="utf-8")
    first = text.index("cell (")
    start = text.index(f'cell ("{CELL}")')
    end = text.index("cell (", start + 1)
    return text, text[:first], text[start:end]


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def write(folder, text, name="copy.lib"):
    path = folder / name
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    return path


def untouched(path, text):
    """The readers leave the copy as it was and write nothing beside it."""
    blob = text if isinstance(text, bytes) else text.encode()
    assert path.read_bytes() == blob
    assert [entry.name for entry in path.parent.iterdir()] == [path.name]


def location(path, line):
    return re.escape(f"{path}:{line}: ")


# ----------------------------------------------------------------------------
# a copy that holds the header and the axis cell
# ----------------------------------------------------------------------------
def test_axes_from_the_header_and_one_cell(liberty, tmp_path):
    _, header, cell = liberty
    path = write(tmp_path, header + cell + "}\n")
    assert kit.delay_axes(path) == kit.delay_axes()
    assert kit.constraint_axes(path) == kit.constraint_axes()
    assert kit.read_header(path) == kit.read_header(kit.kit_liberty())


# ----------------------------------------------------------------------------
# cut files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("part", [0.3, 0.98])
def test_cut_inside_the_axis_cell(liberty, tmp_path, part):
    _, header, cell = liberty
    text = header + cell[:int(len(cell) * part)]
    path = write(tmp_path, text)
    expected = (location(path, line_of(text, len(header))) + re.escape(f'cell ("{CELL}")')
                + rf" is not closed before the file ends at line {line_of(text, len(text))}$")
    with pytest.raises(KitError, match=expected):
        kit.delay_axes(path)
    with pytest.raises(KitError, match=expected):
        kit.constraint_axes(path)
    untouched(path, text)


def test_cut_inside_an_earlier_cell(liberty, tmp_path):
    text = liberty[0][:3_000_000]
    path = write(tmp_path, text)
    start = text.rindex("cell (")
    name = re.match(r'cell \("(\w+)"\)', text[start:]).group(1)
    expected = location(path, line_of(text, start)) + re.escape(f'cell ("{name}") is not closed')
    with pytest.raises(KitError, match=expected):
        kit.delay_axes(path)
    untouched(path, text)


def test_header_cut_inside_a_group(liberty, tmp_path):
    header = liberty[1]
    start = header.index("operating_conditions (")
    text = header[:start + 60]
    path = write(tmp_path, text)
    expected = (location(path, line_of(text, start))
                + re.escape('operating_conditions ("tt_025C_1v80") is not closed'))
    with pytest.raises(KitError, match=expected):
        kit.read_header(path)
    untouched(path, text)


# ----------------------------------------------------------------------------
# junk in an index or a header value
# ----------------------------------------------------------------------------
def test_junk_in_a_constraint_index(liberty, tmp_path):
    _, header, cell = liberty
    junk = CONSTRAINT_INDEX.replace("0.5000000000", "0.5OOO")
    text = header + cell.replace(CONSTRAINT_INDEX, junk) + "}\n"
    path = write(tmp_path, text)
    with pytest.raises(KitError, match=re.escape(f"{path}:") + r"(\d+): index_1 holds '0.5OOO', "
                       "which is not a number") as caught:
        kit.constraint_axes(path)
    line = int(re.search(r":(\d+):", str(caught.value)).group(1))
    assert line > line_of(text, len(header))
    assert "0.5OOO" in text.splitlines()[line - 1]
    untouched(path, text)


def test_junk_in_a_template_index(liberty, tmp_path):
    _, header, cell = liberty
    template = header.index('lu_table_template ("vio_3_3_1")')
    index = header.index('index_1("1, 2, 3");', template)
    text = header[:index] + 'index_1("1, 2, three");' + header[index + 19:] + cell + "}\n"
    path = write(tmp_path, text)
    expected = location(path, line_of(text, index)) + "index_1 holds 'three'"
    with pytest.raises(KitError, match=expected):
        kit.constraint_axes(path)
    untouched(path, text)


def test_junk_in_a_delay_index(liberty, tmp_path):
    _, header, cell = liberty
    index = ", ".join(f"{value:.10f}" for value in kit.delay_axes()[1])
    assert index in cell
    text = header + cell.replace(index, index.replace("0.0658824000", "0.06588e-")) + "}\n"
    path = write(tmp_path, text)
    with pytest.raises(KitError, match=re.escape(f"{path}:") + r"(\d+): index_2 holds "
                       "'0.06588e-'") as caught:
        kit.delay_axes(path)
    line = int(re.search(r":(\d+):", str(caught.value)).group(1))
    assert "0.06588e-" in text.splitlines()[line - 1]
    untouched(path, text)


def test_junk_in_a_header_value(liberty, tmp_path):
    header = liberty[1]
    text = header.replace('capacitive_load_unit(1.0000000000, "pf")',
                          'capacitive_load_unit(1.0OOO, "pf")') + "}\n"
    path = write(tmp_path, text)
    line = line_of(text, text.index("capacitive_load_unit"))
    with pytest.raises(KitError, match=location(path, line) + "capacitive_load_unit scale"):
        kit.read_header(path)
    untouched(path, text)


# ----------------------------------------------------------------------------
# bytes that are not UTF-8
# ----------------------------------------------------------------------------
def test_latin1_byte_in_the_header(liberty, tmp_path):
    header = (liberty[1] + "}\n").encode()
    comment = b"/* Wire load tables */"
    blob = header.replace(comment, b"/* Wire load tables, 1 \xb5m */")
    path = write(tmp_path, blob)
    line = header[:header.index(comment)].count(b"\n") + 1
    with pytest.raises(KitError, match=location(path, line) + "byte 0xb5 is not UTF-8"):
        kit.read_header(path)
    untouched(path, blob)


def test_latin1_byte_in_the_axis_cell(liberty, tmp_path):
    _, header, cell = liberty
    blob = (header + cell + "}\n").encode()
    option = b'sim_opt : "runlvl=5 accurate=1";'
    position = blob.index(option, len(header))
    latin1 = b'sim_opt : "runlvl=5 accurate=1 \xe9";'
    blob = blob[:position] + latin1 + blob[position + len(option):]
    path = write(tmp_path, blob)
    line = blob[:position].count(b"\n") + 1
    with pytest.raises(KitError, match=location(path, line) + "byte 0xe9 is not UTF-8"):
        kit.constraint_axes(path)
    untouched(path, blob)


def test_character_cut_by_the_header_read_is_not_an_error(liberty, tmp_path):
    # the two bytes of the micro sign straddle the end of the header read
    text = liberty[0][:kit.HEADER_BYTES + 1000]
    blob = text.encode()
    start = kit.HEADER_BYTES - 1
    blob = blob[:start] + "\u00b5".encode() + blob[start + 2:]
    path = write(tmp_path, blob)
    assert kit.read_header(path) == kit.read_header(kit.kit_liberty())
    untouched(path, blob)


# ----------------------------------------------------------------------------
# missing kit
# ----------------------------------------------------------------------------
def test_liberty_of_a_missing_kit():
    with pytest.raises(KitError, match="kit 'nokit' not found"):
        kit.kit_liberty(kit="nokit")
