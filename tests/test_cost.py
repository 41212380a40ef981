# =============================================================================
# test_cost.py  cost bench against hand calculations and the handshake bench
# =============================================================================

import copy
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import yaml

from ipctune.benches import cost, handshake
from ipctune.benches.cost import Terms
from ipctune.benches.deck import BenchError, Setup, cell_load
from ipctune.tech import TECH_FILE, load_tech

CASES     = Path(__file__).resolve().parent / "cases" / "bench" / "cost"
HANDSHAKE = Path(__file__).resolve().parent / "cases" / "bench" / "handshake"
VDD  = 1.8
LOAD = 8.75e-15

# An ideal switch acts from the time point before its threshold, so the
# stand-ins need a far finer step than the extracted cells.
FINE = 0.1e-12


def standin(cell, netlist=None, driver=CASES / "sky130_fd_sc_hd__inv_1.spice"):
    netlist = Path(netlist) if netlist else CASES / f"{cell}.spice"
    return Setup("stand-in", VDD, f".temp 25\n.param vdd={VDD}",
                 ((cell, netlist), (cost.DRIVER, Path(driver))))


def fine(cell):
    return cost.parameters(cell) | {"step": FINE}


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return cost.run("inv_1", standin("inv_1"), tmp_path_factory.mktemp("inv_1"), fine("inv_1"))


@pytest.fixture(scope="module")
def arbiter(tmp_path_factory):
    return cost.run("mutex_1", standin("mutex_1"), tmp_path_factory.mktemp("mutex_1"),
                    fine("mutex_1"))


@pytest.fixture(scope="module")
def inverter_4(tmp_path_factory):
    return cost.run("inv_4", standin("inv_4"), tmp_path_factory.mktemp("inv_4"), fine("inv_4"))


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    return cost.run("buf_2", standin("buf_2"), tmp_path_factory.mktemp("buf_2"), fine("buf_2"))


@pytest.fixture(scope="module")
def c_element(tmp_path_factory):
    return cost.run("c2_2", standin("c2_2"), tmp_path_factory.mktemp("c2_2"), fine("c2_2"))


# -----------------------------------------------------------------------------
# Hand calculations on the switch stand-ins
# -----------------------------------------------------------------------------

# Stand-in parts, as written in the case netlists
DRIVER_UP   = 6e3
DRIVER_DOWN = 3e3
INV_UP      = 10e3
INV_DOWN    = 5e3
INV_A       = 5e-15
INV_Y       = 1.25e-15
MUTEX_UP    = 8e3
MUTEX_DOWN  = 6e3
MUTEX_R     = (4e-15, 6e-15)
MUTEX_G     = 1.25e-15

LN2 = math.log(2)

# The driver input's 50% point switches the driver, which charges the cell
# input. Once that input passes half the supply, the cell switches and
# charges its own output and the load.
INV_EDGES = {"y_fall": LN2 * (DRIVER_UP * INV_A + INV_DOWN * (INV_Y + LOAD)),
             "y_rise": LN2 * (DRIVER_DOWN * INV_A + INV_UP * (INV_Y + LOAD))}
MUTEX_EDGES = {}
for number, request in enumerate(MUTEX_R, 1):
    MUTEX_EDGES[f"g{number}_rise"] = LN2 * (DRIVER_UP * request + MUTEX_UP * (MUTEX_G + LOAD))
    MUTEX_EDGES[f"g{number}_fall"] = LN2 * (DRIVER_DOWN * request + MUTEX_DOWN * (MUTEX_G + LOAD))

# Over one handshake the input and the output each charge once from a supply.
INV_ENERGY = VDD ** 2 * (INV_A + INV_Y + LOAD)
MUTEX_ENERGY = VDD ** 2 * (sum(MUTEX_R) / 2 + MUTEX_G + LOAD)

# Drive cells carry the tuning load times their drive.
INV4_LOAD  = 4 * LOAD
INV4_UP    = 10e3 / 4
INV4_DOWN  = 5e3 / 4
INV4_A     = 20e-15
INV4_Y     = 5e-15
INV4_EDGES = {"y_fall": LN2 * (DRIVER_UP * INV4_A + INV4_DOWN * (INV4_Y + INV4_LOAD)),
              "y_rise": LN2 * (DRIVER_DOWN * INV4_A + INV4_UP * (INV4_Y + INV4_LOAD))}

# Energy drawn from both supplies over one rise and fall of A: the driver
# charges A once and the cell charges Y and its load once. The energy stored,
# which is half of this, or the unit load would each miss by far more than 2%.
INV4_ENERGY = VDD ** 2 * (INV4_A + INV4_Y + INV4_LOAD)

# buf_2 switches xb first, then X.
BUF_LOAD  = 2 * LOAD
BUF_A     = 5e-15
BUF_XB    = 2e-15
BUF_X     = 2.5e-15
BUF_EDGES = {"x_rise": LN2 * (DRIVER_UP * BUF_A + 5e3 * BUF_XB + 5e3 * (BUF_X + BUF_LOAD)),
             "x_fall": LN2 * (DRIVER_DOWN * BUF_A + 10e3 * BUF_XB + 2.5e3 * (BUF_X + BUF_LOAD))}
BUF_ENERGY = VDD ** 2 * (BUF_A + BUF_XB + BUF_X + BUF_LOAD)

# c2_2's completing input through the driver, then two 2.5k switches in series
C2_LOAD   = 2 * LOAD
C2_INPUT  = 10e-15
C2_Y      = 2e-15
C2_RISE   = LN2 * (DRIVER_UP * C2_INPUT + 5e3 * (C2_Y + C2_LOAD))
C2_FALL   = LN2 * (DRIVER_DOWN * C2_INPUT + 5e3 * (C2_Y + C2_LOAD))
C2_ENERGY = VDD ** 2 * (2 * C2_INPUT + C2_Y + C2_LOAD)


def test_inv_1_delays_are_ln2_rc(inverter):
    assert [name for name, _ in inverter.edges] == ["y_fall", "y_rise"]
    for name, delay in inverter.edges:
        assert delay == pytest.approx(INV_EDGES[name], rel=0.02)
    assert inverter.delay == pytest.approx(sum(INV_EDGES.values()) / 2, rel=0.02)


def test_inv_1_energy_is_cv2(inverter):
    assert inverter.energy == pytest.approx(INV_ENERGY, rel=0.02)


def test_mutex_1_delays_are_ln2_rc(arbiter):
    assert [name for name, _ in arbiter.edges] == ["g1_rise", "g1_fall", "g2_rise", "g2_fall"]
    for name, delay in arbiter.edges:
        assert delay == pytest.approx(MUTEX_EDGES[name], rel=0.02)
    assert arbiter.delay == pytest.approx(sum(MUTEX_EDGES.values()) / 4, rel=0.02)


def test_mutex_1_energy_is_cv2(arbiter):
    assert arbiter.energy == pytest.approx(MUTEX_ENERGY, rel=0.02)


def test_inv_4_delays_are_ln2_rc_on_four_times_the_load(inverter_4):
    assert [name for name, _ in inverter_4.edges] == ["y_fall", "y_rise"]
    for name, delay in inverter_4.edges:
        assert delay == pytest.approx(INV4_EDGES[name], rel=0.02)


def test_inv_4_energy_is_cv2_of_its_load_and_the_driver(inverter_4):
    assert inverter_4.energy == pytest.approx(INV4_ENERGY, rel=0.02)


def test_buf_2_delays_are_ln2_rc_of_both_stages(buffer):
    assert [name for name, _ in buffer.edges] == ["x_rise", "x_fall"]
    for name, delay in buffer.edges:
        assert delay == pytest.approx(BUF_EDGES[name], rel=0.02)


def test_buf_2_energy_is_cv2(buffer):
    assert buffer.energy == pytest.approx(BUF_ENERGY, rel=0.02)


def test_c2_2_handshakes_are_ln2_rc_and_cv2(c_element):
    edges = dict(c_element.edges)
    assert list(edges) == ["y_rise_a_first", "y_fall_a_first", "y_rise_b_first", "y_fall_b_first"]
    for order, _ in handshake.ORDERS:
        assert edges[f"y_rise_{order}"] == pytest.approx(C2_RISE, rel=0.02)
        assert edges[f"y_fall_{order}"] == pytest.approx(C2_FALL, rel=0.02)
    assert c_element.energy == pytest.approx(C2_ENERGY, rel=0.02)


def test_c2_1_agrees_with_the_handshake_bench(tmp_path):
    netlists = (("c2_1", HANDSHAKE / "c2_1.spice"),
                ("sky130_fd_sc_hd__maj3_1", HANDSHAKE / "maj3_1.spice"),
                (cost.DRIVER, HANDSHAKE / "inv_1.spice"))
    setup = Setup("stand-in", VDD, f".temp 25\n.param vdd={VDD}", netlists)
    terms = cost.run("c2_1", setup, tmp_path / "cost", fine("c2_1"))
    other = handshake.run(setup, tmp_path / "handshake", (1.0, 1.0),
                          params=handshake.parameters() | {"step": FINE})
    assert terms.delay * 1e12 == pytest.approx(other["c2_delay_ps"], rel=1e-3)
    assert terms.energy * 1e15 == pytest.approx(other["c2_energy_fj"], rel=1e-3)
    for order, _ in handshake.ORDERS:
        assert dict(terms.edges)[f"y_rise_{order}"] * 1e12 == pytest.approx(
            other[f"c2_rise_{order}_ps"], rel=1e-3)


def test_figures_are_printed_in_ps_and_fj():
    terms = Terms(100e-12, 50e-15, (("y_fall", 80e-12), ("y_rise", 120e-12)))
    assert cost.figures(terms) == pytest.approx(
        {"delay_ps": 100.0, "energy_fj": 50.0, "y_fall_ps": 80.0, "y_rise_ps": 120.0})


# -----------------------------------------------------------------------------
# Cells that must fail
# -----------------------------------------------------------------------------

def test_opposite_sense_fails_the_delay(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_1 delay, y fall: no fall"):
        cost.run("inv_1", standin("inv_1", CASES / "inv_1_buffer.spice"), tmp_path)


def test_output_short_of_its_rail_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_1 rail, y: level 1.35 at 2e-09 s, expected 1.8"):
        cost.run("inv_1", standin("inv_1", CASES / "inv_1_weak_pull_up.spice"), tmp_path)


def test_buf_2_of_the_opposite_sense_fails_the_delay(tmp_path):
    with pytest.raises(BenchError, match=r"^buf_2 delay, x rise: no rise"):
        cost.run("buf_2", standin("buf_2", CASES / "buf_2_inverting.spice"), tmp_path)


def test_c2_2_short_of_its_rail_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_2 rail, a_first: level 1.35 at .* expected 1.8"):
        cost.run("c2_2", standin("c2_2", CASES / "c2_2_weak_pull_up.spice"), tmp_path, fine("c2_2"))


def test_shared_grant_fails_the_other_rail(tmp_path):
    with pytest.raises(BenchError, match=r"^mutex_1 rail, g2 in the g1 handshake: level"):
        cost.run("mutex_1", standin("mutex_1", CASES / "mutex_1_shared_grant.spice"), tmp_path)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_unknown_cell_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^maj3_1 cost: no cost deck"):
        cost.run("maj3_1", standin("inv_1"), tmp_path)
    with pytest.raises(BenchError, match=r"^maj3_1 cost: no cost deck"):
        cost.parameters("maj3_1")


def test_c2_2_run_without_its_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_2 cost: no c2_2 netlist in the run stand-in"):
        cost.run("c2_2", standin("c2_1", HANDSHAKE / "c2_1.spice"), tmp_path)


def test_c2_2_netlist_of_c2_1_fails(tmp_path):
    setup = Setup("stand-in", VDD, "", (("c2_2", HANDSHAKE / "c2_1.spice"),
                                        (cost.DRIVER, CASES / "sky130_fd_sc_hd__inv_1.spice")))
    with pytest.raises(BenchError, match=r"^c2_2 cost: no .subckt c2_2 "):
        cost.run("c2_2", setup, tmp_path)


def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_1 cost: inv_1 netlist .* not found"):
        cost.run("inv_1", standin("inv_1", tmp_path / "absent.spice"), tmp_path)


def test_run_without_the_driver_fails(tmp_path):
    setup = Setup("stand-in", VDD, "", (("inv_1", CASES / "inv_1.spice"),))
    with pytest.raises(BenchError, match=r"^inv_1 cost: no sky130_fd_sc_hd__inv_1 netlist"):
        cost.run("inv_1", setup, tmp_path)


def test_netlist_without_the_cell_names_it(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_1 cost: no .subckt inv_1 "):
        cost.run("inv_1", standin("inv_1", CASES / "no_subckt.spice"), tmp_path)


def test_renamed_supply_names_cell_and_energy(tmp_path):
    with pytest.raises(BenchError, match=r"^mutex_1 energy: no supply source VMUTEX "):
        cost.run("mutex_1", standin("mutex_1"), tmp_path, deck=CASES / "supply_renamed.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_1 cost: deck .* not found"):
        cost.run("inv_1", standin("inv_1"), tmp_path, deck=tmp_path / "absent.sp")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_1 cost at stand-in: "):
        cost.run("inv_1", standin("inv_1", CASES / "broken.spice"), tmp_path)


def test_garbled_waveforms_fail():
    with pytest.raises(BenchError, match=r"^inv_1 cost: garbled.txt: "):
        cost.measure_run("inv_1", CASES / "garbled.txt", cost.parameters("inv_1"), VDD)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(BenchError, match=r"^mutex_1 cost: cost_mutex_1.txt: no waveform written"):
        cost.measure_run("mutex_1", tmp_path / "cost_mutex_1.txt", cost.parameters("mutex_1"), VDD)


def test_stale_waveforms_are_not_measured(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "cost_inv_1.txt")
    with pytest.raises(BenchError, match=r"^inv_1 cost: cost_inv_1.txt: no waveform written"):
        cost.run("inv_1", standin("inv_1"), tmp_path, deck=CASES / "no_waveforms.sp")


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

SUPPLY_A = 1e-6


def synthetic(cell, delay=100e-12, high=1.0, quiet=0.0, last=None):
    """Ideal edges: each driver input, and its output `delay` after the input's 50% point.

    The second output edge of each client follows `last` after its input if
    given. The cell supply draws SUPPLY_A throughout, and G2 sits at `quiet`
    times the supply through the G1 handshake.
    """
    params = cost.parameters(cell)
    bench = cost.BENCHES[cell]
    ramp, half = params["ramp"], params["ramp"] / 2
    stop = cost.window(len(bench.clients) - 1, params)[1]
    end = stop + 2 * params["period"]
    time = np.linspace(0, end, int(round(end / 0.5e-12)) + 1)
    waves = {}
    for index, client in enumerate(bench.clients):
        first, second = cost.edge(index, 0, params), cost.edge(index, 1, params)
        waves[f"v({client.stimulus})"] = np.interp(
            time, [0, first, first + ramp, second, second + ramp, end], [VDD, VDD, 0, 0, VDD, VDD])
        start, moved = (high, 0.0) if client.inverts else (0.0, high)
        moved_at, back_at = first + half + delay, second + half + (delay if last is None else last)
        points = [0, moved_at - 5e-12, moved_at + 5e-12, back_at - 5e-12, back_at + 5e-12, end]
        levels = [start, start, moved, moved, start, start]
        waves[f"v({client.output})"] = VDD * np.interp(time, points, levels)
    if quiet:
        waves["v(g2)"] = waves["v(g2)"] + quiet * VDD * (time < cost.window(0, params)[1])
    waves[f"i({bench.supplies[0]})"] = np.full_like(time, -SUPPLY_A)
    waves[f"i({bench.supplies[1]})"] = np.zeros_like(time)
    return time, waves, params


@pytest.mark.parametrize("cell", ["inv_1", "inv_4", "buf_2", "mutex_1"])
def test_synthetic_delays_are_recovered(cell):
    time, waves, params = synthetic(cell, delay=100e-12)
    terms = cost.measure_cell(cell, time, waves, params, VDD)
    for _, delay in terms.edges:
        assert delay == pytest.approx(100e-12, abs=0.1e-12)
    assert terms.delay == pytest.approx(100e-12, abs=0.1e-12)


@pytest.mark.parametrize("cell", ["inv_1", "inv_4", "buf_2", "mutex_1"])
def test_energy_spans_two_periods_of_each_handshake(cell):
    time, waves, params = synthetic(cell)
    terms = cost.measure_cell(cell, time, waves, params, VDD)
    assert terms.energy == pytest.approx(VDD * SUPPLY_A * 2 * cost.PERIOD, rel=1e-6)


@pytest.mark.parametrize("cell, output", [("inv_1", "y"), ("inv_4", "y"), ("buf_2", "x")])
@pytest.mark.parametrize("high, passes", [(0.981, True), (0.979, False)])
def test_output_must_reach_its_rail(cell, output, high, passes):
    time, waves, params = synthetic(cell, high=high)
    if passes:
        cost.measure_cell(cell, time, waves, params, VDD)
    else:
        with pytest.raises(BenchError, match=rf"^{cell} rail, {output}: level"):
            cost.measure_cell(cell, time, waves, params, VDD)


@pytest.mark.parametrize("quiet, passes", [(0.019, True), (0.021, False)])
def test_other_grant_must_stay_low(quiet, passes):
    time, waves, params = synthetic("mutex_1", quiet=quiet)
    if passes:
        cost.measure_cell("mutex_1", time, waves, params, VDD)
    else:
        with pytest.raises(BenchError, match=r"^mutex_1 rail, g2 in the g1 handshake: level"):
            cost.measure_cell("mutex_1", time, waves, params, VDD)


# The first output edge must come before the next input edge, and the
# second must settle by the end of the window, half a period after its input.
HALF_RAMP = cost.parameters("inv_1")["ramp"] / 2
FIRST_LIMIT = cost.PERIOD - HALF_RAMP
LAST_LIMIT = cost.PERIOD / 2 - HALF_RAMP


@pytest.mark.parametrize("delay, last", [(FIRST_LIMIT - 10e-12, 100e-12),
                                         (100e-12, LAST_LIMIT - 10e-12)],
                         ids=["first edge", "last edge"])
def test_output_just_inside_its_limit_passes(delay, last):
    time, waves, params = synthetic("inv_1", delay=delay, last=last)
    terms = cost.measure_cell("inv_1", time, waves, params, VDD)
    assert dict(terms.edges)["y_fall"] == pytest.approx(delay, abs=0.1e-12)
    assert dict(terms.edges)["y_rise"] == pytest.approx(last, abs=0.1e-12)


def test_first_output_after_the_next_edge_fails():
    time, waves, params = synthetic("inv_1", delay=FIRST_LIMIT + 10e-12, last=100e-12)
    with pytest.raises(BenchError, match=r"^inv_1 delay, y fall: no fall of the output before"):
        cost.measure_cell("inv_1", time, waves, params, VDD)


def test_last_output_after_the_window_fails():
    time, waves, params = synthetic("inv_1", last=LAST_LIMIT + 10e-12)
    with pytest.raises(BenchError, match=r"^inv_1 rail, y: level .* at 5.75e-09 s, expected 1.8"):
        cost.measure_cell("inv_1", time, waves, params, VDD)


# -----------------------------------------------------------------------------
# Sites
# -----------------------------------------------------------------------------

def test_width_in_sites():
    assert cost.sites(CASES / "three_sites.lef", "inv_1") == 3


def test_width_past_a_whole_site_fails():
    with pytest.raises(BenchError, match=r"^inv_1 sites: width 1.39 um is not a whole number"):
        cost.sites(CASES / "past_a_site.lef", "inv_1")


def test_missing_macro_fails():
    with pytest.raises(BenchError, match=r"^c2_1 sites: .* no SIZE of MACRO c2_1"):
        cost.sites(CASES / "three_sites.lef", "c2_1")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_1 sites: "):
        cost.sites(tmp_path / "absent.lef", "inv_1")


# -----------------------------------------------------------------------------
# Load
# -----------------------------------------------------------------------------

def tech_with(change):
    tech = copy.deepcopy(load_tech())
    change(tech["tuning"])
    return tech


@pytest.mark.parametrize("cell, drive", [("inv_1", 1), ("inv_4", 4), ("buf_2", 2), ("c2_1", 1),
                                         ("c2_2", 2), ("mutex_1", 1)])
def test_load_is_the_tuning_load_times_the_drive(cell, drive):
    assert cost.parameters(cell)["load"] == pytest.approx(drive * LOAD)


def test_load_is_read_from_the_technology_file(tmp_path):
    data = yaml.safe_load(TECH_FILE.read_text())
    data["tuning"]["load_ff"] = 10.0
    data["tuning"]["drive"]["inv_4"] = 3
    path = tmp_path / "ipc12t.yaml"
    path.write_text(yaml.safe_dump(data))
    tech = load_tech(path)
    assert cost.parameters("inv_4", tech)["load"] == pytest.approx(30e-15)
    assert cost.parameters("buf_2", tech)["load"] == pytest.approx(20e-15)
    assert cost.parameters("inv_1", tech)["load"] == pytest.approx(10e-15)


def test_missing_drive_entry_fails():
    tech = tech_with(lambda tuning: tuning["drive"].pop("c2_2"))
    with pytest.raises(BenchError, match=r"^c2_2 load: no tuning.drive entry for c2_2"):
        cost.parameters("c2_2", tech)
    assert cost.parameters("c2_1", tech)["load"] == pytest.approx(LOAD)


@pytest.mark.parametrize("cell", ["inv_4", "buf_2", "c2_2"])
def test_missing_drive_table_fails_every_drive_cell(cell):
    tech = tech_with(lambda tuning: tuning.pop("drive"))
    with pytest.raises(BenchError, match=rf"^{cell} load: no tuning.drive entry for {cell}"):
        cost.parameters(cell, tech)


@pytest.mark.parametrize("drive", ["four", 0, -4, True, None, float("nan"), float("inf")])
def test_garbled_drive_fails(drive):
    tech = tech_with(lambda tuning: tuning["drive"].update(inv_4=drive))
    with pytest.raises(BenchError, match=r"^inv_4 load: tuning.drive of inv_4 is .*, not a positive"):
        cost.parameters("inv_4", tech)


def test_drive_table_that_is_not_a_mapping_fails():
    tech = tech_with(lambda tuning: tuning.update(drive=["inv_4", 4]))
    with pytest.raises(BenchError, match=r"^inv_1 load: tuning.drive .* is not a mapping"):
        cell_load("inv_1", tech)


@pytest.mark.parametrize("value", [None, "heavy"])
def test_missing_or_garbled_tuning_load_fails(value):
    tech = tech_with(lambda tuning: tuning.update(load_ff=value))
    with pytest.raises(BenchError, match=r"^inv_4 load: tuning.load_ff .* missing or not a number"):
        cell_load("inv_4", tech)
