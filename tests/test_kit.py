# --------------------------------------------------------------------------
# test_kit.py  kit header, named index axes and corners
# --------------------------------------------------------------------------
from pathlib import Path

import pytest

from kerf import kit
from kerf.kit import KitError

SMALL_LIBERTY = """library ("small") {
    time_unit : "1ns";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtn_1") {
        pin ("D") {
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
            }
        }
    }
}
"""


def test_header_values_from_kit():
    header = kit.read_header(kit.kit_liberty())
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["output_threshold_pct_fall"] == 50.0
    assert header["slew_lower_threshold_pct_rise"] == 20.0
    assert header["slew_upper_threshold_pct_fall"] == 80.0
    assert header["slew_derate_from_library"] == 1.0
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == (1.0, "pf")


def test_header_missing_attribute(tmp_path):
    text = kit.kit_liberty().read_text(encoding="latin-1")[:200_000]
    cut = tmp_path / "cut.lib"
    cut.write_text(text.replace("slew_derate_from_library", "slew_derate_removed"))
    with pytest.raises(KitError, match="slew_derate_from_library"):
        kit.read_header(cut)


def test_header_garbled_number(tmp_path):
    text = kit.kit_liberty().read_text(encoding="latin-1")[:200_000]
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("input_threshold_pct_rise : 50.000000000;",
                                "input_threshold_pct_rise : fifty;"))
    with pytest.raises(KitError, match="input_threshold_pct_rise"):
        kit.read_header(bad)


def test_header_missing_file(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        kit.read_header(tmp_path / "absent.lib")


def test_wrong_kit_name():
    with pytest.raises(KitError, match="nokit"):
        kit.model_library("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_liberty()


# ----------------------------------------------------------------------------
# index axes
# ----------------------------------------------------------------------------
def test_delay_axes_from_named_table():
    transitions, loads = kit.delay_axes()
    assert transitions[0] == 0.01 and transitions[-1] == 1.5 and len(transitions) == 7
    assert loads[0] == 0.0005 and loads[-1] == pytest.approx(0.174876) and len(loads) == 7


def test_constraint_axes_from_named_table():
    assert kit.constraint_axes() == [[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]]


def test_placeholder_template_index_is_not_used():
    templates = kit.templates(kit.kit_liberty().read_text(encoding="latin-1")[:200_000])
    assert templates["del_1_7_7"] == (7, 7)
    assert kit.delay_axes()[0] != [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]


def test_index_count_differs_from_template(tmp_path):
    small = tmp_path / "small.lib"
    small.write_text(SMALL_LIBERTY)
    with pytest.raises(KitError, match=r"index counts \(3, 2\).*\(3, 3\)"):
        kit.constraint_axes(small)


def test_named_table_missing(tmp_path):
    small = tmp_path / "small.lib"
    small.write_text(SMALL_LIBERTY.replace("setup_falling", "hold_falling"))
    with pytest.raises(KitError, match="no rise_constraint of setup_falling"):
        kit.constraint_axes(small)


# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
def test_corners_from_limits():
    corners = kit.corners()
    assert corners["tt_025C_1v80"] == kit.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    assert corners["ss_125C_1v60"] == kit.Corner("ss_125C_1v60", "ss", 1.6, 125.0)


def test_unknown_corner():
    with pytest.raises(KitError, match="ff_n40C_1v95"):
        kit.corner("ff_n40C_1v95")


def test_garbled_limits(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]]\nname = 'tt'\nprocess = \n")
    with pytest.raises(KitError, match="limits.toml"):
        kit.corners(bad)



def test_model_section_includes_absolute_files():
    text = kit.model_section("tt")
    includes = [line.split(None, 1)[1].strip('"') for line in text.splitlines()
                if line.startswith(".include")]
    assert len(includes) >= 10
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert any(path.endswith("corners/tt.spice") for path in includes)
    assert ".param mc_mm_switch=0" in text.lower()


def test_model_section_missing(monkeypatch, tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include missing.spice\n.endl tt\n.lib ss\n.lib nested ff\n.endl ss\n")
    monkeypatch.setattr(kit, "model_library", lambda kit_name=None: library)
    with pytest.raises(kit.KitError, match="no section 'nokit'"):
        kit.model_section("nokit")
    with pytest.raises(kit.KitError, match="missing"):
        kit.model_section("tt")
    with pytest.raises(kit.KitError, match="calls another section"):
        kit.model_section("ss")
