# =============================================================================
# test_liberty.py  Liberty reader: the kit's Liberty, hand cases, garbled files
# =============================================================================

import os
from pathlib import Path

import pytest

from ipctune.liberty import Group, LibertyError, parse_liberty, read_liberty, table

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
KIT_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


def kit_liberty(corner: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's Liberty cannot be found"
    path = Path(root) / KIT_LIB / f"sky130_fd_sc_hd__{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    return path


@pytest.fixture(scope="module")
def kit():
    return read_liberty(kit_liberty("tt_025C_1v80"))


@pytest.fixture(scope="module")
def cases():
    return read_liberty(CASES / "cells.lib")


# -----------------------------------------------------------------------------
# The kit's Liberty, read in place
# -----------------------------------------------------------------------------

def test_kit_library(kit):
    assert kit.kind == "library"
    assert kit.names == ["sky130_fd_sc_hd__tt_025C_1v80"]
    assert kit.attributes["time_unit"] == "1ns"
    assert kit.attributes["delay_model"] == "table_lookup"
    assert kit.complex_attribute("capacitive_load_unit") == ["1.0000000000", "pf"]
    assert ("define", ["def_sim_opt", "library", "string"]) in kit.complex
    assert kit.find("cell", "sky130_fd_sc_hd__inv_1") is not None
    assert len(kit.find_all("cell")) > 400


def test_kit_maj3_1(kit):
    cell = kit.find("cell", "sky130_fd_sc_hd__maj3_1")
    assert float(cell.attributes["area"]) == pytest.approx(10.0096)
    assert [pin.names[0] for pin in cell.find_all("pin")] == ["A", "B", "C", "X"]
    assert [pg.names[0] for pg in cell.find_all("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    output = cell.find("pin", "X")
    assert output.attributes["function"] == "(A&B) | (A&C) | (B&C)"
    timing = output.find("timing")
    assert timing.attributes["related_pin"] == "A"
    index_1, index_2, values = table(timing.find("cell_rise"))
    assert len(index_1) == 7
    assert index_1[0] == pytest.approx(0.01) and index_1[-1] == pytest.approx(1.5)
    assert len(index_2) == 7 and len(values) == 7
    assert all(len(row) == 7 for row in values)


def test_kit_statetable(kit):
    cell = kit.find("cell", "sky130_fd_sc_hd__dlclkp_1")
    statetable = cell.find("statetable")
    assert statetable.names == ["CLK GATE", "M0"]
    assert statetable.attributes["table"] == "L L : - : L,L H : - : H,H - : - : N"


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_corners_read(corner, kit):
    library = kit if corner == "tt_025C_1v80" else read_liberty(kit_liberty(corner))
    assert library.names == [f"sky130_fd_sc_hd__{corner}"]


# -----------------------------------------------------------------------------
# Hand-written case
# -----------------------------------------------------------------------------

def test_quoted_and_plain_values(cases):
    assert cases.attributes["comment"] == "hand-written: (inv_1, c2_1, tap) for tests"
    assert cases.attributes["delay_model"] == "table_lookup"
    assert cases.attributes["time_unit"] == "1ns"
    assert cases.attributes["default_max_transition"] == "1.5"   # after a continuation
    assert cases.complex_attribute("capacitive_load_unit") == ["1.0", "pf"]
    assert cases.complex_attribute("define") == ["sim_opt", "timing", "string"]


def test_complex_attribute_without_semicolon(cases):
    template = cases.find("lu_table_template", "del_1_7_7")
    assert template.complex == [("index_1", ["1, 2, 3, 4, 5, 6, 7"]),
                                ("index_2", ["1, 2, 3, 4, 5, 6, 7"])]
    assert template.attributes["variable_2"] == "total_output_net_capacitance"


def test_groups_and_find(cases):
    assert [cell.names[0] for cell in cases.find_all("cell")] == ["tap", "inv_1", "c2_1"]
    tap = cases.find("cell", "tap")
    assert tap.find_all("pin") == [] and len(tap.find_all("pg_pin")) == 2
    assert tap.find("pg_pin", "VPWR").attributes["pg_type"] == "primary_power"
    assert cases.find("cell", "nand2_1") is None
    assert isinstance(tap, Group) and tap.parent is cases


def test_statetable_continued_string(cases):
    statetable = cases.find("cell", "c2_1").find("statetable")
    assert statetable.names == ["A B", "IQ"]
    entries = [entry.split() for entry in statetable.attributes["table"].split(",")]
    assert entries == [["H", "H", ":", "-", ":", "H"], ["L", "L", ":", "-", ":", "L"],
                       ["H", "L", ":", "-", ":", "N"], ["L", "H", ":", "-", ":", "N"]]


def test_table(cases):
    timing = cases.find("cell", "inv_1").find("pin", "Y").find("timing")
    assert timing.names == []
    index_1, index_2, values = table(timing.find("cell_rise"))
    assert index_1[3] == pytest.approx(0.122474)
    assert index_2[3] == pytest.approx(0.0088218)
    assert values[3][3] == pytest.approx(0.1234)
    assert [len(row) for row in values] == [7] * 7


def test_table_index_from_template():
    library = parse_liberty("""
        library (t) {
            lu_table_template (del_2) {
                variable_1 : input_net_transition;
                index_1 ("0.1, 0.2");
            }
            cell (x) { pin (Y) { timing () {
                cell_rise (del_2) { values ("1.5, 2.5"); }
            } } }
        }""")
    delay = library.find("cell").find("pin").find("timing").find("cell_rise")
    assert table(delay) == ([0.1, 0.2], None, [[1.5, 2.5]])


def test_strings_with_punctuation():
    library = parse_liberty('library (t) {\n  a : "x, y : (z) ; {w}";\n  b ("p(1)", q) ;\n}\n')
    assert library.attributes["a"] == "x, y : (z) ; {w}"
    assert library.complex == [("b", ["p(1)", "q"])]


def test_lines_of_groups(cases):
    cell = cases.find("cell", "inv_1")
    assert cell.line == 36 and cell.source.endswith("cells.lib")
    assert cell.lines["area"] == 37


# -----------------------------------------------------------------------------
# Garbled files
# -----------------------------------------------------------------------------

GARBLED = [
    ("unclosed_group.lib", 8, "unbalanced braces"),
    ("extra_brace.lib", 7, "unbalanced braces"),
    ("trailing_text.lib", 7, "text after the last closing brace"),
    ("missing_semicolon.lib", 4, "missing ';'"),
    ("complex_same_line.lib", 5, "missing ';'"),
    ("missing_colon.lib", 4, "expected ':' or '('"),
    ("unterminated_string.lib", 6, "unterminated string"),
    ("unterminated_comment.lib", 4, "unterminated comment"),
    ("empty.lib", 1, "empty file"),
    ("comments_only.lib", 1, "empty file"),
    ("values_rows.lib", 11, "values has 2 rows, its indices need 3"),
    ("values_columns.lib", 11, "row 2 of values has 2 entries"),
    ("index_not_number.lib", 9, "'fast', not a number"),
    ("values_not_number.lib", 11, "row 3 of values holds 'n/a', not a number"),
]


@pytest.mark.parametrize("name, line, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled(name, line, message):
    with pytest.raises(LibertyError) as caught:
        read_liberty(CASES / name)
    assert f"{name}:{line}:" in str(caught.value)
    assert message in str(caught.value)
    assert caught.value.line == line


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="nothing.lib"):
        read_liberty(tmp_path / "nothing.lib")


@pytest.mark.parametrize("text, message", [
    ("library (t) {\n a : 1;\n}\n;", "text after the last closing brace"),
    ("a : 1;", "expected a group"),
    ("library (t) {\n b (1, 2\n}", "unexpected '}'"),
    ("library (t) {\n b (1,, 2);\n}", "unexpected ','"),
    ("library (t) {\n a : ;\n}", "missing value"),
    ("library (t) {\n a : 1 \\ 2;\n}", "unexpected character"),
])
def test_garbled_text(text, message):
    with pytest.raises(LibertyError, match=message) as caught:
        parse_liberty(text, "inline.lib")
    assert str(caught.value).startswith("inline.lib:")
