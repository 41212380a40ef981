# =============================================================================
# test_characterise.py  characteriser against hand calculations
# =============================================================================

import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ipctune import characterise as ch
from ipctune import measure, ngspice, switch
from ipctune.arcs import Arc, ArcError, Node, find_arcs, other_outputs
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


@pytest.mark.parametrize("value", [0, -5, "slow", True, None, float("nan"), float("inf")])
def test_garbled_settle_window_fails(value):
    entry = {"slews_ns": list(GRID.slews), "loads_pf": list(GRID.loads), "settle_kohm": {"mutex_1": value}}
    with pytest.raises(ch.CharacteriseError, match="settle_kohm of mutex_1"):
        ch.grid({"characterisation": entry})


def test_settle_window_of_an_unknown_cell_fails():
    entry = {"slews_ns": list(GRID.slews), "loads_pf": list(GRID.loads),
             "settle_kohm": {"mutex_1": 150, "mutex1": 150}}
    with pytest.raises(ch.CharacteriseError, match="settle_kohm names mutex1, not a cell"):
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


# -----------------------------------------------------------------------------
# Other outputs
# -----------------------------------------------------------------------------

# Two points in each direction, to keep the ngspice runs short
PAIR_GRID = ch.Grid((0.0001, 0.05), (0.005, 0.01))
COPY_GRID = ch.Grid((0.0001, 0.05), (0.001, 0.005))


def c_element_with_copy(values):
    a, b, y = values["A"], values["B"], values["Y"]
    return {"Y": a & b | y & (a | b), "Z": a}


BUFFERS   = Function(("A",), ("Y", "Z"), lambda values: {"Y": values["A"], "Z": values["A"]})
INVERTERS = Function(("A",), ("Y", "Z"), lambda values: {"Y": 1 - values["A"], "Z": 1 - values["A"]})
SPLIT     = Function(("A",), ("Y", "Z"), lambda values: {"Y": 1 - values["A"], "Z": values["A"]})
C_COPY    = Function(("A", "B"), ("Y", "Z"), c_element_with_copy)
PAIRS     = {"rc_1":     (BUFFER,    ("Ar_Yr", "Af_Yf")),
             "rc2_1":    (BUFFERS,   ("Ar_Yr", "Af_Yf")),
             "swinv2_1": (INVERTERS, ("Af_Yr", "Ar_Yf")),
             "swpair_1": (SPLIT,     ("Af_Yr", "Ar_Yf"))}


def named(items, name):
    return next(item for item in items if item.name == name)


def copy_job(folder, table, name):
    return next(job for job in ch.jobs_for("swcz_1", TT, table, folder, CASES, C_COPY)
                if job.arc is not None and job.arc.name == name)


def runs_of(job, table):
    others = tuple(output for output, _, _ in job.others)
    names = [column.lower() for column in ch.columns(job.arc, others)]
    return ch.split_points(job.folder / "points.txt", names, len(table.slews) * len(table.loads))


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    """Job and tables of each arc in PAIRS, by cell and arc name."""
    folder = tmp_path_factory.mktemp("pairs")
    jobs = [job for cell, (function, names) in PAIRS.items()
            for job in ch.jobs_for(cell, TT, PAIR_GRID, folder, CASES, function)
            if job.arc is not None and job.arc.name in names]
    with ProcessPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(ch.run_arc, jobs))
    return {(job.cell, job.arc.name): (job, tables) for job, tables in zip(jobs, found)}


# other_outputs

def test_other_outputs_of_a_split_pair():
    arcs = find_arcs(SPLIT)
    assert other_outputs(SPLIT, named(arcs, "Af_Yr")) == (("Z", 1, 0),)
    assert other_outputs(SPLIT, named(arcs, "Ar_Yf")) == (("Z", 0, 1),)
    assert other_outputs(SPLIT, named(arcs, "Af_Zf")) == (("Y", 0, 1),)
    assert other_outputs(SPLIT, named(arcs, "Ar_Zr")) == (("Y", 1, 0),)


def test_other_outputs_take_the_levels_around_the_last_node():
    # Br_Yr_A1 reaches A=1 through a setup edge that raises Z, so Z is high
    # on both sides of the measured edge.
    arcs = find_arcs(C_COPY)
    assert other_outputs(C_COPY, named(arcs, "Br_Yr_A1")) == (("Z", 1, 1),)
    assert other_outputs(C_COPY, named(arcs, "Ar_Yr_B1")) == (("Z", 0, 1),)
    assert other_outputs(C_COPY, named(arcs, "Bf_Yf_A0")) == (("Z", 0, 0),)


def test_other_outputs_of_the_mutex():
    mutex = switch.FUNCTIONS["mutex_1"]
    arcs = find_arcs(mutex)
    assert other_outputs(mutex, named(arcs, "R1f_G2r_R21")) == (("G1", 1, 0),)
    assert other_outputs(mutex, named(arcs, "R2f_G1r_R11")) == (("G2", 1, 0),)
    assert other_outputs(mutex, named(arcs, "R1f_G1f_R21")) == (("G2", 0, 1),)


def test_other_outputs_in_function_order():
    three = Function(("A",), ("X", "Y", "Z"),
                     lambda values: {"X": values["A"], "Y": 1 - values["A"], "Z": 1})
    arcs = find_arcs(three)
    assert other_outputs(three, named(arcs, "Ar_Xr")) == (("Y", 1, 0), ("Z", 1, 1))
    assert other_outputs(three, named(arcs, "Ar_Yf")) == (("X", 0, 1), ("Z", 1, 1))


def test_one_output_cells_have_no_other_outputs():
    for function in (BUFFER, INVERTER, LATCH, switch.FUNCTIONS["c2_1"]):
        for item in find_arcs(function):
            assert other_outputs(function, item) == ()


def test_undefined_state_after_the_edge_fails():
    node = Node((("S", 1), ("R", 0)), (("Q", 1), ("qb", 0)))
    item = Arc("R", "rise", "Q", "fall", (("S", 1),), (node,))
    with pytest.raises(ArcError, match="Rr_Qf_S1: no defined state after the edge"):
        other_outputs(LATCH, item)


def test_jobs_carry_the_other_outputs(tmp_path):
    jobs = [job for job in ch.jobs_for("swcz_1", TT, COPY_GRID, tmp_path, CASES, C_COPY)
            if job.arc is not None]
    assert len(jobs) == len(find_arcs(C_COPY))
    for job in jobs:
        assert job.others == other_outputs(C_COPY, job.arc)
        assert [output for output, _, _ in job.others] == [{"Y": "Z", "Z": "Y"}[job.arc.output]]
    for job in ch.jobs_for("swinv_1", TT, GRID, tmp_path, CASES, INVERTER):
        assert job.others == ()


# Load on every output

def test_tied_outputs_double_the_delay(pairs):
    load = PAIR_GRID.loads[1] * 1e-12
    expected = math.log(2) * 10e3 * 2 * load * 1e9
    for name in ("Ar_Yr", "Af_Yf"):
        delay = pairs["rc2_1", name][1].delay[0, 1]
        assert delay == pytest.approx(expected, rel=0.01)
        assert delay / pairs["rc_1", name][1].delay[0, 1] == pytest.approx(2, rel=0.02)


def test_separate_outputs_keep_their_own_delay(pairs):
    load = PAIR_GRID.loads[1] * 1e-12
    rise = pairs["swinv2_1", "Af_Yr"][1].delay[0, 1]
    fall = pairs["swinv2_1", "Ar_Yf"][1].delay[0, 1]
    assert rise == pytest.approx(math.log(2) * 20e3 * load * 1e9, rel=0.02)
    assert fall == pytest.approx(math.log(2) * 10e3 * load * 1e9, rel=0.02)


def test_deck_loads_and_writes_every_other_output(tmp_path):
    job = copy_job(tmp_path, COPY_GRID, "Br_Yr_A1")
    deck = ch.arc_deck(job.cell, job.netlist, job.arc, TT, job.table, ("Z",))
    lines = [line.strip() for line in deck.splitlines()]
    assert "CLOAD Y 0 {load}" in lines
    assert "CLOAD_Z Z 0 {load}" in lines
    assert "wrdata points.txt v(B) v(Y) i(vvpwr) i(vB) v(Z)" in lines


# Energy of rising outputs

def test_both_rising_outputs_leave_their_cv2(pairs):
    # Each output charges its own load from VPWR, so the table keeps nearly
    # nothing once both C V squared are taken off, and about one C V squared
    # with the arc's own alone.
    job, tables = pairs["swinv2_1", "Af_Yr"]
    assert job.others == (("Z", 0, 1),)
    load = PAIR_GRID.loads[1] * 1e-12
    cv2 = load * 1.8 ** 2 * 1e12
    assert abs(tables.energy[1, 1]) < 0.02 * cv2

    time, waves = runs_of(job, PAIR_GRID)[3]
    edge_at = ch.edge_time(job.arc)
    both = ch.measure_point(time, waves, job.arc, 1.8, load, edge_at, job.others)[2] * 1e12
    own = ch.measure_point(time, waves, job.arc, 1.8, load, edge_at)[2] * 1e12
    assert both == pytest.approx(tables.energy[1, 1], abs=1e-9)
    assert own == pytest.approx(cv2, rel=0.02)


def test_falling_outputs_take_nothing_off(pairs):
    load = PAIR_GRID.loads[1] * 1e-12
    cv2 = load * 1.8 ** 2 * 1e12
    assert abs(pairs["swinv2_1", "Ar_Yf"][1].energy[1, 1]) < 0.02 * cv2


@pytest.mark.parametrize("name", ["Af_Yr", "Ar_Yf"])
def test_one_rising_output_of_a_split_pair(pairs, name):
    # One output rises and the other falls on every edge, so one C V squared
    # comes off whichever of them is the arc's own.
    load = PAIR_GRID.loads[1] * 1e-12
    cv2 = load * 1.8 ** 2 * 1e12
    assert abs(pairs["swpair_1", name][1].energy[1, 1]) < 0.02 * cv2


def ideal_run(item, others, vdd=1.8, charge=0.0, edge_offset=0.0, end_offset=0.0):
    """Ramps of 10 ps on a 1 ps grid: the pin at 1 ns, the outputs 0.1 ns later.

    The supply delivers `charge` between 1.1 and 1.3 ns. Every other output
    is off its levels by `edge_offset` up to its ramp and by `end_offset`
    after it.
    """
    time = np.linspace(0.0, 3e-9, 3001)

    def ramp(first, last, at, before=0.0, after=0.0):
        start, end = first * vdd + before, last * vdd + after
        return np.interp(time, [0.0, at, at + 10e-12, 3e-9], [start, start, end, end])

    levels = {"rise": (0, 1), "fall": (1, 0)}
    height = charge / 0.2e-9
    waves = {f"v({item.pin.lower()})": ramp(*levels[item.in_edge], 1e-9),
             f"v({item.output.lower()})": ramp(*levels[item.out_edge], 1.1e-9),
             "i(vvpwr)": -np.interp(time, [0.0, 1.1e-9, 1.101e-9, 1.3e-9, 1.301e-9, 3e-9],
                                    [0.0, 0.0, height, height, 0.0, 0.0]),
             f"i(v{item.pin.lower()})": np.zeros_like(time)}
    for output, first, last in others:
        waves[f"v({output.lower()})"] = ramp(first, last, 1.1e-9, edge_offset, end_offset)
    return time, waves


@pytest.mark.parametrize("function, name, rising", [
    (INVERTERS, "Af_Yr", 2),
    (INVERTERS, "Ar_Yf", 0),
    (SPLIT,     "Af_Yr", 1),
    (SPLIT,     "Ar_Yf", 1),
    (C_COPY,    "Br_Yr_A1", 1),
    (C_COPY,    "Bf_Yf_A0", 0),
])
def test_energy_takes_off_each_rising_output(function, name, rising):
    item = named(find_arcs(function), name)
    others = other_outputs(function, item)
    load = 0.01e-12
    time, waves = ideal_run(item, others, charge=3 * load * 1.8)
    energy = ch.measure_point(time, waves, item, 1.8, load, 1e-9, others)[2]
    assert energy * 1e15 == pytest.approx((3 - rising) * load * 1.8 ** 2 * 1e15, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="the quiet current is taken from the 0.2 ns before the edge, "
                   "so the tail of another output still charging there from VPWR counts as "
                   "leakage over the whole window")
def test_other_output_settling_at_the_edge_keeps_the_energy():
    # Z rose from VPWR through 200 ps in the setup and stands 1.5% short at
    # the edge, inside the settled check. Only its last 1.5% of C V squared
    # is left to draw, and Y draws its own C V squared and no more.
    item = named(find_arcs(C_COPY), "Br_Yr_A1")
    others = other_outputs(C_COPY, item)
    load, tau = 0.01e-12, 200e-12
    time, waves = ideal_run(item, others, charge=load * 1.8)
    start = 1e-9 - tau * math.log(1 / 0.015)
    decay = np.exp(-np.clip(time - start, 0.0, None) / tau)
    waves["v(z)"] = np.where(time < start, 0.0, 1.8 * (1 - decay))
    waves["i(vvpwr)"] -= np.where(time < start, 0.0, load * 1.8 / tau * decay)
    energy = ch.measure_point(time, waves, item, 1.8, load, 1e-9, others)[2]
    assert abs(energy) < 0.02 * load * 1.8 ** 2


# Settled check of the other outputs

@pytest.mark.parametrize("edge_offset, end_offset", [
    (0.035, 0.0),
    (-0.035, 0.0),
    (0.0, 0.035),
    (0.0, -0.035),
])
def test_other_output_just_inside_its_level_passes(edge_offset, end_offset):
    item = named(find_arcs(INVERTERS), "Af_Yr")
    others = (("Z", 0, 1),)
    time, waves = ideal_run(item, others, edge_offset=edge_offset, end_offset=end_offset)
    ch.measure_point(time, waves, item, 1.8, 0.01e-12, 1e-9, others)


@pytest.mark.parametrize("edge_offset, end_offset, message", [
    (0.037,  0.0,   r"Z: level 0.037 at 1e-09 s, expected 0$"),
    (-0.037, 0.0,   r"Z: level -0.037 at 1e-09 s, expected 0$"),
    (0.0,   -0.037, r"Z: level 1.763 at 3e-09 s, expected 1.8$"),
    (0.0,    0.037, r"Z: level 1.837 at 3e-09 s, expected 1.8$"),
])
def test_other_output_just_past_its_level_fails(edge_offset, end_offset, message):
    item = named(find_arcs(INVERTERS), "Af_Yr")
    others = (("Z", 0, 1),)
    time, waves = ideal_run(item, others, edge_offset=edge_offset, end_offset=end_offset)
    with pytest.raises(measure.MeasureError, match=message):
        ch.measure_point(time, waves, item, 1.8, 0.01e-12, 1e-9, others)


def test_other_output_on_the_wrong_edge_fails():
    item = named(find_arcs(INVERTERS), "Af_Yr")
    time, waves = ideal_run(item, (("Z", 0, 1),))
    with pytest.raises(measure.MeasureError, match=r"Z: level 0 at 1e-09 s, expected 1.8"):
        ch.measure_point(time, waves, item, 1.8, 0.01e-12, 1e-9, (("Z", 1, 0),))


def test_other_output_moving_in_the_setup_fails_at_the_edge(tmp_path):
    with pytest.raises(ch.CharacteriseError,
                       match=r"swcz_1 Br_Yr_A1 at tt, slew 0.0001 ns, load 0.001 pF: "
                             r"Z: level \S+ at 2e-09 s, expected 1.8"):
        ch.run_arc(copy_job(tmp_path, COPY_GRID, "Br_Yr_A1"))


def test_other_output_short_of_its_level_at_the_end_fails(tmp_path):
    # Z follows A through 300k, which settles at 1 fF but not at 5 fF in the
    # default window.
    with pytest.raises(ch.CharacteriseError,
                       match=r"swcz_1 Ar_Yr_B1 at tt, slew 0.0001 ns, load 0.005 pF: "
                             r"Z: level \S+ at 4.3e-09 s, expected 1.8"):
        ch.run_arc(copy_job(tmp_path, COPY_GRID, "Ar_Yr_B1"))


def test_missing_other_output_column_fails(tmp_path, monkeypatch):
    job = copy_job(tmp_path, COPY_GRID, "Br_Yr_A1")

    def without_z(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "points.txt").write_text(
            "time v(b) v(y) i(vvpwr) i(vb)\n0.0 0.0 0.0 0.0 0.0\n1.0e-9 1.8 1.8 0.0 0.0\n" * 4)
        return ""

    monkeypatch.setattr(ngspice, "run", without_z)
    with pytest.raises(ch.CharacteriseError, match=r"swcz_1 Br_Yr_A1 at tt: .*expected time "
                                                   r"v\(b\) v\(y\) i\(vvpwr\) i\(vb\) v\(z\)"):
        ch.run_arc(job)


# Run folder

def test_second_run_in_one_folder_gives_the_same_tables(tmp_path):
    job = next(job for job in ch.jobs_for("swinv_1", TT, COPY_GRID, tmp_path, CASES, INVERTER)
               if job.arc is not None)
    first = ch.run_arc(job)
    second = ch.run_arc(job)
    assert len(runs_of(job, COPY_GRID)) == len(COPY_GRID.slews) * len(COPY_GRID.loads)
    for kind in ("delay", "transition", "energy"):
        assert np.array_equal(getattr(first, kind), getattr(second, kind))


# Measured edge

def test_inverter_edge_lands_at_1ns(tmp_path):
    job = next(job for job in ch.jobs_for("swinv_1", TT, COPY_GRID, tmp_path, CASES, INVERTER)
               if job.arc is not None)
    ch.run_arc(job)
    for index, (time, waves) in enumerate(runs_of(job, COPY_GRID)):
        slew = COPY_GRID.slews[index // len(COPY_GRID.loads)] * 1e-9
        assert measure.crossing(time, waves["v(a)"], 0.9, job.arc.in_edge) == pytest.approx(
            1e-9 + slew / 1.2, abs=1e-13)
