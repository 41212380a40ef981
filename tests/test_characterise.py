# =============================================================================
# test_characterise.py  characteriser against hand calculations
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from ipctune import characterise as ch
from ipctune import measure, ngspice
from ipctune.arcs import find_arcs
from ipctune.switch import Function

CASES = Path(__file__).resolve().parent / "cases" / "char"
TT = ch.Corner("tt", "tt", 1.8, 25.0)

# Slews down to 0.1 ps, so the first row is a step; RC stays under 0.5 ns.
GRID = ch.Grid((0.0001, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5),
               (0.001, 0.002, 0.005, 0.01, 0.02, 0.03, 0.05))

BUFFER = Function(("A",), ("Y",), lambda values: {"Y": values["A"]})
INVERTER = Function(("A",), ("Y",), lambda values: {"Y": 1 - values["A"]})
FUNCTIONS = {"rc_1": BUFFER, "swinv_1": INVERTER, "stuck_1": INVERTER,
             "unknown_model": INVERTER}


def latch(inner: str) -> Function:
    """Set-reset latch whose inverse output is the held net `inner`."""
    def next_state(values):
        if values["S"]:
            return {"Q": 1, inner: 0}
        if values["R"]:
            return {"Q": 0, inner: 1}
        return {"Q": values["Q"], inner: values[inner]}
    return Function(("S", "R"), ("Q",), next_state, held=(inner,),
                    defined=lambda values: not (values["S"] and values["R"]))


LATCH = latch("qb")


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("char")
    return ch.characterise(["rc_1", "swinv_1"], TT, GRID, folder, workers=2,
                           netlists=CASES, functions=FUNCTIONS)


def arc(model, out_edge):
    return next(tables for tables in model.arcs if tables.arc.out_edge == out_edge)


# -----------------------------------------------------------------------------
# Hand calculations
# -----------------------------------------------------------------------------

def test_rc_delay_is_ln2_rc(models):
    load = GRID.loads[3] * 1e-12
    expected = math.log(2) * 10e3 * load * 1e9
    for edge in ("rise", "fall"):
        assert arc(models["rc_1"], edge).delay[0, 3] == pytest.approx(expected, rel=0.01)


def test_rc_transition_is_ln4_rc(models):
    load = GRID.loads[5] * 1e-12
    expected = math.log(4) * 10e3 * load * 1e9
    assert arc(models["rc_1"], "rise").transition[0, 5] == pytest.approx(expected, rel=0.01)


def test_rise_and_fall_keep_their_own_resistance(models):
    load = GRID.loads[3] * 1e-12
    rise = arc(models["swinv_1"], "rise").delay[0, 3]
    fall = arc(models["swinv_1"], "fall").delay[0, 3]
    assert rise == pytest.approx(math.log(2) * 20e3 * load * 1e9, rel=0.02)
    assert fall == pytest.approx(math.log(2) * 10e3 * load * 1e9, rel=0.02)


def test_charging_energy_is_cv2(models):
    # The table holds the supply energy less C V squared, so a switch
    # inverter with no inner capacitance leaves nearly nothing.
    load = GRID.loads[4] * 1e-12
    cv2 = load * 1.8 ** 2 * 1e12
    rise = arc(models["swinv_1"], "rise").energy[2, 4]
    fall = arc(models["swinv_1"], "fall").energy[2, 4]
    assert abs(rise) < 0.02 * cv2
    assert abs(fall) < 0.02 * cv2


def test_pin_capacitance_is_the_known_capacitor(models):
    for tables in models["swinv_1"].arcs:
        assert tables.capacitance == pytest.approx(0.002, rel=0.01)


def test_leakage_is_v2_over_r(models):
    expected = 1.8 ** 2 / 1e9 * 1e9
    powers = list(models["swinv_1"].leakage.values())
    assert len(powers) == 2
    for power in powers:
        assert power == pytest.approx(expected, rel=0.01)


# -----------------------------------------------------------------------------
# Settle window
# -----------------------------------------------------------------------------

def slow_arc(tmp_path, table):
    job = next(job for job in ch.jobs_for("slow_1", TT, table, tmp_path, CASES, BUFFER)
               if job.arc is not None and job.arc.out_edge == "rise")
    return ch.run_arc(job)


def test_slow_output_fails_in_the_default_window(tmp_path):
    with pytest.raises(ch.CharacteriseError, match=r"slow_1 Ar_Yr at tt, slew \S+ ns, load \S+ pF: level"):
        slow_arc(tmp_path, GRID)


def test_slow_output_settles_in_its_own_window(tmp_path):
    table = ch.Grid(GRID.slews, GRID.loads, (("slow_1", 2e6),))
    tables = slow_arc(tmp_path, table)
    load = GRID.loads[3] * 1e-12
    assert tables.delay[0, 3] == pytest.approx(math.log(2) * 300e3 * load * 1e9, rel=0.01)


def test_settle_window_of_each_cell():
    entry = {"slews_ns": list(GRID.slews), "loads_pf": list(GRID.loads), "settle_kohm": {"mutex_1": 150}}
    table = ch.grid({"characterisation": entry})
    assert table.settle_ohms("mutex_1") == 150e3
    assert table.settle_ohms("c2_1") == ch.SETTLE_OHMS
    job = next(job for job in ch.jobs_for("rc_1", TT, ch.Grid(GRID.slews, GRID.loads, (("rc_1", 150e3),)),
                                          Path("unused"), CASES, BUFFER) if job.arc is not None)
    assert "+ 150000*c" in ch.arc_deck("rc_1", job.netlist, job.arc, TT, job.table)


@pytest.mark.parametrize("value", [0, -5, "slow", True, None])
def test_garbled_settle_window_fails(value):
    entry = {"slews_ns": list(GRID.slews), "loads_pf": list(GRID.loads), "settle_kohm": {"mutex_1": value}}
    with pytest.raises(ch.CharacteriseError, match="settle_kohm of mutex_1"):
        ch.grid({"characterisation": entry})


def test_settle_window_must_be_a_mapping():
    entry = {"slews_ns": list(GRID.slews), "loads_pf": list(GRID.loads), "settle_kohm": [150]}
    with pytest.raises(ch.CharacteriseError, match="settle_kohm must map"):
        ch.grid({"characterisation": entry})


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="swinv_1: extracted netlist"):
        ch.characterise(["swinv_1"], TT, GRID, tmp_path / "run", workers=1,
                        netlists=tmp_path, functions=FUNCTIONS)


def stuck_jobs(folder):
    return ch.jobs_for("stuck_1", TT, GRID, folder, CASES, INVERTER)


def test_stuck_output_names_the_point(tmp_path):
    job = next(job for job in stuck_jobs(tmp_path) if job.arc is not None)
    with pytest.raises(ch.CharacteriseError, match=r"stuck_1 A\w_Y\w at tt, slew 0.0001 ns, load 0.001 pF"):
        ch.run_arc(job)


def test_stuck_output_names_the_state(tmp_path):
    job = next(job for job in stuck_jobs(tmp_path) if job.arc is None)
    with pytest.raises(ch.CharacteriseError, match=r"stuck_1 leakage at tt, state .*Y settles at 0 V"):
        ch.run_leakage(job)


# -----------------------------------------------------------------------------
# Leakage of a cell with an inner state net
# -----------------------------------------------------------------------------

def latch_job(cell, folder, function=LATCH):
    return next(job for job in ch.jobs_for(cell, TT, GRID, folder, CASES, function)
                if job.arc is None)


def test_inner_net_is_set_through_the_instance(tmp_path):
    job = latch_job("swlatch_1", tmp_path)
    deck = ch.leakage_deck(job.cell, job.netlist, list(job.states), TT)
    lines = deck.splitlines()
    assert ".nodeset v(Q)={level_Q}" in lines
    assert ".nodeset v(xdut.qb)={level_qb}" in lines
    assert "let level_0_qb = v(xdut.qb)" in lines
    assert "let level_0_Q = v(Q)" in lines


def test_latch_comes_out_in_both_held_states(tmp_path):
    power = ch.run_leakage(latch_job("swlatch_1", tmp_path))
    assert sorted((node.values["S"], node.values["R"], node.values["Q"], node.values["qb"])
                  for node in power) == [(0, 0, 0, 1), (0, 0, 1, 0), (0, 1, 0, 1), (1, 0, 1, 0)]
    for value in power.values():
        assert value == pytest.approx(1.8 ** 2 / 1e9 * 1e9, rel=0.01)


def test_inner_net_off_its_level_names_the_state(tmp_path):
    with pytest.raises(ch.CharacteriseError,
                       match=r"swlatch_leaky_1 leakage at tt, state \{'S': 0, 'R': 1, 'Q': 0, "
                             r"'qb': 1\}: qb settles at 1.5 V"):
        ch.run_leakage(latch_job("swlatch_leaky_1", tmp_path))


def test_missing_inner_net_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="state net qn is neither a port nor a net"):
        ch.run_leakage(latch_job("swlatch_1", tmp_path, latch("qn")))


def test_nets_of_a_subckt(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text("* two cells\n"
                    ".subckt first A Y VGND VPWR\n"
                    "X1 Y A VGND VGND nfet w=0.42\n"
                    "X2 Y A\n"
                    "+ inner VPWR pfet w=0.84\n"
                    "* X3 hidden Y VGND VGND nfet\n"
                    ".ends first\n"
                    ".subckt second A Y VGND VPWR\n"
                    "X1 Y A other VGND nfet\n"
                    ".ends second\n")
    assert ch.nets(path, "first") == {"y", "a", "vgnd", "nfet", "inner", "vpwr", "pfet"}
    assert "other" in ch.nets(path, "second") and "inner" not in ch.nets(path, "second")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="unknown_model"):
        ch.characterise(["unknown_model"], TT, GRID, tmp_path, workers=3,
                        netlists=CASES, functions=FUNCTIONS)


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    job = next(job for job in ch.jobs_for("swinv_1", TT, GRID, tmp_path, CASES, INVERTER)
               if job.arc is not None)

    def garbled(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "points.txt").write_text("time v(a)\n0.0 1.0e-x\n")
        return ""

    monkeypatch.setattr(ngspice, "run", garbled)
    with pytest.raises(ch.CharacteriseError, match="swinv_1 A\\w_Y\\w at tt"):
        ch.run_arc(job)


def test_missing_value_in_log_fails():
    with pytest.raises(ngspice.SimulationError, match="not printed: power_1"):
        ngspice.values("power_0 = 1.0e-9\n", ["power_0", "power_1"])


def test_garbled_value_in_log_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.values("power_0 = 1.0e-x\n", ["power_0"])


# -----------------------------------------------------------------------------
# Table check
# -----------------------------------------------------------------------------

def tables_with(delay):
    arcs = find_arcs(INVERTER)
    return ch.ArcTables(arcs[0], delay, delay + 0.01, np.zeros_like(delay), 0.002)


def test_rising_table_passes():
    delay = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.1) + 0.02
    ch.check_tables("swinv_1", tables_with(delay), GRID)


def test_swapped_entries_fail():
    delay = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.1) + 0.02
    delay[2, 3], delay[2, 4] = delay[2, 4], delay[2, 3]
    with pytest.raises(ch.CharacteriseError, match="slew 0.02 ns, load 0.02 pF"):
        ch.check_tables("swinv_1", tables_with(delay), GRID)


def test_equal_neighbours_fail():
    delay = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.1) + 0.02
    delay[6, 6] = delay[6, 5]
    with pytest.raises(ch.CharacteriseError, match="load 0.05 pF"):
        ch.check_tables("swinv_1", tables_with(delay), GRID)


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(time, [0.0, 0.5, 1.5], 1.0, "rise") == pytest.approx(1.5)


def test_crossing_of_the_wrong_edge_fails():
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 1.5], 1.0, "fall")


def test_integral_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.integral([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

LOOP_DECK = """* deck that fails at its second point
V1 A 0 1
R1 A 0 1k
.control
echo point 0 0
op
echo point 0 1
tran 1p 0
.endc
.end
"""


def test_failure_names_the_last_point(tmp_path):
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.run(LOOP_DECK, tmp_path, "loop")
    assert caught.value.point == (0, 1)
    assert "TSTOP" in str(caught.value)


def test_clean_deck_passes(tmp_path):
    log = ngspice.run(LOOP_DECK.replace("tran 1p 0", "tran 1p 1n"), tmp_path, "loop")
    assert "point 0 1" in log


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice not found"):
        ngspice.run(LOOP_DECK, tmp_path, "loop")


def test_too_few_runs_in_the_waveform_file_fail(tmp_path):
    run = "time v(a)\n0.0 0.0\n1.0e-9 1.8\n"
    path = tmp_path / "points.txt"
    path.write_text(run * 2)
    with pytest.raises(ngspice.SimulationError, match="2 runs, expected 49"):
        ch.split_points(path, ["v(a)"], 49)
    assert len(ch.split_points(path, ["v(a)"], 2)) == 2
