# =============================================================================
# test_liberty.py  Liberty reader and the new cells as written
# =============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ipctune import arcs as arclib
from ipctune import characterise as ch
from ipctune import library
from ipctune.liberty import Group, LibertyError, parse_liberty, read_liberty, table
from ipctune.switch import FUNCTIONS

from conftest import DRIVE_AREAS, DRIVE_CELLS, synthetic_model

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
KIT_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
TT = ch.Corner("tt", "tt", 1.8, 25.0)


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


# -----------------------------------------------------------------------------
# Written by the characteriser: drive cells and the tie
# -----------------------------------------------------------------------------

NEW_CELLS = DRIVE_CELLS
AREAS = DRIVE_AREAS


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "ipc12t_tt_025C_1v80.lib"
    models = {name: synthetic_model(name) for name in NEW_CELLS}
    return library.write(path, TT, ch.grid(), models, AREAS, [])


def opensta(path, *cells):
    """OpenSTA's exit code and output after reading the file."""
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    script = f"read_liberty {path}\n" + "".join(f"report_lib_cell {cell}\n" for cell in cells)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit"], input=script,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def garbled(path, tmp_path, old, new):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(f"/* deliberate test bug: {old} written as {new} */\n"
                    + text.replace(old, new))
    return copy


def test_tie_holds_two_constants_and_nothing_else(written):
    cell = read_liberty(written).find("cell", "tie")
    pins = {pin.names[0]: pin for pin in cell.find_all("pin")}
    assert sorted(pins) == ["HI", "LO"]
    assert {name: (pin.attributes["direction"], pin.attributes["function"])
            for name, pin in pins.items()} == {"HI": ("output", "1"), "LO": ("output", "0")}
    assert all(pin.groups == [] for pin in pins.values())
    assert cell.find("statetable") is None


def test_tie_has_one_leakage_state(written):
    cell = read_liberty(written).find("cell", "tie")
    states = cell.find_all("leakage_power")
    assert [group.attributes["when"] for group in states] == ["HI&!LO"]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.1)


def test_buffer_output_is_x(written):
    cell = read_liberty(written).find("cell", "buf_2")
    assert [pin.names[0] for pin in cell.find_all("pin")] == ["A", "X"]
    output = cell.find("pin", "X")
    assert output.attributes["function"] == "(A)"
    timings = output.find_all("timing")
    assert {(timing.attributes["related_pin"], timing.attributes["timing_sense"])
            for timing in timings} == {("A", "positive_unate")}
    assert sorted(group.kind for timing in timings for group in timing.groups) == [
        "cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert float(cell.find("pin", "A").attributes["capacitance"]) == pytest.approx(0.002)


def test_inverter_four_is_negative_unate(written):
    output = read_liberty(written).find("cell", "inv_4").find("pin", "Y")
    assert output.attributes["function"] == "(!A)"
    assert {timing.attributes["timing_sense"] for timing in output.find_all("timing")} == {
        "negative_unate"}


def test_c2_2_statetable_is_that_of_c2_1(written):
    cell = read_liberty(written).find("cell", "c2_2")
    statetable = cell.find("statetable")
    assert statetable.names == ["A B", "IQ"]
    assert statetable.attributes["table"] == arclib.statetable(FUNCTIONS["c2_1"], "Y")[1]
    assert statetable.attributes["table"] == "L L : - : L, L H : - : N, H L : - : N, H H : - : H"
    assert cell.find("pin", "Y").attributes["function"] == "IQ"
    assert [timing.attributes["when"] for timing in cell.find("pin", "Y").find_all("timing")] == [
        "!B", "B", "!A", "A"]


def test_opensta_and_yosys_read_the_new_cells(written):
    code, text = opensta(written, *NEW_CELLS)
    assert code == 0, text
    assert "Warning" not in text and "Error" not in text, text
    for line in ("HI output function=1", "LO output function=0", "X output function=A",
                 "Y output function=IQ"):
        assert line in text
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {written}"], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in result.stdout.lower()
    assert "Imported 4 cell types from liberty file." in result.stdout


def test_opensta_warns_of_a_garbled_tie_constant(written, tmp_path):
    # OpenSTA 3.1.0 can stop with a segmentation fault after this warning, which
    # fails the read too.
    path = garbled(written, tmp_path, 'function : "1";', 'function : "l";')
    assert "function references unknown port l" in opensta(path)[1]


def test_opensta_warns_of_a_garbled_c2_2_statetable(written, tmp_path):
    path = garbled(written, tmp_path, "H L : - : N, H H", "H L : - : Q, H H")
    assert "table internal value 'Q' not recognized" in opensta(path)[1]


def test_unterminated_c2_2_statetable_fails(written, tmp_path):
    path = garbled(written, tmp_path, ': - : H";', ": - : H;")
    with pytest.raises(LibertyError, match="unterminated string"):
        read_liberty(path)


def test_buffer_without_a_falling_arc_fails(tmp_path):
    model = synthetic_model("buf_2")
    model.arcs = [tables for tables in model.arcs if tables.arc.in_edge == "rise"]
    with pytest.raises(ValueError, match="buf_2: pin A has no rising or no falling arc"):
        library.write(tmp_path / "buf_2.lib", TT, ch.grid(), {"buf_2": model}, AREAS, [])
