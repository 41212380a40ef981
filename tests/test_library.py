# =============================================================================
# test_library.py  arcs, states and the Liberty writer
# =============================================================================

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


def test_pin_without_both_edges_fails(tmp_path):
    model = model_with([0.002] * 4)
    model.arcs = [tables for tables in model.arcs if tables.arc.in_edge == "rise"]
    with pytest.raises(ValueError, match="pin A has no rising or no falling arc"):
        library.write(tmp_path / "test.lib", SS, GRID, {"c2_1": model}, {"c2_1": 1.0}, [])
