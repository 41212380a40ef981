# =============================================================================
# test_mutex_arcs.py  mutex_1 handover arcs against hand-made tables
# =============================================================================

import csv
import itertools
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ipctune.benches import mutex_arcs
from ipctune.benches.deck import BenchError, Setup
from ipctune.benches.mutex_arcs import Arc, Comparison
from ipctune.characterise import CharacteriseError, corners, grid
from ipctune.liberty import read_liberty
from ipctune.tech import ROOT, load_tech

CASES   = Path(__file__).resolve().parent / "cases" / "bench" / "mutex_arcs"
LIBERTY = CASES / "mutex_1.lib"
VDD     = 1.8
SETUP   = Setup("stand-in, 1.8 V", VDD, ".param vdd=1.8", (("mutex_1", CASES / "absent.spice"),))

# Arcs of each handover, as the Liberty names them
RELEASE_1 = Arc("G1", "R1", "R2", "fall")
ACQUIRE_1 = Arc("G2", "R1", "R2", "rise")
RELEASE_2 = Arc("G2", "R2", "R1", "fall")
ACQUIRE_2 = Arc("G1", "R2", "R1", "rise")

# Case Liberty grid in s and F, and the base of each table in ns
SLEWS = (0.01e-9, 0.1e-9)
LOADS = (0.001e-12, 0.01e-12)
BASES = {RELEASE_1: (0.1, 0.2), ACQUIRE_1: (0.3, 0.4),
         RELEASE_2: (0.5, 0.6), ACQUIRE_2: (0.7, 0.8)}


def case_value(arc, kind, row, column):
    """The case Liberty's entry in s: its base plus 0.01 ns a slew and 0.001 ns a load."""
    base = BASES[arc][kind == "transition"]
    return (base + 0.01 * row + 0.001 * column) * 1e-9


@pytest.fixture
def library():
    return read_liberty(LIBERTY)


def timing_group(library, pin, related, when, edge):
    cell = library.find("cell", "mutex_1")
    for timing in cell.find("pin", pin).find_all("timing"):
        if (timing.attributes["related_pin"], timing.attributes["when"]) == (related, when) \
                and timing.find(f"cell_{edge}") is not None:
            return timing
    raise AssertionError(f"no {pin} {edge} from {related} when {when} in the case")


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "ipc.toml").read_text())
    return {row["figure"].removeprefix("mutex_arcs."): row for row in config["spec"]
            if row["figure"].startswith("mutex_arcs.")}


def comparison(spice_ps, table_ps, arc=RELEASE_1, kind="delay"):
    return Comparison(arc, kind, SLEWS[0], LOADS[0], table_ps * 1e-12, spice_ps * 1e-12)


# -----------------------------------------------------------------------------
# Arcs of a handover
# -----------------------------------------------------------------------------

def test_client_1_letting_go():
    assert mutex_arcs.handover_arcs(1) == (RELEASE_1, ACQUIRE_1)


def test_client_2_letting_go():
    assert mutex_arcs.handover_arcs(2) == (RELEASE_2, ACQUIRE_2)


def test_arc_names():
    assert [arc.name for arc in mutex_arcs.handover_arcs(1)] == ["R1f_G1f_R2", "R1f_G2r_R2"]
    assert [arc.name for arc in mutex_arcs.handover_arcs(2)] == ["R2f_G2f_R1", "R2f_G1r_R1"]


# -----------------------------------------------------------------------------
# Liberty lookup
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arc", [RELEASE_1, ACQUIRE_1, RELEASE_2, ACQUIRE_2])
def test_each_arc_reads_its_own_group(library, arc):
    tables = mutex_arcs.arc_tables(library, arc)
    for kind in ("delay", "transition"):
        slews, loads, values = tables[kind]
        assert slews == pytest.approx(SLEWS, rel=1e-12)
        assert loads == pytest.approx(LOADS, rel=1e-12)
        assert values == [[pytest.approx(case_value(arc, kind, row, column), rel=1e-12)
                           for column in (0, 1)] for row in (0, 1)]


def test_entry_takes_slew_as_row_and_load_as_column(library):
    tables = mutex_arcs.arc_tables(library, RELEASE_1)
    assert mutex_arcs.entry(tables, "delay", SLEWS[1], LOADS[0]) == pytest.approx(0.110e-9)
    assert mutex_arcs.entry(tables, "delay", SLEWS[0], LOADS[1]) == pytest.approx(0.101e-9)
    assert mutex_arcs.entry(tables, "transition", SLEWS[1], LOADS[1]) == pytest.approx(0.211e-9)


def test_units_of_picoseconds_and_femtofarads(library):
    library.attributes["time_unit"] = "1ps"
    library.complex.append(("capacitive_load_unit", ["1", "ff"]))
    slews, loads, values = mutex_arcs.arc_tables(library, ACQUIRE_1)["delay"]
    assert slews == pytest.approx([0.01e-12, 0.1e-12], rel=1e-12)
    assert loads == pytest.approx([0.001e-15, 0.01e-15], rel=1e-12)
    assert values[1][0] == pytest.approx(0.31e-12, rel=1e-12)


@pytest.mark.parametrize("scale, found", [(1 + 0.5e-6, True), (1 + 2e-6, False)])
@pytest.mark.parametrize("name", ["slew", "load"])
def test_grid_point_tolerance(library, name, scale, found):
    tables = mutex_arcs.arc_tables(library, RELEASE_2)
    slew, load = (SLEWS[1] * scale, LOADS[0]) if name == "slew" else (SLEWS[1], LOADS[0] * scale)
    if found:
        assert mutex_arcs.entry(tables, "delay", slew, load) == pytest.approx(0.51e-9)
    else:
        with pytest.raises(BenchError, match=f"the delay table has no {name} of"):
            mutex_arcs.entry(tables, "delay", slew, load)


def test_point_between_the_grid_fails(library):
    tables = mutex_arcs.arc_tables(library, RELEASE_1)
    with pytest.raises(BenchError, match="the transition table has no slew of 5e-11"):
        mutex_arcs.entry(tables, "transition", 0.05e-9, LOADS[0])


def test_committed_thresholds_pass(library):
    mutex_arcs.check_thresholds(library)


@pytest.mark.parametrize("key, value", [
    ("input_threshold_pct_rise",      "40"),
    ("input_threshold_pct_fall",      "60"),
    ("output_threshold_pct_rise",     "45"),
    ("output_threshold_pct_fall",     "55"),
    ("slew_lower_threshold_pct_rise", "10"),
    ("slew_lower_threshold_pct_fall", "30"),
    ("slew_upper_threshold_pct_rise", "90"),
    ("slew_upper_threshold_pct_fall", "70"),
    ("input_threshold_pct_fall",      "fifty")])
def test_other_thresholds_fail(library, key, value):
    library.attributes[key] = value
    with pytest.raises(BenchError, match=f"gives {key} {value}, the bench measures at"):
        mutex_arcs.check_thresholds(library)


def test_missing_threshold_fails(library):
    del library.attributes["slew_upper_threshold_pct_fall"]
    with pytest.raises(BenchError, match="gives slew_upper_threshold_pct_fall None"):
        mutex_arcs.check_thresholds(library)


@pytest.mark.parametrize("value", ["0.6", "one"])
def test_slew_derate_fails(library, value):
    library.attributes["slew_derate_from_library"] = value
    with pytest.raises(BenchError, match=f"slew_derate_from_library {value}"):
        mutex_arcs.check_thresholds(library)


def test_slew_derate_defaults_to_one(library):
    del library.attributes["slew_derate_from_library"]
    mutex_arcs.check_thresholds(library)


# -----------------------------------------------------------------------------
# Missing and garbled Liberty
# -----------------------------------------------------------------------------

def test_missing_group_fails(library):
    pin = library.find("cell", "mutex_1").find("pin", "G1")
    pin.groups.remove(timing_group(library, "G1", "R1", "R2", "fall"))
    with pytest.raises(BenchError, match=r"0 timing groups of mutex_1 pin G1 give cell_fall "
                                         r"from R1 when R2 in .*mutex_1\.lib, expected 1"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_two_matching_groups_fail(library):
    pin = library.find("cell", "mutex_1").find("pin", "G2")
    pin.groups.append(timing_group(library, "G2", "R1", "R2", "rise"))
    with pytest.raises(BenchError, match="2 timing groups of mutex_1 pin G2 give cell_rise "
                                         "from R1 when R2"):
        mutex_arcs.arc_tables(library, ACQUIRE_1)


def test_when_with_blanks_matches(library):
    timing_group(library, "G1", "R2", "R1", "rise").attributes["when"] = " R1 "
    tables = mutex_arcs.arc_tables(library, ACQUIRE_2)
    assert tables["delay"][2][0][0] == pytest.approx(0.7e-9)


def test_missing_cell_fails(library):
    library.find("cell", "mutex_1").names = ["mutex_2"]
    with pytest.raises(BenchError, match=r"no cell mutex_1 in .*mutex_1\.lib"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_missing_pin_fails(library):
    cell = library.find("cell", "mutex_1")
    cell.groups.remove(cell.find("pin", "G2"))
    with pytest.raises(BenchError, match="no pin G2 of mutex_1"):
        mutex_arcs.arc_tables(library, RELEASE_2)


def test_missing_transition_table_fails(library):
    timing = timing_group(library, "G2", "R2", "R1", "fall")
    timing.groups.remove(timing.find("fall_transition"))
    with pytest.raises(BenchError, match="mutex_1 pin G2 from R2 when R1 has no fall_transition"):
        mutex_arcs.arc_tables(library, RELEASE_2)


def test_table_with_one_index_fails(library):
    delay = timing_group(library, "G1", "R1", "R2", "fall").find("cell_fall")
    delay.names = []
    delay.complex = [("index_1", ["0.01, 0.1"]), ("values", ["0.1, 0.11"])]
    with pytest.raises(BenchError, match="cell_fall of mutex_1 pin G1 has one index"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_table_indexed_load_first_fails(library):
    lookup = library.find("lu_table_template", "delay_2x2")
    lookup.attributes["variable_1"], lookup.attributes["variable_2"] = \
        "total_output_net_capacitance", "input_net_transition"
    with pytest.raises(BenchError, match="cell_fall of mutex_1 pin G1 is indexed by"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_table_without_a_template_fails(library):
    timing_group(library, "G1", "R1", "R2", "fall").find("cell_fall").names = ["absent_2x2"]
    with pytest.raises(BenchError, match="cell_fall of mutex_1 pin G1 has one index"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_garbled_time_unit_fails(library):
    library.attributes["time_unit"] = "1 fortnight"
    with pytest.raises(BenchError, match="time_unit '1 fortnight' is not understood"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_time_unit_with_a_garbled_number_fails(library):
    library.attributes["time_unit"] = "1..0ns"
    with pytest.raises(BenchError, match="time_unit"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_garbled_load_unit_fails(library):
    library.complex.append(("capacitive_load_unit", ["one", "pf"]))
    with pytest.raises(BenchError, match="capacitive_load_unit"):
        mutex_arcs.arc_tables(library, RELEASE_1)


def test_liberty_path_of_each_corner(tmp_path):
    assert mutex_arcs.liberty_path("tt") == ROOT / "lib" / "ipc12t_tt_025C_1v80.lib"
    assert mutex_arcs.liberty_path("ss", tmp_path) == tmp_path / "ipc12t_ss_100C_1v60.lib"


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="corner ff is not in the limits"):
        mutex_arcs.liberty_path("ff")


@pytest.mark.parametrize("corner", [corner.name for corner in corners()])
def test_committed_liberty_holds_every_bench_point(corner):
    library = read_liberty(mutex_arcs.liberty_path(corner))
    mutex_arcs.check_thresholds(library)
    table = grid()
    for arc in (RELEASE_1, ACQUIRE_1, RELEASE_2, ACQUIRE_2):
        tables = mutex_arcs.arc_tables(library, arc)
        for row, column in itertools.product(mutex_arcs.POINTS, repeat=2):
            for kind in ("delay", "transition"):
                assert mutex_arcs.entry(tables, kind, table.slews[row] * 1e-9,
                                        table.loads[column] * 1e-12) > 0


# -----------------------------------------------------------------------------
# Run parameters
# -----------------------------------------------------------------------------

def test_phase_by_hand():
    tech = {"characterisation": {"settle_kohm": {"mutex_1": 100}}}
    assert mutex_arcs.phase(10e-15, tech) == pytest.approx(3e-9)


def test_phase_from_the_technology_file():
    assert load_tech()["characterisation"]["settle_kohm"]["mutex_1"] == 150
    assert mutex_arcs.phase(0.15565e-12) == pytest.approx(2e-9 + 150e3 * 0.15565e-12)


@pytest.mark.parametrize("settle", [{}, {"mutex_1": "fast"}, None])
def test_phase_without_a_settle_resistance_fails(settle):
    tech = {"characterisation": {"settle_kohm": settle}}
    with pytest.raises(BenchError, match="no characterisation.settle_kohm of mutex_1"):
        mutex_arcs.phase(10e-15, tech)


@pytest.mark.parametrize("holder, other", [(1, 2), (2, 1)])
def test_run_parameters_by_hand(holder, other):
    slew, load = 0.0531329e-9, 0.15565e-12
    phase = 2e-9 + 150e3 * load
    ramp = slew / 0.6
    release = 0.5e-9 + 2 * phase
    stop = release + ramp + phase
    params = mutex_arcs.run_parameters(holder, slew, load)

    assert params == {"setup":         pytest.approx(50e-12),
                      "ramp":          pytest.approx(ramp),
                      "load1":         pytest.approx(load),
                      "load2":         pytest.approx(load),
                      f"rise{holder}": pytest.approx(0.5e-9),
                      f"rise{other}":  pytest.approx(0.5e-9 + phase),
                      f"fall{holder}": pytest.approx(release),
                      f"fall{other}":  pytest.approx(2 * stop),
                      "edge":          pytest.approx(release),
                      "stop":          pytest.approx(stop)}
    assert params[f"fall{other}"] > params["stop"]


def test_deck_takes_every_run_parameter():
    text = (ROOT / "benches" / "mutex_arcs.sp").read_text()
    used = set(re.findall(r"[a-z]\w*", " ".join(re.findall(r"\{([^}]*)\}", text))))
    given = set(mutex_arcs.run_parameters(1, SLEWS[0], LOADS[0])) - {"edge", "stop"}
    assert used == given | {"vdd"}


def test_technology_file_without_a_grid_fails(tmp_path):
    with pytest.raises(BenchError, match="characterisation grid"):
        mutex_arcs.client_runs(SETUP, tmp_path, 1, {"characterisation": {}})


# -----------------------------------------------------------------------------
# Waveform measurement
# -----------------------------------------------------------------------------

# The holder's request falls from 4 to 4.5 ns (50% at 4.25 ns). Its grant
# falls from 4.3 to 4.6 ns and the other grant rises from 4.5 to 5 ns.
EDGE = 4e-9
TIME = np.linspace(0, 10e-9, 10001)

# Hand values in s, delay to 50% and transition from 20% to 80%
RELEASE_DELAY      = (4.45 - 4.25) * 1e-9
RELEASE_TRANSITION = (4.54 - 4.36) * 1e-9
ACQUIRE_DELAY      = (4.75 - 4.25) * 1e-9
ACQUIRE_TRANSITION = (4.90 - 4.60) * 1e-9


def wave(*points):
    """A piecewise linear wave through (ns, V) points, flat after the last."""
    times, levels = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-9, levels)


def handover(holder, held=VDD, waiting=0.0, left=0.0, reached=VDD, falls=True):
    """Time and waves of client `holder` letting go at EDGE while the other asks."""
    other = 3 - holder
    low = 0.0 if falls else VDD
    waves = {f"v(r{holder})": wave((0.5, 0), (0.55, VDD), (4.0, VDD), (4.5, low)),
             f"v(r{other})":  wave((2.0, 0), (2.05, VDD)),
             f"v(g{holder})": wave((0.6, 0), (0.8, held), (4.3, held), (4.6, left)),
             f"v(g{other})":  wave((4.5, waiting), (5.0, reached))}
    return TIME, waves


def cut(time, waves, stop):
    keep = time <= stop * (1 + 1e-12)
    return time[keep], {name: values[keep] for name, values in waves.items()}


@pytest.mark.parametrize("holder, release, acquire", [(1, RELEASE_1, ACQUIRE_1),
                                                      (2, RELEASE_2, ACQUIRE_2)])
def test_measure_run_by_hand(holder, release, acquire):
    found = mutex_arcs.measure_run(*handover(holder), holder, EDGE, VDD)
    assert set(found) == {release, acquire}
    assert found[release]["delay"] == pytest.approx(RELEASE_DELAY, rel=1e-9)
    assert found[release]["transition"] == pytest.approx(RELEASE_TRANSITION, rel=1e-9)
    assert found[acquire]["delay"] == pytest.approx(ACQUIRE_DELAY, rel=1e-9)
    assert found[acquire]["transition"] == pytest.approx(ACQUIRE_TRANSITION, rel=1e-9)


# Grants settle within 2% of VDD (36 mV)
@pytest.mark.parametrize("level, error", [
    ({"held": VDD - 0.030},    None),
    ({"held": VDD - 0.040},    r"level 1\.76 at 4e-09 s, expected 1\.8"),
    ({"waiting": 0.030},       None),
    ({"waiting": 0.040},       r"level 0\.04 at 4e-09 s, expected 0"),
    ({"left": 0.030},          None),
    ({"left": 0.040},          r"level 0\.04 at 1e-08 s, expected 0"),
    ({"reached": VDD - 0.030}, None),
    ({"reached": VDD - 0.040}, r"level 1\.76 at 1e-08 s, expected 1\.8")])
@pytest.mark.parametrize("holder", [1, 2])
def test_grants_must_settle(holder, level, error):
    time, waves = handover(holder, **level)
    if error is None:
        mutex_arcs.measure_run(time, waves, holder, EDGE, VDD)
    else:
        with pytest.raises(BenchError, match=f"handover from client {holder}: {error}"):
            mutex_arcs.measure_run(time, waves, holder, EDGE, VDD)


def test_run_that_ends_before_the_grant_rises_fails():
    time, waves = cut(*handover(2), 4.8e-9)
    with pytest.raises(BenchError, match=r"client 2: level 1\.08 at 4\.8e-09 s, expected 1\.8"):
        mutex_arcs.measure_run(time, waves, 2, EDGE, VDD)


def test_request_that_never_falls_fails():
    with pytest.raises(BenchError, match=r"client 1: no fall through 0\.9 after 4e-09 s"):
        mutex_arcs.measure_run(*handover(1, falls=False), 1, EDGE, VDD)


# -----------------------------------------------------------------------------
# Allowance
# -----------------------------------------------------------------------------

def test_spec_rows():
    rows = spec_rows()
    assert rows["worst_share"]["max"] == 1
    assert rows["worst_error_pct"]["stretch"]


@pytest.mark.parametrize("spice_ps, allowed_ps", [(100, 5), (41, 2.05), (40, 2), (20, 2), (1, 2)])
def test_allowance_is_five_percent_or_two_ps(spice_ps, allowed_ps):
    assert comparison(spice_ps, spice_ps).allowed == pytest.approx(allowed_ps * 1e-12)


@pytest.mark.parametrize("spice_ps, table_ps, share, error_pct", [
    (100, 104.9, 0.98,  4.9),
    (100, 105.1, 1.02,  5.1),
    (100, 95.1,  0.98, -4.9),
    (100, 94.9,  1.02, -5.1),
    (20,  21.9,  0.95,  9.5),
    (20,  22.1,  1.05,  10.5),
    (20,  18.1,  0.95, -9.5),
    (20,  17.9,  1.05, -10.5)])
def test_share_at_the_limit(spice_ps, table_ps, share, error_pct):
    item = comparison(spice_ps, table_ps)
    assert item.share == pytest.approx(share)
    assert item.error_pct == pytest.approx(error_pct)
    assert (item.share <= spec_rows()["worst_share"]["max"]) == (share < 1)


def test_table_below_ngspice_gives_a_negative_error():
    found = mutex_arcs.figures([comparison(100, 92)])
    assert found["worst_error_pct"] == pytest.approx(-8.0)
    assert found["worst_error_ps"] == pytest.approx(-8.0)
    assert found["worst_share"] == pytest.approx(1.6)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_is_the_largest_share_in_every_order(order):
    # Neither the largest error in percent nor the largest in ps is the worst
    items = [comparison(20, 21.9), comparison(100, 106), comparison(1000, 960)]
    found = mutex_arcs.figures([items[index] for index in order])
    assert found == {"worst_share":     pytest.approx(1.2),
                     "worst_error_pct": pytest.approx(6.0),
                     "worst_error_ps":  pytest.approx(6.0),
                     "compared":        3}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_signs_in_both_orders(order):
    items = [comparison(100, 103), comparison(200, 186)]
    if order:
        items.reverse()
    found = mutex_arcs.figures(items)
    assert found["worst_share"] == pytest.approx(1.4)
    assert found["worst_error_pct"] == pytest.approx(-7.0)
    assert found["worst_error_ps"] == pytest.approx(-14.0)


def test_nothing_compared_fails():
    with pytest.raises(BenchError, match="nothing compared"):
        mutex_arcs.figures([])


# -----------------------------------------------------------------------------
# Comparison with the Liberty
# -----------------------------------------------------------------------------

def results():
    """Client 1 at the second slew and first load, client 2 the other way round."""
    first = {RELEASE_1: {"delay": 0.108e-9, "transition": 0.21e-9},
             ACQUIRE_1: {"delay": 0.31e-9,  "transition": 0.38e-9}}
    second = {RELEASE_2: {"delay": 0.501e-9, "transition": 0.601e-9},
              ACQUIRE_2: {"delay": 0.701e-9, "transition": 0.801e-9}}
    return [(1, SLEWS[1], LOADS[0], first), (2, SLEWS[0], LOADS[1], second)]


def test_compare_looks_up_each_arc_at_its_point(library):
    compared = mutex_arcs.compare(results(), library)
    assert {(item.arc, item.kind): item.table for item in compared} == pytest.approx({
        (RELEASE_1, "delay"): 0.110e-9, (RELEASE_1, "transition"): 0.210e-9,
        (ACQUIRE_1, "delay"): 0.310e-9, (ACQUIRE_1, "transition"): 0.410e-9,
        (RELEASE_2, "delay"): 0.501e-9, (RELEASE_2, "transition"): 0.601e-9,
        (ACQUIRE_2, "delay"): 0.701e-9, (ACQUIRE_2, "transition"): 0.801e-9}, rel=1e-12)
    item = next(item for item in compared if item.arc == ACQUIRE_1 and item.kind == "transition")
    assert (item.slew, item.load, item.spice) == (SLEWS[1], LOADS[0], 0.38e-9)


@pytest.mark.parametrize("kind", ["delay", "transition"])
@pytest.mark.parametrize("value, error", [(1e-15, None), (0.0, "0 s"), (-1e-15, "-1e-15 s"),
                                          (float("nan"), "nan s")])
def test_time_that_is_not_positive_fails(library, kind, value, error):
    found = results()
    found[1][3][ACQUIRE_2][kind] = value
    if error is None:
        assert len(mutex_arcs.compare(found, library)) == 8
        return
    with pytest.raises(BenchError, match=f"client 2 gives {ACQUIRE_2.name} {kind} {re.escape(error)}"):
        mutex_arcs.compare(found, library)


def test_compare_checks_thresholds_first(library):
    library.attributes["output_threshold_pct_rise"] = "40"
    with pytest.raises(BenchError, match="output_threshold_pct_rise 40"):
        mutex_arcs.compare(results(), library)


def test_compare_and_figures_together(library):
    # Worst is the acquire transition of client 1, 0.41 ns against 0.38 ns (30 ps over 19 ps)
    found = mutex_arcs.figures(mutex_arcs.compare(results(), library))
    assert found["worst_share"] == pytest.approx(30 / 19)
    assert found["worst_error_pct"] == pytest.approx(30 / 380 * 100)
    assert found["worst_error_ps"] == pytest.approx(30)
    assert found["compared"] == 8


def test_table_file(tmp_path):
    path = tmp_path / "mutex_arcs.csv"
    mutex_arcs.write_table([Comparison(RELEASE_1, "delay", 0.01e-9, 0.001e-12, 0.1e-9, 0.095e-9),
                            Comparison(ACQUIRE_2, "transition", 0.1e-9, 0.01e-12, 0.79e-9,
                                       0.8e-9)], path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows == [
        ["arc", "kind", "slew_ns", "load_pf", "liberty_ns", "ngspice_ns", "error_pct", "share"],
        ["R1f_G1f_R2", "delay", "0.01", "0.001", "0.1", "0.095", "5.263", "1.053"],
        ["R2f_G1r_R1", "transition", "0.1", "0.01", "0.79", "0.8", "-1.250", "0.250"]]


# -----------------------------------------------------------------------------
# Bench run without ngspice
# -----------------------------------------------------------------------------

def no_simulation(*args, **kwargs):
    raise AssertionError("the bench simulated before it read the Liberty")


def test_run_with_simulated_results(tmp_path, monkeypatch):
    calls = []

    def simulate(setup, folder, tech=None):
        calls.append((setup, folder, tech))
        return results()

    tech = load_tech()
    monkeypatch.setattr(mutex_arcs, "simulate", simulate)
    found = mutex_arcs.run(SETUP, tmp_path, LIBERTY, tech)
    assert calls == [(SETUP, tmp_path, tech)]
    assert found["worst_share"] == pytest.approx(30 / 19)
    with open(tmp_path / "mutex_arcs.csv", newline="") as handle:
        assert len(list(csv.reader(handle))) == 9


def test_missing_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mutex_arcs, "simulate", no_simulation)
    with pytest.raises(BenchError, match=r"mutex_1 handover arcs: Liberty .*absent\.lib not found"):
        mutex_arcs.run(SETUP, tmp_path, tmp_path / "absent.lib")


def test_garbled_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mutex_arcs, "simulate", no_simulation)
    with pytest.raises(BenchError, match=r"garbled\.lib:10: missing ';' after the simple "
                                         r"attribute when"):
        mutex_arcs.run(SETUP, tmp_path, CASES / "garbled.lib")


def signoff_environment(monkeypatch, tmp_path, corner):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 25\n")
    environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": corner, "SIGNOFF_SEED": "",
                   "SIGNOFF_DIR": tmp_path / "run"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                 "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert mutex_arcs.main([]) == 1
    assert capsys.readouterr().err.startswith("error: mutex_1 handover arcs: not run by signoff")


def test_main_at_an_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, "ff")
    monkeypatch.setattr(mutex_arcs, "simulate", no_simulation)
    assert mutex_arcs.main([]) == 1
    assert "corner ff is not in the limits" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    # Every point that client_runs asks for, each figure 0.1 ns
    signoff_environment(monkeypatch, tmp_path, "tt")
    (tmp_path / "run").mkdir()
    table = grid()

    def simulate(setup, folder, tech=None):
        assert setup.netlists == (("mutex_1", tmp_path / "cells.spice"),)
        return [(holder, table.slews[row] * 1e-9, table.loads[column] * 1e-12,
                 {arc: {"delay": 1e-10, "transition": 1e-10}
                  for arc in mutex_arcs.handover_arcs(holder)})
                for holder in (1, 2) for row in mutex_arcs.POINTS for column in mutex_arcs.POINTS]

    monkeypatch.setattr(mutex_arcs, "simulate", simulate)
    assert mutex_arcs.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["worst_share", "worst_error_pct",
                                                        "worst_error_ps", "compared"]
    assert lines[-1] == "compared = 72"
