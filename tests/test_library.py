# =============================================================================
# test_library.py  arcs, states and the Liberty writer
# =============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from ipctune import arcs as arclib
from ipctune import characterise as ch
from ipctune import library
from ipctune.liberty import read_liberty, table
from ipctune.switch import FUNCTIONS, Function

TT = ch.Corner("tt", "tt", 1.8, 25.0)
SS = ch.Corner("ss", "ss", 1.6, 100.0)
GRID = ch.grid()


# -----------------------------------------------------------------------------
# Arcs and states
# -----------------------------------------------------------------------------

def test_inverter_has_two_arcs_without_condition():
    arcs = arclib.find_arcs(FUNCTIONS["inv_1"])
    assert [(arc.pin, arc.in_edge, arc.out_edge, arc.when) for arc in arcs] == [
        ("A", "fall", "rise", ""), ("A", "rise", "fall", "")]


def test_c_element_arcs_need_the_side_input():
    arcs = arclib.find_arcs(FUNCTIONS["c2_1"])
    assert {(arc.pin, arc.in_edge, arc.out_edge, arc.when) for arc in arcs} == {
        ("A", "rise", "rise", "B"), ("A", "fall", "fall", "!B"),
        ("B", "rise", "rise", "A"), ("B", "fall", "fall", "!A")}


def test_c_element_path_sets_the_state_first():
    arc = next(arc for arc in arclib.find_arcs(FUNCTIONS["c2_1"])
               if arc.pin == "A" and arc.in_edge == "rise")
    assert [node.values for node in arc.path] == [
        {"A": 0, "B": 0, "Y": 0}, {"A": 0, "B": 1, "Y": 0}]


def test_c_element_has_six_leakage_states():
    assert len(arclib.reachable(FUNCTIONS["c2_1"])) == 6


def test_statetable_of_the_c_element():
    assert arclib.statetable(FUNCTIONS["c2_1"], "Y") == (
        "A B", "L L : - : L, L H : - : N, H L : - : N, H H : - : H")


def test_function_of_the_inverter():
    assert arclib.function_text(FUNCTIONS["inv_1"], "Y") == "(!A)"
    assert not arclib.is_sequential(FUNCTIONS["inv_1"])
    assert arclib.is_sequential(FUNCTIONS["c2_1"])


def test_function_that_never_settles_fails():
    ring = Function(("A",), ("Y",), lambda values: {"Y": 1 - values["Y"]})
    with pytest.raises(arclib.ArcError, match="no fixed point"):
        arclib.find_arcs(ring)


def test_latch_with_no_setting_vector_fails():
    hold = Function(("A",), ("Y",), lambda values: {"Y": values["Y"]})
    with pytest.raises(arclib.ArcError, match="no input vector sets the state"):
        arclib.find_arcs(hold)


# -----------------------------------------------------------------------------
# Mutex
# -----------------------------------------------------------------------------

MUTEX = FUNCTIONS["mutex_1"]
MUTEX_ARCS = {
    ("R1", "rise", "G1", "rise", "!R2"), ("R1", "fall", "G1", "fall", "!R2"),
    ("R1", "fall", "G1", "fall", "R2"), ("R1", "fall", "G2", "rise", "R2"),
    ("R2", "rise", "G2", "rise", "!R1"), ("R2", "fall", "G2", "fall", "!R1"),
    ("R2", "fall", "G2", "fall", "R1"), ("R2", "fall", "G1", "rise", "R1")}


def test_mutex_has_eight_arcs():
    arcs = arclib.find_arcs(MUTEX)
    assert len(arcs) == 8
    assert {(arc.pin, arc.in_edge, arc.output, arc.out_edge, arc.when)
            for arc in arcs} == MUTEX_ARCS


@pytest.mark.parametrize("pin, output, sense", [
    ("R1", "G1", "positive_unate"), ("R1", "G2", "negative_unate"),
    ("R2", "G2", "positive_unate"), ("R2", "G1", "negative_unate")])
def test_mutex_senses(pin, output, sense):
    assert arclib.unate(arclib.find_arcs(MUTEX), pin, output) == sense


def test_mutex_handover_starts_from_a_held_grant():
    arc = next(arc for arc in arclib.find_arcs(MUTEX)
               if arc.pin == "R1" and arc.output == "G2")
    assert [node.values for node in arc.path] == [
        {"R1": 1, "R2": 0, "G1": 1, "G2": 0, "g1b": 0, "g2b": 1},
        {"R1": 1, "R2": 1, "G1": 1, "G2": 0, "g1b": 0, "g2b": 1}]


def test_mutex_conditions_name_pins_only():
    for arc in arclib.find_arcs(MUTEX):
        assert set(arc.when.replace("!", "").split("&")) <= {"R1", "R2"}


def test_mutex_states_skip_the_tie():
    starts = [node.values for node in arclib.start_nodes(MUTEX)]
    assert [(values["R1"], values["R2"]) for values in starts] == [(0, 0), (0, 1), (1, 0)]
    states = [node.values for node in arclib.reachable(MUTEX)]
    assert len(states) == 5
    assert all(MUTEX.holds(values) for values in states)
    assert [(values["G1"], values["G2"]) for values in states
            if values["R1"] and values["R2"]] == [(0, 1), (1, 0)]


def test_undefined_previous_state_fails():
    with pytest.raises(arclib.ArcError, match="no defined next state"):
        arclib.settle(MUTEX, {"R1": 1, "R2": 1},
                      {"G1": 0, "G2": 0, "g1b": 1, "g2b": 1})


def test_flip_into_the_tie_is_none():
    idle = next(node for node in arclib.start_nodes(MUTEX)
                if node.values["R1"] == node.values["R2"] == 0)
    assert arclib.flip(MUTEX, idle, "R1").values["G1"] == 1
    refusing = Function(MUTEX.inputs, MUTEX.outputs, MUTEX.next_state, MUTEX.held,
                        defined=lambda values: not values["R1"])
    assert arclib.flip(refusing, idle, "R1") is None


def test_mutex_needs_a_statetable():
    assert arclib.is_sequential(MUTEX)
    with pytest.raises(arclib.ArcError, match="G1 holds state"):
        arclib.function_text(MUTEX, "G1")


def test_statetable_of_the_mutex():
    assert arclib.statetable_nodes(MUTEX) == [
        "L L : - - : L L", "L H : - - : L H", "H L : - - : H L",
        "H H : L L : X X", "H H : L H : N N", "H H : H L : N N"]


def test_statetable_nodes_of_the_c_element_match_the_single_node():
    inputs, rows = arclib.statetable(FUNCTIONS["c2_1"], "Y")
    assert ", ".join(arclib.statetable_nodes(FUNCTIONS["c2_1"])) == rows


def test_input_vector_with_no_defined_state_fails():
    never = Function(("A",), ("Y",), lambda values: {"Y": values["A"]},
                     defined=lambda values: not values["A"])
    with pytest.raises(arclib.ArcError, match="no defined state"):
        arclib.function_text(never, "Y")
    with pytest.raises(arclib.ArcError, match="no defined state"):
        arclib.statetable(never, "Y")


def _enable_latch(values):
    # q follows D while E is high; Y shows q only while E is low.
    q = values["D"] if values["E"] else values["q"]
    return {"q": q, "Y": q & (1 - values["E"])}


def test_outputs_that_hide_the_state_fail():
    latch = Function(("D", "E"), ("Y",), _enable_latch, held=("q",))
    with pytest.raises(arclib.ArcError, match="do not hold the state"):
        arclib.statetable_nodes(latch)


# -----------------------------------------------------------------------------
# Corners and grid
# -----------------------------------------------------------------------------

def test_library_names_of_the_locked_corners():
    assert [corner.library for corner in ch.corners()] == [
        "ipc12t_tt_025C_1v80", "ipc12t_ss_100C_1v60"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="not found"):
        ch.corners(tmp_path / "none.toml")


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(ch.CharacteriseError, match="no \\[\\[corner\\]\\]"):
        ch.corners(path)


@pytest.mark.parametrize("slews", [
    [0.01, 0.02, 0.05, 0.1, 0.2, 0.5],
    [0.01, 0.02, 0.05, 0.05, 0.2, 0.5, 1.5],
    [0.0, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]], ids=["six", "repeated", "zero"])
def test_bad_grid_fails(slews):
    tech = {"characterisation": {"slews_ns": slews, "loads_pf": list(GRID.loads)}}
    with pytest.raises(ch.CharacteriseError, match="slews_ns"):
        ch.grid(tech)


# -----------------------------------------------------------------------------
# Liberty writer
# -----------------------------------------------------------------------------

def model_with(capacitances):
    """A c2_1 model whose arcs carry the given pin capacitances in pF."""
    function = FUNCTIONS["c2_1"]
    arcs = arclib.find_arcs(function)
    base = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.1) + 0.05
    model = ch.CellModel("c2_1", function)
    for index, arc in enumerate(arcs):
        model.arcs.append(ch.ArcTables(arc, base + index, base + 0.5 * index,
                                       np.full((7, 7), 0.001), capacitances[index]))
    model.leakage = {node: 0.1 * (index + 1)
                     for index, node in enumerate(arclib.reachable(function))}
    return model


def write_and_read(tmp_path, model):
    path = library.write(tmp_path / "test.lib", TT, GRID, {"c2_1": model},
                         {"c2_1": 16.8912, "tap": 1.8768}, ["tap"])
    return read_liberty(path)


@pytest.mark.parametrize("order", [(0.004, 0.003), (0.003, 0.004)], ids=["first", "second"])
def test_rise_capacitance_is_the_greatest(tmp_path, order):
    # Arcs sort as A fall, A rise, B fall, B rise.
    capacitances = [0.002, order[0], 0.002, order[1]]
    lib = write_and_read(tmp_path, model_with(capacitances))
    pin_a = lib.find("cell", "c2_1").find("pin", "A")
    pin_b = lib.find("cell", "c2_1").find("pin", "B")
    assert float(pin_a.attributes["rise_capacitance"]) == pytest.approx(order[0])
    assert float(pin_b.attributes["rise_capacitance"]) == pytest.approx(order[1])
    assert float(pin_a.attributes["capacitance"]) == pytest.approx((order[0] + 0.002) / 2)


def test_tables_and_conditions_read_back(tmp_path):
    model = model_with([0.002] * 4)
    lib = write_and_read(tmp_path, model)
    pin = lib.find("cell", "c2_1").find("pin", "Y")
    assert pin.attributes["function"] == "IQ"
    timings = pin.find_all("timing")
    assert [(group.attributes["related_pin"], group.attributes["when"]) for group in timings] == [
        ("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    index_1, index_2, values = table(timings[1].find("cell_rise"))
    assert index_1 == pytest.approx(GRID.slews)
    assert index_2 == pytest.approx(GRID.loads)
    assert np.array(values) == pytest.approx(model.arcs[1].delay)
    assert timings[1].find("cell_fall") is None


def test_leakage_states_and_mean(tmp_path):
    lib = write_and_read(tmp_path, model_with([0.002] * 4))
    cell = lib.find("cell", "c2_1")
    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in cell.find_all("leakage_power")}
    assert len(states) == 6
    assert "A&B&Y" in states and "!A&!B&!Y" in states
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.35)


def test_physical_cell_has_area_only(tmp_path):
    lib = write_and_read(tmp_path, model_with([0.002] * 4))
    tap = lib.find("cell", "tap")
    assert float(tap.attributes["area"]) == pytest.approx(1.8768)
    assert tap.find_all("pin") == []


def mutex_model():
    arcs = arclib.find_arcs(MUTEX)
    base = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.1) + 0.05
    model = ch.CellModel("mutex_1", MUTEX)
    for index, arc in enumerate(arcs):
        model.arcs.append(ch.ArcTables(arc, base + index, base, np.full((7, 7), 0.001), 0.002))
    model.leakage = {node: 0.1 for node in arclib.reachable(MUTEX)}
    return model


def write_mutex(tmp_path, model):
    return library.write(tmp_path / "mutex.lib", TT, GRID, {"mutex_1": model},
                         {"mutex_1": 22.5216}, [])


def test_mutex_statetable_text(tmp_path):
    cell = read_liberty(write_mutex(tmp_path, mutex_model())).find("cell", "mutex_1")
    statetable = cell.find("statetable")
    assert statetable.names == ["R1 R2", "IQ1 IQ2"]
    assert statetable.attributes["table"] == (
        "L L : - - : L L, L H : - - : L H, H L : - - : H L, "
        "H H : L L : X X, H H : L H : N N, H H : H L : N N")
    assert cell.find("pin", "G1").attributes["function"] == "IQ1"
    assert cell.find("pin", "G2").attributes["function"] == "IQ2"


def test_mutex_timing_groups(tmp_path):
    cell = read_liberty(write_mutex(tmp_path, mutex_model())).find("cell", "mutex_1")
    found = set()
    for output in ("G1", "G2"):
        for timing in cell.find("pin", output).find_all("timing"):
            delay = timing.find("cell_rise") or timing.find("cell_fall")
            found.add((timing.attributes["related_pin"], output, delay.kind,
                       timing.attributes["when"], timing.attributes["timing_sense"]))
    assert found == {
        ("R1", "G1", "cell_rise", "!R2", "positive_unate"),
        ("R1", "G1", "cell_fall", "!R2", "positive_unate"),
        ("R1", "G1", "cell_fall", "R2", "positive_unate"),
        ("R2", "G1", "cell_rise", "R1", "negative_unate"),
        ("R1", "G2", "cell_rise", "R2", "negative_unate"),
        ("R2", "G2", "cell_rise", "!R1", "positive_unate"),
        ("R2", "G2", "cell_fall", "!R1", "positive_unate"),
        ("R2", "G2", "cell_fall", "R1", "positive_unate")}


def test_mutex_leakage_conditions_name_pins_only(tmp_path):
    cell = read_liberty(write_mutex(tmp_path, mutex_model())).find("cell", "mutex_1")
    assert [group.attributes["when"] for group in cell.find_all("leakage_power")] == [
        "!R1&!R2&!G1&!G2", "!R1&R2&!G1&G2", "R1&!R2&G1&!G2", "R1&R2&!G1&G2", "R1&R2&G1&!G2"]


def test_leakage_states_that_differ_only_in_held_nets_fail(tmp_path):
    model = mutex_model()
    node = next(iter(model.leakage))
    twin = arclib.Node(node.inputs, tuple((name, 1 - level) if name == "g1b" else (name, level)
                                          for name, level in node.state))
    model.leakage[twin] = 0.2
    with pytest.raises(ValueError, match="leakage states !R1&!R2&!G1&!G2 differ only"):
        write_mutex(tmp_path, model)


def read_with_tools(path):
    """OpenSTA and Yosys output of reading the Liberty file."""
    sta = shutil.which("sta")
    yosys = shutil.which("yosys")
    assert sta and yosys, "sta or yosys is not on PATH"
    script = f"read_liberty {path}\nreport_lib_cell mutex_1\n"
    opensta = subprocess.run([sta, "-no_init", "-no_splash", "-exit"], input=script,
                             capture_output=True, text=True, timeout=120)
    assert opensta.returncode == 0, opensta.stdout + opensta.stderr
    reader = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True,
                            text=True, timeout=120)
    assert reader.returncode == 0, reader.stdout + reader.stderr
    return opensta.stdout + opensta.stderr, reader.stdout + reader.stderr


def test_opensta_and_yosys_read_the_mutex(tmp_path):
    opensta, yosys = read_with_tools(write_mutex(tmp_path, mutex_model()))
    assert "Warning" not in opensta and "Error" not in opensta, opensta
    assert "G1 output function=IQ1" in opensta and "G2 output function=IQ2" in opensta
    assert opensta.count("combinational") == 8
    assert "warning" not in yosys.lower(), yosys
    assert "Imported 1 cell types from liberty file." in yosys


def test_opensta_warns_of_a_garbled_statetable(tmp_path):
    path = write_mutex(tmp_path, mutex_model())
    path.write_text("/* deliberate test bug: a statetable symbol that Liberty does not have */\n"
                    + path.read_text().replace("H H : L L : X X", "H H : L L : Q Q"))
    opensta, _ = read_with_tools(path)
    assert "table internal value 'Q' not recognized" in opensta


def test_pin_without_both_edges_fails(tmp_path):
    model = model_with([0.002] * 4)
    model.arcs = [tables for tables in model.arcs if tables.arc.in_edge == "rise"]
    with pytest.raises(ValueError, match="pin A has no rising or no falling arc"):
        library.write(tmp_path / "test.lib", SS, GRID, {"c2_1": model}, {"c2_1": 1.0}, [])
