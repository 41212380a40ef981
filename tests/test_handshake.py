# =============================================================================
# test_handshake.py  handshake bench against hand calculations
# =============================================================================

import math
import os
from pathlib import Path

import numpy as np
import pytest

from ipctune.benches import deck, handshake
from ipctune.benches.deck import BenchError, Setup
from ipctune.benches.handshake import Handshake

CASES = Path(__file__).resolve().parent / "cases" / "bench" / "handshake"
VDD = 1.8
LOAD = 8.75e-15
AREAS = (16.891, 10.0096)


def standin(**cells):
    """Switch stand-ins of the three cells, with any of them replaced."""
    netlists = {"c2_1": CASES / "c2_1.spice",
                "sky130_fd_sc_hd__maj3_1": CASES / "maj3_1.spice",
                "sky130_fd_sc_hd__inv_1": CASES / "inv_1.spice"}
    netlists.update({name: Path(path) for name, path in cells.items()})
    return Setup("stand-in", VDD, f".temp 25\n.param vdd={VDD}", tuple(netlists.items()))


@pytest.fixture(scope="module")
def switches(tmp_path_factory):
    # An ideal switch acts from the time point before its threshold, so the
    # stand-ins need a far finer step than the extracted cells.
    folder = tmp_path_factory.mktemp("handshake")
    return handshake.run(standin(), folder, AREAS, params=handshake.parameters() | {"step": 0.1e-12})


# -----------------------------------------------------------------------------
# Hand calculations on the switch stand-ins
# -----------------------------------------------------------------------------

# Driver 4k into the cell input, then the cell's two series switches into its
# own output capacitance and the load.
C2_DELAY = math.log(2) * (4e3 * 10e-15 + 10e3 * (1e-15 + LOAD))
MAJ_DELAY = math.log(2) * (4e3 * 15e-15 + 20e3 * (2e-15 + LOAD))

# Over one handshake each input and the output charge once from the supply.
C2_ENERGY = VDD ** 2 * (10e-15 + 10e-15 + 1e-15 + LOAD)
MAJ_ENERGY = VDD ** 2 * (15e-15 + 15e-15 + 2e-15 + LOAD)


def test_delay_is_ln2_rc(switches):
    for order in ("a_first", "b_first"):
        for edge in ("rise", "fall"):
            assert switches[f"c2_{edge}_{order}_ps"] == pytest.approx(C2_DELAY * 1e12, rel=0.02)
            assert switches[f"maj_{edge}_{order}_ps"] == pytest.approx(MAJ_DELAY * 1e12, rel=0.02)


def test_energy_is_cv2(switches):
    for order in ("a_first", "b_first"):
        assert switches[f"c2_energy_{order}_fj"] == pytest.approx(C2_ENERGY * 1e15, rel=0.02)
        assert switches[f"maj_energy_{order}_fj"] == pytest.approx(MAJ_ENERGY * 1e15, rel=0.02)


def test_ratios_follow_the_sides(switches):
    assert switches["c2_delay_ratio"] == pytest.approx(C2_DELAY / MAJ_DELAY, rel=0.03)
    assert switches["c2_energy_ratio"] == pytest.approx(C2_ENERGY / MAJ_ENERGY, rel=0.03)
    expected = AREAS[0] * C2_DELAY * C2_ENERGY / (AREAS[1] * MAJ_DELAY * MAJ_ENERGY)
    assert switches["c2_ade_ratio"] == pytest.approx(expected, rel=0.05)


def test_inverted_cell_fails_the_delay(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_1 delay, a_first: no rise"):
        handshake.run(standin(c2_1=CASES / "c2_1_inverted.spice"), tmp_path, AREAS)


def test_stuck_output_is_a_missing_crossing(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_1 delay, a_first: no rise through"):
        handshake.run(standin(c2_1=CASES / "c2_1_stuck.spice"), tmp_path, AREAS)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_1 and sky130_fd_sc_hd__maj3_1 handshake: sky130_fd_sc_hd__maj3_1 netlist .* not found"):
        handshake.run(standin(sky130_fd_sc_hd__maj3_1=tmp_path / "absent.spice"), tmp_path, AREAS)


def test_netlist_without_the_cell_names_it(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_1 and sky130_fd_sc_hd__maj3_1 handshake: no .subckt c2_1 "):
        handshake.run(standin(c2_1=CASES / "inv_1.spice"), tmp_path, AREAS)


def test_renamed_supply_names_cell_and_energy(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_1 energy: no supply source VC2 "):
        handshake.run(standin(), tmp_path, AREAS, deck=CASES / "supply_renamed.sp")


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "handshake.txt"
    path.write_text(" ".join(["time", *handshake.columns()]) + "\n0 1 2\n1e-9 x 2\n")
    with pytest.raises(BenchError, match=r"^c2_1 and sky130_fd_sc_hd__maj3_1 handshake: "):
        handshake.measure_run(path, handshake.parameters(), VDD, AREAS)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(BenchError, match=r"no waveform written"):
        handshake.measure_run(tmp_path / "handshake.txt", handshake.parameters(), VDD, AREAS)


def test_ngspice_error_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt c2_1 A B Y VGND VPWR\nXU A B Y VGND VPWR absent_cell\n.ends c2_1\n")
    with pytest.raises(BenchError, match=r"^c2_1 and sky130_fd_sc_hd__maj3_1 handshake at stand-in: "):
        handshake.run(standin(c2_1=broken), tmp_path, AREAS)


def test_signoff_environment_is_required(monkeypatch, capsys):
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    assert handshake.main([]) == 1
    assert capsys.readouterr().err.startswith(
        "error: c2_1 and sky130_fd_sc_hd__maj3_1 handshake: not run by signoff: SIGNOFF_HEADER")


def test_kit_area_is_read_from_its_lef():
    assert deck.cell_area(Path(deck.KIT_LEF), handshake.KIT) == pytest.approx(10.0096)


def test_area_of_an_absent_macro_fails(tmp_path):
    lef = tmp_path / "one.lef"
    lef.write_text("MACRO other\n  SIZE 1.0 BY 2.0 ;\nEND other\n")
    with pytest.raises(BenchError, match=r"^c2_1 area: .* no SIZE of MACRO c2_1"):
        deck.cell_area(lef, "c2_1")


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

PARAMS = handshake.parameters()


def synthetic(delay=100e-12, high=VDD):
    """Ideal edges: each driver input and, `delay` after the last input, the output."""
    stop = handshake.window(1, PARAMS)[1]
    time = np.linspace(0, stop, 40001)
    ramp = PARAMS["ramp"]

    def pulse(edges, start, level):
        wave = np.full_like(time, start)
        for at, to in edges:
            wave = np.where(time >= at, np.interp(time, [at, at + ramp], [wave_at(wave, at), to]), wave)
        return wave * level

    def wave_at(wave, at):
        return float(np.interp(at, time, wave))

    edges = {"a": [], "b": []}
    output = []
    for order, (_, last) in enumerate(handshake.ORDERS):
        first = "a" if last == "b" else "b"
        steps = [first, last, first, last]
        for step, name in enumerate(steps):
            at = handshake.edge(order, step, PARAMS)
            rising = step < 2
            edges[name].append((at, 0.0 if rising else 1.0))
            if step in (1, 3):
                output.append((at + ramp / 2 + delay, 1.0 if rising else 0.0))
    a_in = pulse(edges["a"], 1.0, VDD)
    b_in = pulse(edges["b"], 1.0, VDD)
    y = np.zeros_like(time)
    for at, to in output:
        y = np.where(time >= at - 5e-12, np.interp(time, [at - 5e-12, at + 5e-12],
                                                   [float(np.interp(at - 5e-12, time, y)), to]), y)
    y = y * high
    zero = np.zeros_like(time)
    waves = {"v(a_in)": a_in, "v(b_in)": b_in, "v(c2_y)": y, "v(maj_x)": y,
             "i(vc2)": zero, "i(vc2drv)": zero, "i(vmaj)": zero, "i(vmajdrv)": zero}
    return time, waves


def test_synthetic_delay_is_recovered():
    time, waves = synthetic(delay=100e-12)
    found = handshake.measure_side(time, waves, handshake.SIDES[0], PARAMS, VDD)
    for one in found:
        assert one.rise == pytest.approx(100e-12, abs=1e-12)
        assert one.fall == pytest.approx(100e-12, abs=1e-12)


def test_output_just_inside_the_rail_passes():
    time, waves = synthetic(high=0.981 * VDD)
    handshake.measure_side(time, waves, handshake.SIDES[0], PARAMS, VDD)


def test_output_just_short_of_the_rail_fails():
    time, waves = synthetic(high=0.979 * VDD)
    with pytest.raises(BenchError, match=r"^c2_1 rail, a_first: level"):
        handshake.measure_side(time, waves, handshake.SIDES[0], PARAMS, VDD)


def test_output_after_the_next_edge_is_missing():
    time, waves = synthetic(delay=handshake.PERIOD)
    with pytest.raises(BenchError, match=r"^c2_1 delay, a_first: no rise of the output before"):
        handshake.measure_side(time, waves, handshake.SIDES[0], PARAMS, VDD)


# -----------------------------------------------------------------------------
# Means over the two orders
# -----------------------------------------------------------------------------

FAST = Handshake(100e-12, 200e-12, 50e-15)
SLOW = Handshake(300e-12, 500e-12, 70e-15)
KIT = Handshake(400e-12, 400e-12, 60e-15)


@pytest.mark.parametrize("orders", [(FAST, SLOW), (SLOW, FAST)], ids=["fast first", "slow first"])
def test_mean_over_orders_takes_both(orders):
    found = handshake.figures(list(orders), [KIT, KIT], AREAS)
    assert found["c2_delay_ps"] == pytest.approx(275.0)
    assert found["c2_energy_fj"] == pytest.approx(60.0)
    assert found["c2_delay_ratio"] == pytest.approx(275.0 / 400.0)
    assert found["c2_energy_ratio"] == pytest.approx(1.0)
    assert found["c2_ade_ratio"] == pytest.approx(AREAS[0] / AREAS[1] * 275.0 / 400.0)
    first, second = orders
    assert found["c2_delay_a_first_ps"] == pytest.approx(first.delay * 1e12)
    assert found["c2_delay_b_first_ps"] == pytest.approx(second.delay * 1e12)
    assert found["c2_energy_ratio_a_first"] == pytest.approx(first.energy / KIT.energy)


# -----------------------------------------------------------------------------
# c2_2 beside maj3_2
# -----------------------------------------------------------------------------

def test_c2_2_names_leave_the_c2_1_rows_alone():
    c2_1 = handshake.figures([FAST, SLOW], [KIT, KIT], AREAS)
    c2_2 = handshake.figures([FAST, SLOW], [KIT, KIT], AREAS, handshake.C2_2.names)
    assert {"c2_delay_ratio", "c2_energy_ratio", "c2_ade_ratio"} <= set(c2_1)
    assert not set(c2_1) & set(c2_2)
    assert c2_2["c2_2_delay_ratio"] == c2_1["c2_delay_ratio"]
    assert c2_2["maj3_2_energy_fj"] == c2_1["maj_energy_fj"]


def test_pair_without_its_netlist_is_named(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_2 and sky130_fd_sc_hd__maj3_2 handshake: "
                                         r"no c2_2 netlist in the run stand-in"):
        handshake.run(standin(), tmp_path, AREAS, pair=handshake.C2_2)
