# =============================================================================
# test_drive.py  drive bench against hand calculations
# =============================================================================

import math
import os
from pathlib import Path

import pytest

from ipctune.benches import cost, drive, handshake
from ipctune.benches.cost import Terms
from ipctune.benches.deck import BenchError, Setup

CASES = Path(__file__).resolve().parent / "cases" / "bench" / "drive"
VDD  = 1.8
UNIT = 8.75e-15
LN2  = math.log(2)

# An ideal switch acts from the time point before its threshold, so the
# stand-ins need a far finer step than the extracted cells.
FINE = 0.1e-12

AREAS = (18.768, 11.2608)


def standin(**cells):
    """Switch stand-ins of every cell of the bench, with any of them replaced."""
    netlists = {cell: CASES / f"{cell}.spice" for cell in drive.CELLS}
    netlists.update({name: Path(path) for name, path in cells.items()})
    return Setup("stand-in", VDD, f".temp 25\n.param vdd={VDD}", tuple(netlists.items()))


def fine(cell):
    return cost.parameters(cell) | {"step": FINE}


INV_4, BUF_2 = drive.DRIVES


@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    return drive.compare(INV_4, standin(), tmp_path_factory.mktemp("inv_4"), fine("inv_4"))


@pytest.fixture(scope="module")
def buffers(tmp_path_factory):
    return drive.compare(BUF_2, standin(), tmp_path_factory.mktemp("buf_2"), fine("buf_2"))


@pytest.fixture(scope="module")
def c_elements(tmp_path_factory):
    params = handshake.parameters() | {"load": 2 * UNIT, "step": FINE}
    return drive.c2_pair(standin(), tmp_path_factory.mktemp("c2_2"), AREAS, params=params)


# -----------------------------------------------------------------------------
# Hand calculations on the switch stand-ins
# -----------------------------------------------------------------------------

# Kit inv_1 driver, as written in the case netlist
DRIVER_UP   = 6e3
DRIVER_DOWN = 3e3


def inverting(up, down, c_in, c_out, load):
    """Edges and energy of an inverter: driver into its input, then its output."""
    edges = {"y_fall": LN2 * (DRIVER_UP * c_in + down * (c_out + load)),
             "y_rise": LN2 * (DRIVER_DOWN * c_in + up * (c_out + load))}
    return edges, VDD ** 2 * (c_in + c_out + load)


def following(up, down, c_in, c_out, load):
    """Edges and energy of a buffer, whose output follows its input."""
    edges = {"x_rise": LN2 * (DRIVER_UP * c_in + up * (c_out + load)),
             "x_fall": LN2 * (DRIVER_DOWN * c_in + down * (c_out + load))}
    return edges, VDD ** 2 * (c_in + c_out + load)


INV_4_HAND = inverting(4e3, 1.25e3, 20e-15, 5e-15, 4 * UNIT)
KIT_INV_4_HAND = inverting(3e3, 3e3, 15e-15, 4e-15, 4 * UNIT)
BUF_2_HAND = following(5e3, 2.5e3, 6e-15, 2e-15, 2 * UNIT)
KIT_BUF_2_HAND = following(4e3, 4e3, 3e-15, 3e-15, 2 * UNIT)

# Each C-element handshake ends with the last input rising through the
# driver's pull-up and falling through its pull-down, each followed by a
# path of two switches into the output. Each input and the output charge
# once from a supply.
C2_2_LOAD = 2 * UNIT
C2_2_HAND = ({"rise": LN2 * (DRIVER_UP * 12e-15 + 8e3 * (2e-15 + C2_2_LOAD)),
              "fall": LN2 * (DRIVER_DOWN * 12e-15 + 8e3 * (2e-15 + C2_2_LOAD))},
             VDD ** 2 * (12e-15 + 12e-15 + 2e-15 + C2_2_LOAD))
MAJ3_2_HAND = ({"rise": LN2 * (DRIVER_UP * 9e-15 + 12e3 * (3e-15 + C2_2_LOAD)),
                "fall": LN2 * (DRIVER_DOWN * 9e-15 + 12e3 * (3e-15 + C2_2_LOAD))},
               VDD ** 2 * (9e-15 + 9e-15 + 3e-15 + C2_2_LOAD))


def check_terms(terms, hand):
    edges, energy = hand
    assert dict(terms.edges) == pytest.approx(edges, rel=0.02)
    assert terms.delay == pytest.approx(sum(edges.values()) / 2, rel=0.02)
    assert terms.energy == pytest.approx(energy, rel=0.02)


def test_loads_are_the_drive_times_the_tuning_load():
    assert cost.parameters("inv_4")["load"] == pytest.approx(35e-15)
    assert cost.parameters("buf_2")["load"] == pytest.approx(17.5e-15)


def test_inv_4_and_its_kit_cell_are_ln2_rc_and_cv2(inverters):
    ours, kit = inverters
    check_terms(ours, INV_4_HAND)
    check_terms(kit, KIT_INV_4_HAND)


def test_buf_2_and_its_kit_cell_are_ln2_rc_and_cv2(buffers):
    ours, kit = buffers
    check_terms(ours, BUF_2_HAND)
    check_terms(kit, KIT_BUF_2_HAND)


def test_ratios_are_ours_over_the_kit(inverters):
    found = drive.figures(INV_4, *inverters)
    ours, kit = INV_4_HAND, KIT_INV_4_HAND
    assert found["inv_4_delay_ratio"] == pytest.approx(
        sum(ours[0].values()) / sum(kit[0].values()), rel=0.03)
    assert found["inv_4_energy_ratio"] == pytest.approx(ours[1] / kit[1], rel=0.03)
    assert found["kit_inv_4_y_fall_ps"] == pytest.approx(kit[0]["y_fall"] * 1e12, rel=0.02)
    assert found["kit_inv_4_energy_fj"] == pytest.approx(kit[1] * 1e15, rel=0.02)


def test_c2_2_beside_maj3_2_on_twice_the_load(c_elements):
    for prefix, (edges, energy) in (("c2_2", C2_2_HAND), ("maj3_2", MAJ3_2_HAND)):
        for order, _ in handshake.ORDERS:
            for edge, delay in edges.items():
                assert c_elements[f"{prefix}_{edge}_{order}_ps"] == pytest.approx(delay * 1e12, rel=0.02)
            assert c_elements[f"{prefix}_energy_{order}_fj"] == pytest.approx(energy * 1e15, rel=0.02)
    assert c_elements["c2_2_delay_ratio"] == pytest.approx(
        sum(C2_2_HAND[0].values()) / sum(MAJ3_2_HAND[0].values()), rel=0.03)
    assert c_elements["c2_2_energy_ratio"] == pytest.approx(C2_2_HAND[1] / MAJ3_2_HAND[1], rel=0.03)
    assert "c2_delay_ratio" not in c_elements


def test_c2_2_load_comes_from_the_technology_file(tmp_path, monkeypatch):
    taken = {}

    def recorded(setup, folder, areas, deck=None, params=None, pair=handshake.C2_1):
        taken.update(params=params, pair=pair)
        return {}

    monkeypatch.setattr(handshake, "run", recorded)
    drive.c2_pair(standin(), tmp_path, AREAS)
    assert taken["pair"] is handshake.C2_2
    assert taken["params"]["load"] == pytest.approx(17.5e-15)


# -----------------------------------------------------------------------------
# Ratios with unequal terms
# -----------------------------------------------------------------------------

FAST = Terms(100e-12, 40e-15, (("y_fall", 80e-12), ("y_rise", 120e-12)))
SLOW = Terms(250e-12, 50e-15, (("y_fall", 200e-12), ("y_rise", 300e-12)))


@pytest.mark.parametrize("ours, kit, delay, energy", [(FAST, SLOW, 0.4, 0.8), (SLOW, FAST, 2.5, 1.25)],
                         ids=["ours faster", "kit faster"])
def test_ratio_follows_which_side_is_ours(ours, kit, delay, energy):
    found = drive.figures(INV_4, ours, kit)
    assert found["inv_4_delay_ratio"] == pytest.approx(delay)
    assert found["inv_4_energy_ratio"] == pytest.approx(energy)
    assert found["inv_4_delay_ps"] == pytest.approx(ours.delay * 1e12)
    assert found["kit_inv_4_delay_ps"] == pytest.approx(kit.delay * 1e12)


# -----------------------------------------------------------------------------
# Rail band of the kit cell
# -----------------------------------------------------------------------------

def test_kit_output_just_inside_the_rail_passes(tmp_path):
    setup = standin(sky130_fd_sc_hd__inv_4=CASES / "sky130_fd_sc_hd__inv_4_high_passes.spice")
    drive.compare(INV_4, setup, tmp_path)


def test_kit_output_just_short_of_the_rail_fails(tmp_path):
    setup = standin(sky130_fd_sc_hd__inv_4=CASES / "sky130_fd_sc_hd__inv_4_high_fails.spice")
    with pytest.raises(BenchError, match=r"^sky130_fd_sc_hd__inv_4 in the inv_4 deck: inv_4 rail, y: "
                                         r"level 1.76\d* at 2e-09 s, expected 1.8"):
        drive.compare(INV_4, setup, tmp_path)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_deck_without_waveforms_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^inv_4 cost: cost_inv_4.txt: no waveform written"):
        drive.compare(INV_4, standin(), tmp_path, deck=CASES / "no_waveforms.sp")


def test_missing_c2_2_waveforms_fail(tmp_path):
    with pytest.raises(BenchError, match=r"^c2_2 and sky130_fd_sc_hd__maj3_2 handshake: .*no waveform written"):
        handshake.measure_run(tmp_path / "handshake_c2_2.txt", handshake.parameters(), VDD, AREAS,
                              handshake.C2_2)


def test_garbled_c2_2_waveforms_fail(tmp_path):
    path = tmp_path / "handshake_c2_2.txt"
    path.write_text(" ".join(["time", *handshake.columns(handshake.C2_2)]) + "\n0 1 2\n1e-9 x 2\n")
    with pytest.raises(BenchError, match=r"^c2_2 and sky130_fd_sc_hd__maj3_2 handshake: "):
        handshake.measure_run(path, handshake.parameters(), VDD, AREAS, handshake.C2_2)


def test_missing_kit_netlist_is_named(tmp_path):
    netlists = tuple((cell, path) for cell, path in standin().netlists if cell != INV_4.kit)
    setup = Setup("stand-in", VDD, standin().header, netlists)
    with pytest.raises(BenchError, match=r"^inv_4 and sky130_fd_sc_hd__inv_4 drive: no sky130_fd_sc_hd__inv_4 netlist"):
        drive.compare(INV_4, setup, tmp_path)


def test_kit_netlist_without_the_cell_fails(tmp_path):
    setup = standin(sky130_fd_sc_hd__inv_4=CASES / "buf_2.spice")
    with pytest.raises(BenchError, match=r"^inv_4 and sky130_fd_sc_hd__inv_4 drive: no .subckt sky130_fd_sc_hd__inv_4 "):
        drive.compare(INV_4, setup, tmp_path)


def test_kit_pin_without_a_port_fails(tmp_path):
    setup = standin(sky130_fd_sc_hd__inv_4=CASES / "sky130_fd_sc_hd__inv_4_extra_pin.spice")
    with pytest.raises(BenchError, match=r"^sky130_fd_sc_hd__inv_4 pin Z: inv_4 has no port Z"):
        drive.compare(INV_4, setup, tmp_path)


def test_port_that_no_kit_pin_reaches_fails():
    with pytest.raises(BenchError, match=r"^sky130_fd_sc_hd__inv_4: no pin reaches the inv_4 ports EXTRA"):
        drive.wrapper(INV_4, "kit_inv_4", ["A", "Y", "VGND", "VPWR", "EXTRA"],
                      ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_wrapper_wires_bodies_to_the_rails():
    text = drive.wrapper(INV_4, "kit_inv_4", ["A", "Y", "VGND", "VPWR"],
                         ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert "XKIT A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_4" in text.splitlines()


def test_deck_with_two_instances_fails(tmp_path):
    deck = tmp_path / "twice.sp"
    deck.write_text("* twice.sp\nX1 a y vgnd vpwr inv_4\nX2 a z vgnd vpwr inv_4\n.end\n")
    with pytest.raises(BenchError, match=r"must instantiate inv_4 on one line, found 2"):
        drive.kit_deck(deck, INV_4, "kit_inv_4")


def test_ports_read_across_continuation_lines(tmp_path):
    netlist = tmp_path / "long.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_4 A VGND\n+ VNB VPB\n+ VPWR Y\n.ends\n")
    assert drive.subckt_ports(netlist, INV_4.kit) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_signoff_environment_is_required(monkeypatch, capsys):
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    assert drive.main([]) == 1
    assert capsys.readouterr().err.startswith("error: drive bench: not run by signoff: SIGNOFF_HEADER")


# -----------------------------------------------------------------------------
# Areas
# -----------------------------------------------------------------------------

def test_areas_against_the_kit_lef():
    found = {row.counterpart.cell: row for row in drive.areas(str(CASES / "cells.lef"))}
    inverter = found["inv_4"]
    assert inverter.area == pytest.approx(2.76 * 4.08)
    assert inverter.kit_area == pytest.approx(2.30 * 2.72)
    assert inverter.kit_area_in_template == pytest.approx(2.30 * 4.08)
    assert found["tie"].counterpart.kit == "sky130_fd_sc_hd__conb_1"
    assert found["tie"].kit_area == pytest.approx(1.38 * 2.72)
    assert found["c2_2"].kit_area == pytest.approx(4.14 * 2.72)


def test_area_table_rows():
    table = drive.area_table(drive.areas(str(CASES / "cells.lef")))
    lines = table.splitlines()
    assert lines[0].startswith("| Cell | Sites | Area (um²) | Kit cell | Kit sites | Kit area at 2.72 um")
    assert ("| inv_4 | 6 | 11.2608 | sky130_fd_sc_hd__inv_4 | 5 | 6.2560 | 9.3840 | 1.800 | 1.200 |"
            in lines)
    assert len(lines) == 2 + len(drive.COUNTERPARTS)


def test_area_table_is_printed_without_signoff(capsys):
    assert drive.main(["--areas", "--lef", str(CASES / "cells.lef")]) == 0
    assert "| buf_2 | 5 | 9.3840 | sky130_fd_sc_hd__buf_2 | 4 |" in capsys.readouterr().out


def test_cells_one_grid_step_apart_in_height_fail():
    with pytest.raises(BenchError, match=r"^area table: cells of more than one height"):
        drive.area_table(drive.areas(str(CASES / "cells_mixed.lef")))


def test_garbled_lef_fails():
    with pytest.raises(BenchError, match=r"^buf_2 area: "):
        drive.areas(str(CASES / "cells_garbled.lef"))


def test_absent_macro_fails(tmp_path):
    lef = tmp_path / "one.lef"
    lef.write_text("MACRO inv_4\n  SIZE 2.76 BY 4.08 ;\nEND inv_4\n")
    with pytest.raises(BenchError, match=r"^buf_2 area: .* no SIZE of MACRO buf_2"):
        drive.areas(str(lef))
