# --------------------------------------------------------------------------
# test_liberty_parse.py  Liberty parser, errors and round trip
# --------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from kerf import kit
from kerf.liberty import LibertyError, parser, writer
from kerf.liberty.compare import same
from kerf.liberty.model import Complex, Define, Group, Simple

ROOT = Path(__file__).resolve().parent.parent
BUS_MACRO = Path(__file__).resolve().parent / "cases" / "bus_macro.lib"

SMALL = r"""/* user attributes of the kit */
library (small) {
    define(def_sim_opt, library, string);
    delay_model : table_lookup ;
    time_unit : "1ns";
    capacitance : 1.42e-05;
    capacitive_load_unit (1, pf);
    cell ("small_dff") {
        area : 20.0192;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (Q) {
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.01, 0.17");
                    values("0.1000000000, 0.2, 0.3", \
                        "0.4, 0.5, \
                         0.6");
                }
            }
        }
    }
}
"""


def round_trip(library, tmp_path):
    path = writer.write(library, tmp_path / "again.lib")
    return parser.read(path)


def group_at(library, *kinds):
    group = library
    for kind in kinds:
        group = group.groups(kind)[0]
    return group


# ----------------------------------------------------------------------------
# small cases
# ----------------------------------------------------------------------------
def test_small_library_items_in_source_order():
    library = parser.parse(SMALL)
    assert library.kind == "library" and library.name == "small"
    assert library.items[0] == Define("def_sim_opt", "library", "string")
    assert library.items[1] == Simple("delay_model", "table_lookup", False)
    assert library.items[2] == Simple("time_unit", "1ns", True)
    assert library.items[3] == Simple("capacitance", 1.42e-05, False)
    assert library.items[4] == Complex("capacitive_load_unit", [1.0, "pf"], False)
    assert library.items[2].text == '"1ns"'
    assert library.items[3].text == "1.42e-05"


def test_define_and_continuation_survive_round_trip(tmp_path):
    library = parser.parse(SMALL)
    again = round_trip(library, tmp_path)
    assert same(library, again) is None
    assert again.items[0] == Define("def_sim_opt", "library", "string")

    table = group_at(again, "cell", "pin", "timing", "cell_rise")
    values = [item for item in table.items if item.name == "values"][0]
    assert values.values == [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]]
    assert values.text[0] == '"0.1000000000, 0.2, 0.3"'


def test_numbers_keep_their_digits(tmp_path):
    path = writer.write(parser.parse(SMALL), tmp_path / "again.lib")
    written = path.read_text()
    assert "capacitance : 1.42e-05;" in written
    assert '"0.1000000000, 0.2, 0.3"' in written
    assert "define(def_sim_opt,library,string);" in written


def test_group_with_several_names():
    ff = group_at(parser.parse(SMALL), "cell", "ff")
    assert ff.name == ["IQ", "IQ_N"]
    assert ff.line == 10
    assert 'ff ("IQ","IQ_N") {' in writer.text(parser.parse(SMALL))


def test_group_without_name():
    timing = group_at(parser.parse(SMALL), "cell", "pin", "timing")
    assert timing.name is None
    assert timing.attribute("related_pin") == "CLK"


def test_comments_are_skipped():
    text = """// first line
    library (a) { /* one */ area : 1.0 ; // two
        /* three
           four */ function : "A // B /* C */" ;
        pin /* five */ (A) /* six */ {
            capacitance /* seven */ : 0.002 /* eight */ ;
            values("1, 2", /* "nine" */ "3, 4" // "ten"
                );
        }
    }
    """
    library = parser.parse(text)
    assert library.items[:2] == [Simple("area", 1.0), Simple("function", "A // B /* C */", True)]
    pin = library.groups("pin")[0]
    assert pin.name == "A"
    assert pin.items == [Simple("capacitance", 0.002), Complex("values", [[1.0, 2.0], [3.0, 4.0]])]


def test_quoted_number_stays_a_string():
    library = parser.parse('library (a) { x : "1.5"; y : 1.5; z : inf; }')
    assert [item.value for item in library.items] == ["1.5", 1.5, "inf"]


def test_same_names_the_first_difference():
    library = parser.parse(SMALL)
    other = parser.parse(SMALL.replace("0.4, 0.5", "0.4, 0.55"))
    difference = same(library, other)
    assert "cell_rise (del_1_7_7)" in difference and "values" in difference
    assert same(library, Group("library", "other")) is not None


# ----------------------------------------------------------------------------
# bus ranges
# ----------------------------------------------------------------------------
def bus_pins(cell):
    return {bus.name: [pin.name for pin in bus.groups("pin")] for bus in cell.groups("bus")}


def test_bus_pin_names_as_written():
    library = parser.read(BUS_MACRO)
    cell = library.groups("cell")[0]
    assert bus_pins(cell) == {"addr": ["addr[1:0]"], "din": ["din[7:0]"],
                              "dout": ["dout[7:0]", "dout[3]"]}
    assert [bus.attribute("bus_type") for bus in cell.groups("bus")] == ["address", "byte", "byte"]

    byte = library.groups("type")[0]
    assert byte.name == "byte"
    assert [byte.attribute(name) for name in ("bit_width", "bit_from", "bit_to")] == [8.0, 7.0, 0.0]


def test_bus_macro_round_trip(tmp_path):
    library = parser.read(BUS_MACRO)
    again = round_trip(library, tmp_path)
    assert same(library, again) is None
    assert bus_pins(again.groups("cell")[0]) == bus_pins(library.groups("cell")[0])


def test_bracketed_bare_values():
    library = parser.parse("library (a) {\n  related_pin : addr[1:0];\n  next : q[3] ;\n"
                           "  pins (din[7:0], dout[3]);\n}\n")
    assert library.items == [Simple("related_pin", "addr[1:0]"), Simple("next", "q[3]"),
                             Complex("pins", ["din[7:0]", "dout[3]"], False)]
    assert library.items[0].text == "addr[1:0]"


def test_bare_pattern_matches_grammar():
    assert f"BARE: /{parser.BARE.pattern}/\n" in parser.GRAMMAR


# ----------------------------------------------------------------------------
# garbled files
# ----------------------------------------------------------------------------
GARBLED = {
    "unclosed group": ("library (a) {\n  cell (b) {\n    pin (c) {\n    }\n", 2,
                       "cell (b) is not closed"),
    "missing semicolon": ("library (a) {\n  cell (b) {\n    area : 1\n  }\n}\n", 3, "';' missing"),
    "unterminated string": ('library (a) {\n  cell (b) {\n    function : "A&B;\n  }\n}\n', 3,
                            "string"),
    "junk tokens": ("library (a) {\n  cell (b) {\n    area : 1;\n    @@ x\n  }\n}\n", 4, "'@@'"),
    "junk value": ("library (a) {\n  cell (b) {\n    area : 1 2;\n  }\n}\n", 3, "missing"),
    "text after library": ("library (a) {\n}\ncell (b) {\n}\n", 3, "after the end"),
    "unclosed comment": ("library (a) {\n  /* open\n}\n", 2, "comment"),
    "empty file": ("", 1, "no library group"),
    "range without end": ("library (a) {\n  cell (b) {\n    pin (A[8:]) {\n    }\n  }\n}\n", 3,
                          "unexpected text ':])'"),
    "range not closed": ("library (a) {\n  cell (b) {\n    pin (A[8:0) {\n    }\n  }\n}\n", 3,
                         "unexpected text ':0)'"),
    "range inside a name": ("library (a) {\n  cell (b) {\n    pin (A[8:0]B) {\n    }\n  }\n}\n",
                            3, "unexpected text ':0]B)'"),
    "range without name": ("library (a) {\n  cell (b) {\n    pin ([8:0]) {\n    }\n  }\n}\n", 3,
                           "unexpected text ':0])'"),
    "quoted value and brace on one line": (
        'library (a) {\n  cell (b) {\n    function : "A&B" }\n}\n', 3, "';' missing"),
    "bare value at the end of its line": (
        'library (a) {\n  cell (b) {\n    function : A\n  }\n}\n', 3, "';' missing"),
    "row count": ('library (a) {\n  t (x) {\n    index_1("1, 2");\n    index_2("1, 2");\n'
                  '    values("1, 2", "3, 4", "5, 6");\n  }\n}\n', 2, "3 rows"),
    "row length": ('library (a) {\n  t (x) {\n    index_1("1, 2");\n    index_2("1, 2");\n'
                   '    values("1, 2", \\\n    "3");\n  }\n}\n', 2, "row 2 has length 1"),
    "one axis": ('library (a) {\n  cell (b) {\n    t (x) {\n      index_1("1, 2");\n'
                 '      values("1, 2, 3");\n    }\n  }\n}\n', 3, "length 3"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_names_file_and_line(case, tmp_path):
    text, line, words = GARBLED[case]
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(LibertyError) as error:
        parser.read(path)
    message = str(error.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert words in message, message


def test_quoted_value_that_ends_its_line(tmp_path):
    """ihp-sg13g2's SRAM macros leave out the ';' after when and sdf_cond, as OpenSTA
    allows; the value is read and written back with its ';'."""
    path = tmp_path / "open.lib"
    path.write_text('library (a) {\n  cell (b) {\n    timing () {\n'
                    '      when : "(A | B)& C"\n      sdf_cond : "ACCESS"  \n'
                    '      timing_type : setup_rising;\n    }\n  }\n}\n')
    library = parser.read(path)
    timing = library.items[0].items[0]
    assert [(item.name, item.value) for item in timing.items] == [
        ("when", "(A | B)& C"), ("sdf_cond", "ACCESS"), ("timing_type", "setup_rising")]
    written = tmp_path / "written.lib"
    writer.write(library, written)
    assert 'when : "(A | B)& C";' in written.read_text()
    assert same(parser.read(written), library) is None


def test_bytes_that_are_not_utf8(tmp_path):
    path = tmp_path / "latin.lib"
    path.write_bytes(b'library (a) {\n  cell (b) {\n    area : 1; /* \xb5m */\n  }\n}\n')
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}:3: byte 0xb5 is not UTF-8"):
        parser.read(path)


# ----------------------------------------------------------------------------
# committed and kit libraries
# ----------------------------------------------------------------------------
def test_committed_libraries_write_back_unchanged():
    paths = sorted((ROOT / "lib").rglob("*.lib"))
    assert paths
    for path in paths:
        assert writer.text(parser.read(path)) == path.read_text(), path


def test_kit_liberty_round_trip(tmp_path):
    library = parser.read(kit.kit_liberty())
    assert len(library.groups("cell")) > 400
    again = round_trip(library, tmp_path)
    assert same(library, again) is None


SRAM_LIBERTY = {
    "sky130A": ("sky130_sram_macros/lib/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib",
                "din0", "din0[31:0]"),
    "ihp-sg13g2": ("sg13g2_sram/lib/RM_IHPSG13_1P_1024x16_c2_bm_bist_typ_1p20V_25C.lib",
                   "A_ADDR", "A_ADDR[9:0]"),
}


@pytest.mark.parametrize("name", SRAM_LIBERTY)
def test_kit_sram_liberty_round_trip(name, tmp_path):
    relative, bus, pin = SRAM_LIBERTY[name]
    path = kit.kit_dir(name) / "libs.ref" / relative
    assert path.is_file(), f"kit SRAM Liberty missing: {path}"

    library = parser.read(path)
    pins = bus_pins(library.groups("cell")[0])
    assert pin in pins[bus]
    again = round_trip(library, tmp_path)
    assert same(library, again) is None
