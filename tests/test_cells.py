# --------------------------------------------------------------------------
# test_cells.py  cell description checks
# --------------------------------------------------------------------------
import re

import pytest

from kerf import cells
from kerf.cells import CellError

# entries of the real cells.toml that the faults edit
GATE_ARC   = '{ kind = "combinational", from = "%s", to = "Y", sense = "negative_unate", side = '
NAND_A     = GATE_ARC % "A" + "{ B = 1 } }"
NAND_B     = GATE_ARC % "B" + "{ A = 1 } }"
NOR_A      = GATE_ARC % "A" + "{ B = 0 } }"
LATCH      = 'latch    = { enable = "GATE", data_in = "D" }'
LATCH_D    = ('  { kind = "combinational", from = "D", to = "Q", sense = "positive_unate", '
              'side = { GATE = 1 } },\n')
LATCH_GATE = '{ kind = "edge",   from = "GATE", to = "Q", edge = "rise" }'
TG_EDGE    = ('preset   = { s = "Q", sb = "!Q" }\narcs     = [\n'
              '  { kind = "edge",   from = "CLK_N", to = "Q" },')
TG_ARCS    = TG_EDGE


def faulty(tmp_path, old, new):
    """The real cells.toml with OLD replaced by NEW, written under TMP_PATH."""
    text = cells.CELLS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new))
    return path


def rejected(path):
    with pytest.raises(CellError) as caught:
        cells.load(path)
    return str(caught.value)


# ----------------------------------------------------------------------------
# faults of one entry
# ----------------------------------------------------------------------------
FAULTS = {
    # names of cells, keys and arcs
    "misspelt kind":       ("kerf__nand2_1", NAND_B,
                            NAND_B.replace('"combinational"', '"combinatorial"'),
                            ["combinatorial"]),
    "unknown cell key":    ("kerf__inv_1", "area     = 3.7536", "aera     = 3.7536", ["aera"]),
    "unknown arc key":     ("kerf__nand2_1", NAND_A, NAND_A.replace("side =", "sides ="),
                            ["sides"]),

    # latch group
    "latch lacks enable":  ("kerf__dlxtg_1", LATCH, 'latch    = { data_in = "D" }',
                            ["latch", "enable"]),
    "latch extra key":     ("kerf__dlxtg_1", LATCH,
                            'latch    = { enable = "GATE", data_in = "D", polarity = "high" }',
                            ["latch", "polarity"]),
    "enable off clock":    ("kerf__dlxtg_1", LATCH, 'latch    = { enable = "D", data_in = "D" }',
                            ["latch enable", "GATE"]),
    "data_in an output":   ("kerf__dlxtg_1", LATCH, 'latch    = { enable = "GATE", data_in = "Q" }',
                            ["data_in", "'Q'"]),
    "latch as a string":   ("kerf__dlxtg_1", LATCH, 'latch    = "GATE"', ["latch"]),
    "ff and latch":        ("kerf__dlxtg_1", LATCH,
                            LATCH + '\nff       = { clocked_on = "GATE", next_state = "D" }',
                            ["ff", "latch"]),

    # storage arcs
    "latch without D":     ("kerf__dlxtg_1", LATCH_D, "", ["latch", "combinational arc from D"]),
    "latch closing edge":  ("kerf__dlxtg_1", LATCH_GATE, LATCH_GATE.replace(', edge = "rise"', ""),
                            ["latch", "closing fall edge"]),
    "flop through arc":    ("kerf__dfntg_1", TG_ARCS,
                            TG_ARCS + '\n  { kind = "combinational", from = "D", to = "Q", '
                            'sense = "positive_unate", side = { CLK_N = 0 } },',
                            ["flop", "combinational arc"]),
    "flop opening edge":   ("kerf__dfntg_1", TG_EDGE,
                            TG_EDGE.replace('"Q" }', '"Q", edge = "rise" }'),
                            ["flop", "edge arc off its active fall edge"]),

    # combinational arcs
    "side level of 2":     ("kerf__nand2_1", NAND_A, NAND_A.replace("B = 1", "B = 2"),
                            ["side input 'B' at 2"]),
    "side on own input":   ("kerf__nand2_1", NAND_B, NAND_B.replace("A = 1", "B = 1"),
                            ["side input 'B'"]),
    "side on no pin":      ("kerf__nor2_1", NOR_A, NOR_A.replace("B = 0", "C = 0"),
                            ["side input 'C'"]),
    "bad sense":           ("kerf__nor2_1", NOR_A, NOR_A.replace('"negative_unate"', '"negative"'),
                            ["sense 'negative'"]),
    "setup on a gate":     ("kerf__nand2_1", NAND_B + ",",
                            NAND_B + ',\n  { kind = "setup",  pin = "A", clock = "B" },',
                            ["combinational", "setup arc"]),

    # preset nodes
    "preset off output":   ("kerf__dfnnand_1", 'preset   = { qb = "!Q" }',
                            'preset   = { qb = "!D" }', ["preset node qb", "'!D'"]),
    "preset not a string": ("kerf__dfnnand_1", 'preset   = { qb = "!Q" }',
                            'preset   = { qb = 0 }', ["preset group", "not a string"]),

    # types and directions
    "empty latch group":   ("kerf__dlxtg_1", LATCH, "latch    = {}", ["latch group"]),
    "area as text":        ("kerf__dlxtg_1", "area     = 13.7632", 'area     = "big"',
                            ["area 'big'"]),
    "arc not a table":     ("kerf__dlxtg_1", LATCH_GATE, '"edge"', ["arcs"]),
    "side not a table":    ("kerf__dlxtg_1", "side = { GATE = 1 } }", "side = 1 }", ["side"]),
    "arc from an output":  ("kerf__inv_1", 'from = "A", to = "Y", sense = "negative_unate" }',
                            'from = "Y", to = "A", sense = "negative_unate" }',
                            ["from 'Y'", "not an input"]),
    "ff off the pins":     ("kerf__dfntg_1", 'ff       = { clocked_on = "!CLK_N", next_state = "D" }'
                            '\nclock    = { pin = "CLK_N", edge = "fall" }\npreset   = { s',
                            'ff       = { clocked_on = "!CLK", next_state = "D" }'
                            '\nclock    = { pin = "CLK_N", edge = "fall" }\npreset   = { s',
                            ["clocked_on '!CLK'"]),
    "function off output": ("kerf__inv_1", 'function = { Y = "!A" }', 'function = { Z = "!A" }',
                            ["function names ['Z']"]),
    "pin in and out":      ("kerf__inv_1", 'outputs  = ["Y"]\nfunction = { Y = "!A" }',
                            'outputs  = ["A"]\nfunction = { Y = "!A" }', ["both input and output"]),
    "side level true":     ("kerf__nand2_1", NAND_A, NAND_A.replace("B = 1", "B = true"),
                            ["side input 'B'", "True"]),
    "latch held closed":   ("kerf__dlxtg_1", "side = { GATE = 1 }", "side = { GATE = 0 }",
                            ["holds GATE closed"]),
    "inputs as text":      ("kerf__inv_1", 'inputs   = ["A"]\noutputs  = ["Y"]\nfunction = { Y = "!A',
                            'inputs   = "A"\noutputs  = ["Y"]\nfunction = { Y = "!A', ["inputs"]),
}


@pytest.mark.parametrize("case", FAULTS)
def test_faulty_entry_is_named(case, tmp_path):
    name, old, new, words = FAULTS[case]
    message = rejected(faulty(tmp_path, old, new))
    assert re.search(rf"\b{name}\b", message), message
    for word in words:
        assert word in message, message


# ----------------------------------------------------------------------------
# real description
# ----------------------------------------------------------------------------
def test_real_cells_load():
    found = cells.load()
    assert {"kerf__inv_1", "kerf__nand2_1", "kerf__dfntg_1", "kerf__dlxtg_1"} <= set(found)

    latch = found["kerf__dlxtg_1"]
    assert latch.mode == "latch"
    assert found["kerf__dfnnand_1"].mode == "flop"
    gate = [arc for arc in latch.arcs_of("edge") if arc["from"] == "GATE"]
    assert len(gate) == 1
    assert latch.edge_of(gate[0]) == "rise"

    flop = found["kerf__dfntg_1"]
    assert [flop.edge_of(arc) for arc in flop.arcs_of("edge")] == ["fall"]


def test_resolve_places_subcells_once_before_their_user():
    text = cells.resolve("kerf__dfnnand_1")
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    assert sorted(names) == ["kerf__dfnnand_1", "kerf__inv_1", "kerf__nand2_1"]
    assert names[-1] == "kerf__dfnnand_1"


# ----------------------------------------------------------------------------
# boolean expressions
# ----------------------------------------------------------------------------
NAND_FUNCTION = 'function = { Y = "!(A&B)" }'
TG_FF         = ('ff       = { clocked_on = "!CLK_N", next_state = "D" }\n'
                 'clock    = { pin = "CLK_N", edge = "fall" }\npreset   = { s')
TG_FUNCTION   = 'function = { Q = "IQ" }\n' + TG_FF
LATCH_SETUP   = '{ kind = "setup",  pin = "D", clock = "GATE" }'
LATCH_HOLD    = '{ kind = "hold",   pin = "D", clock = "GATE" }'


def nand(text):
    return ("kerf__nand2_1", NAND_FUNCTION, f'function = {{ Y = "{text}" }}', "function of Y", text)


def flop(text):
    return ("kerf__dfntg_1", TG_FUNCTION, TG_FUNCTION.replace('"IQ"', f'"{text}"'),
            "function of Q", text)


def clocked_on(text):
    return ("kerf__dfntg_1", TG_FF, TG_FF.replace('"!CLK_N"', f'"{text}"'), "ff clocked_on", text)


def when(arc, text, label):
    return ("kerf__dlxtg_1", arc, arc.replace(" }", f', when = "{text}" }}'), label, text)


def edge_when(text):
    return ("kerf__dfntg_1", TG_EDGE, TG_EDGE.replace('"Q" }', f'"Q", when = "{text}" }}'),
            "edge arc CLK_N to Q when", text)


EXPRESSION_FAULTS = {
    # brackets
    "open bracket":        (nand("!(A&B"), "never closed"),
    "closing bracket":     (nand("!(A&B))"), "closes a bracket at column 7"),
    "clocked_on open":     (clocked_on("!(CLK_N"), "never closed"),

    # pins
    "gate names C":        (nand("!(A&C)"), "names C, which is not one of A, B"),
    "gate names IQ":       (nand("!IQ"), "names IQ"),
    "flop names IQN":      (flop("IQN"), "names IQN, which is not one of CLK_N, D, IQ, IQ_N"),
    "next_state an output": (("kerf__dfntg_1", TG_FF, TG_FF.replace('next_state = "D"',
                                                                   'next_state = "Q"'),
                              "ff next_state", "Q"), "names Q, which is not one of CLK_N, D"),
    "when names Q":        (when(LATCH_SETUP, "Q", "setup arc of D on GATE when"), "names Q"),

    # operators Liberty lacks
    "tilde":               (nand("~(A&B)"), "no operator '~'"),
    "double and":          (nand("!(A&&B)"), "no operator '&&'"),
    "double or":           (("kerf__nor2_1", 'Y = "!(A|B)"', 'Y = "!(A||B)"', "function of Y",
                             "!(A||B)"), "no operator '||'"),
    "equality":            (nand("!(A==B)"), "no operator '=='"),
    "enable tilde":        (("kerf__dlxtg_1", LATCH, LATCH.replace('"GATE"', '"~GATE"'),
                             "latch enable", "~GATE"), "no operator '~'"),
    "edge when or":        (edge_when("D||CLK_N"), "no operator '||'"),

    # dangling operators
    "trailing and":        (nand("!(A&B)&"), "ends on operator &"),
    "and before bracket":  (nand("!(A&)"), "operator & at column 4 has no right operand"),
    "leading or":          (nand("|!(A&B)"), "has no left operand"),
    "data_in trailing":    (("kerf__dlxtg_1", LATCH, LATCH.replace('"D"', '"D&"'),
                             "latch data_in", "D&"), "ends on operator &"),
    "hold when xor":       (when(LATCH_HOLD, "D^", "hold arc of D on GATE when"),
                            "ends on operator ^"),

    # empty
    "empty function":      (nand(""), "is empty"),
    "blank function":      (nand("  "), "is empty"),
    "empty when":          (when(LATCH_HOLD, "", "hold arc of D on GATE when"), "is empty"),
}


@pytest.mark.parametrize("case", EXPRESSION_FAULTS)
def test_bad_expression_names_cell_pin_and_text(case, tmp_path):
    (name, old, new, label, text), problem = EXPRESSION_FAULTS[case]
    message = rejected(faulty(tmp_path, old, new))
    assert re.search(rf"\b{name}\b", message), message
    assert f"{label} {text!r}: " in message, message
    assert problem in message, message


def test_when_not_a_string(tmp_path):
    message = rejected(faulty(tmp_path, LATCH_SETUP, LATCH_SETUP.replace(" }", ", when = 1 }")))
    assert "kerf__dlxtg_1 setup arc of D on GATE when 1 is not a string" in message


EXPRESSION_FORMS = {
    "and":           nand("(A&B)'"),
    "star":          nand("!(A*B)"),
    "blank":         nand("!(A B)"),
    "or":            nand("!A|!B"),
    "plus":          nand("A'+B'"),
    "xor":           nand("!(A B)^0"),
    "constant":      nand("!(A&B&1)|0"),
    "flop IQ_N":     flop("!IQ_N"),
    "setup when":    when(LATCH_SETUP, "!GATE", "setup arc of D on GATE when"),
    "hold when":     when(LATCH_HOLD, "D' | GATE", "hold arc of D on GATE when"),
    "edge when":     edge_when("D"),
}


@pytest.mark.parametrize("case", EXPRESSION_FORMS)
def test_good_expression_loads(case, tmp_path):
    name, old, new, _, text = EXPRESSION_FORMS[case]
    cell = cells.load(faulty(tmp_path, old, new))[name]
    found = [*cell.function.values(), *cell.ff.values(), *cell.latch.values(),
             *(arc["when"] for arc in cell.arcs if "when" in arc)]
    assert text in found


# ----------------------------------------------------------------------------
# netlists as SPICE reads them
# ----------------------------------------------------------------------------
NAND_CONTINUED = """\
* nand2 with its ports continued
.SUBCKT kerf__nand2_1 A B $ inputs
* supplies next
+ VGND VNB
+ VPB VPWR $ then the output
+ Y
Xpa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xpb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xna Y  A na   VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xnb na B VGND VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
.ends kerf__nand2_1
"""

INV_AFTER_HELPER = """\
* helper first, the cell after it
.subckt kerf__inv_1_half out in VGND VNB VPB VPWR
Xn out in VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xp out in VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends kerf__inv_1_half

.subckt KERF__INV_1 A VGND VNB VPB VPWR Y
Xhalf Y A VGND VNB VPB VPWR
+ kerf__inv_1_half
.ends KERF__INV_1
"""


def with_netlist(tmp_path, name, text):
    """The real cells.toml with NAME's netlist replaced by TEXT, both under TMP_PATH."""
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text)
    return faulty(tmp_path, f'netlist  = "cells/{name}.spice"',
                  f'netlist  = "{netlist.as_posix()}"')


def test_continued_ports(tmp_path):
    path = with_netlist(tmp_path, "kerf__nand2_1", NAND_CONTINUED)
    assert cells.load(path)["kerf__nand2_1"].netlist == tmp_path / "kerf__nand2_1.spice"
    assert cells.resolve("kerf__nand2_1", path) == NAND_CONTINUED

    # the gate-level flop pulls the edited gate in once
    target = cells.write_netlist("kerf__dfnnand_1", tmp_path / "netlists", path)
    text = target.read_text()
    assert target.parent == tmp_path / "netlists"
    assert text.count(NAND_CONTINUED) == 1
    assert text.index(NAND_CONTINUED) < text.index(".subckt kerf__dfnnand_1")


def test_helper_subckt_first(tmp_path):
    path = with_netlist(tmp_path, "kerf__inv_1", INV_AFTER_HELPER)
    target = cells.write_netlist("kerf__inv_1", tmp_path / "netlists", path)
    assert target.read_text() == INV_AFTER_HELPER


def test_subcell_named_on_a_continued_line(tmp_path):
    # only the + line names the inverter; the $ comment names a cell the flop does not use
    flop = (cells.ROOT / "cells" / "kerf__dfnnand_1.spice").read_text()
    old = "Xck CLK_N       VGND VNB VPB VPWR ck  kerf__inv_1\n"
    assert flop.count(old) == 1 and flop.count("kerf__inv_1") == 4
    flop = flop.replace(old, "Xck CLK_N VGND VNB VPB VPWR ck $ was kerf__nor2_1\n+ kerf__inv_1\n")
    for line in ("Xdb D           VGND VNB VPB VPWR db  kerf__inv_1",
                 "Xmc mcb         VGND VNB VPB VPWR mc  kerf__inv_1",
                 "Xsc scb         VGND VNB VPB VPWR sc  kerf__inv_1"):
        assert flop.count(line) == 1
        flop = flop.replace(line, line.replace("kerf__inv_1", "kerf__nand2_1_spare"))
    text = cells.resolve("kerf__dfnnand_1", with_netlist(tmp_path, "kerf__dfnnand_1", flop))
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    assert names == ["kerf__inv_1", "kerf__nand2_1", "kerf__dfnnand_1"]


NETLIST_FAULTS = {
    "cell's subckt missing": (INV_AFTER_HELPER.replace("KERF__INV_1", "KERF__INV_2"),
                              "no .subckt kerf__inv_1; it defines kerf__inv_1_half, KERF__INV_2"),
    "only the helper":       (INV_AFTER_HELPER.split("\n\n")[0],
                              "no .subckt kerf__inv_1; it defines kerf__inv_1_half"),
    "cell commented out":    (INV_AFTER_HELPER.replace(".subckt KERF", "*.subckt KERF"),
                              "no .subckt kerf__inv_1; it defines kerf__inv_1_half"),
    "ports reordered":       (INV_AFTER_HELPER.replace("A VGND VNB VPB VPWR Y",
                                                       "A VGND VNB\n+ VPWR VPB Y"),
                              "ports ['A', 'VGND', 'VNB', 'VPWR', 'VPB', 'Y'], cells.toml gives "
                              "['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y']"),
}


@pytest.mark.parametrize("case", NETLIST_FAULTS)
def test_netlist_fault_names_file(case, tmp_path):
    text, words = NETLIST_FAULTS[case]
    path = with_netlist(tmp_path, "kerf__inv_1", text)
    with pytest.raises(CellError) as caught:
        cells.write_netlist("kerf__inv_1", tmp_path / "netlists", path)
    assert str(caught.value) == f"{tmp_path / 'kerf__inv_1.spice'}: {words}"
    assert not (tmp_path / "netlists" / "kerf__inv_1.spice").exists()
