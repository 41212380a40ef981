# =============================================================================
# test_cost.py  cost bench against hand calculations and the handshake bench
# =============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ipctune.benches import cost, handshake
from ipctune.benches.cost import Terms
from ipctune.benches.deck import BenchError, Setup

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


@pytest.mark.parametrize("cell", ["inv_1", "mutex_1"])
def test_synthetic_delays_are_recovered(cell):
    time, waves, params = synthetic(cell, delay=100e-12)
    terms = cost.measure_cell(cell, time, waves, params, VDD)
    for _, delay in terms.edges:
        assert delay == pytest.approx(100e-12, abs=0.1e-12)
    assert terms.delay == pytest.approx(100e-12, abs=0.1e-12)


@pytest.mark.parametrize("cell", ["inv_1", "mutex_1"])
def test_energy_spans_two_periods_of_each_handshake(cell):
    time, waves, params = synthetic(cell)
    terms = cost.measure_cell(cell, time, waves, params, VDD)
    assert terms.energy == pytest.approx(VDD * SUPPLY_A * 2 * cost.PERIOD, rel=1e-6)


@pytest.mark.parametrize("high, passes", [(0.981, True), (0.979, False)])
def test_output_must_reach_its_rail(high, passes):
    time, waves, params = synthetic("inv_1", high=high)
    if passes:
        cost.measure_cell("inv_1", time, waves, params, VDD)
    else:
        with pytest.raises(BenchError, match=r"^inv_1 rail, y: level"):
            cost.measure_cell("inv_1", time, waves, params, VDD)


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
