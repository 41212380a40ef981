# =============================================================================
# test_block.py  placement figures, taps and disabled arcs of pipe4_arb2
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import patched_copy

from ipctune.block import BlockError, flow, placement, stream, timing
from ipctune.block.placement import Component, Placement, Row

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
LEFS  = {cell: ROOT / "lef" / f"{cell}.lef" for cell in ("tap", "fill", "inv_1", "c2_1")}
SDC   = ROOT / "block" / "pipe4_arb2.sdc"
LIB   = ROOT / "lib" / "ipc12t_tt_025C_1v80.lib"
SITE  = 0.46
ROW_H = 4.08


@pytest.fixture(scope="module")
def sizes():
    return placement.macro_sizes(LEFS)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """The LEF and GDS of make cells, or of every cell generated here when
    build/ lacks one, as on a fresh clone."""
    built = [*flow.lef_files(flow.VIEWS)[1:],
             *(flow.VIEWS / "gds" / f"{cell}.gds" for cell in flow.CELLS)]
    if all(path.is_file() for path in built):
        return flow.VIEWS
    folder = tmp_path_factory.mktemp("views")
    for command in (["cells", *flow.CELLS], ["tech"]):
        result = subprocess.run([sys.executable, "-m", "ipctune", *command, "--out", str(folder)],
                                capture_output=True, text=True, cwd=ROOT)
        if result.returncode != 0:
            pytest.fail(f"ipctune {command[0]} exited with {result.returncode}\n"
                        f"{result.stderr[-2000:]}")
    return folder


@pytest.fixture(scope="module")
def routed(tmp_path_factory, views):
    """pipe4_arb2 placed and routed by OpenROAD in a folder of its own."""
    out = tmp_path_factory.mktemp("block")
    steps = flow.place_and_route(out, threads=1, views=views)
    return out, steps


# -----------------------------------------------------------------------------
# DEF figures against a hand calculation
# -----------------------------------------------------------------------------

def test_small_def_figures(sizes):
    figures = placement.figures(placement.read_def(CASES / "small.def"), sizes)

    # Two rows of 20 sites, tap 1 site, inv_1 3 sites and c2_1 9 sites
    core = 2 * 20 * SITE * ROW_H
    logic = (3 + 9) * SITE * ROW_H
    assert figures["die_area_um2"] == pytest.approx(20.0 * 16.32)
    assert figures["core_area_um2"] == pytest.approx(core)
    assert figures["cell_area_um2"] == pytest.approx(logic)
    assert figures["utilisation_pct"] == pytest.approx(100 * (logic + SITE * ROW_H) / core)
    assert figures["utilisation_pct"] == pytest.approx(32.5)
    assert figures["cells"] == {"c2_1": 1, "fill": 1, "inv_1": 1, "tap": 1}

    # met1: 2.53 um, then 1.0 um across and 1.0 um up; met2: 4.08 um
    assert figures["wire_um_by_layer"] == pytest.approx({"met1": 4.53, "met2": 4.08})
    assert figures["wire_um"] == pytest.approx(8.61)


def test_small_def_tap_on_one_well_only(sizes):
    # c2 sits in the flipped row: its n-well is shared with the tap's row,
    # its p-well with the empty row above.
    distances = placement.tap_distances(placement.read_def(CASES / "small.def"), sizes)
    found = {(name, well): distance for name, well, distance in distances}
    assert found[("inv0", "nwell")] == pytest.approx(2.30)
    assert found[("c2", "nwell")] == pytest.approx(5.52)
    assert found[("c2", "pwell")] == float("inf")
    with pytest.raises(BlockError, match="c2 pwell"):
        placement.check_taps(distances)


def test_unplaced_component_fails():
    with pytest.raises(BlockError, match="unplaced or unparsed component"):
        placement.read_def(CASES / "unplaced_component.def")


def test_missing_nets_section_fails():
    with pytest.raises(BlockError, match="no NETS section"):
        placement.read_def(CASES / "no_nets.def")


def test_missing_def_fails(tmp_path):
    with pytest.raises(BlockError, match="DEF is missing"):
        placement.read_def(tmp_path / "none.def")


def test_cell_without_lef_fails():
    with pytest.raises(BlockError, match="no LEF size for c2_1"):
        placement.figures(placement.read_def(CASES / "small.def"),
                          placement.macro_sizes({cell: LEFS[cell] for cell in ("tap", "fill", "inv_1")}))


def test_lef_without_the_cell_fails():
    with pytest.raises(BlockError, match="no SIZE of MACRO c2_1"):
        placement.macro_sizes({"c2_1": LEFS["inv_1"]})


def test_missing_lef_fails(tmp_path):
    with pytest.raises(BlockError, match="LEF is missing"):
        placement.macro_sizes({"c2_1": tmp_path / "c2_1.lef"})


# -----------------------------------------------------------------------------
# Tap distance
# -----------------------------------------------------------------------------

def one_row(*cells):
    """A tap at the row's start and inv_1 cells at the given centres."""
    parts = [Component("tap0", "tap", 0.0, 0.0, "N")]
    for number, centre in enumerate(cells):
        parts.append(Component(f"inv{number}", "inv_1", SITE / 2 + centre - 0.69, 0.0, "N"))
    return Placement(die=(0, 0, 40, ROW_H), rows=[Row("ROW_0", 0.0, 0.0, "N", 80, SITE)],
                     components=parts)


def test_tap_distance_at_the_limit_passes(sizes):
    worst = placement.check_taps(placement.tap_distances(one_row(15.0), sizes))
    assert worst[2] == pytest.approx(15.0)


def test_tap_distance_just_past_the_limit_fails(sizes):
    with pytest.raises(BlockError, match="inv0 nwell 15.005 um"):
        placement.check_taps(placement.tap_distances(one_row(15.005), sizes))


@pytest.mark.parametrize("centres", [(3.0, 9.0), (9.0, 3.0)])
def test_worst_tap_distance_in_both_orders(sizes, centres):
    name, _, distance = placement.check_taps(placement.tap_distances(one_row(*centres), sizes))
    assert distance == pytest.approx(9.0)
    assert name == f"inv{centres.index(9.0)}"


def test_flipped_row_reaches_taps_of_both_neighbours(sizes):
    # Rows start 0.03 um up, where y + 4.08 differs from the next row's y in
    # its last bit. The flipped middle row has no tap of its own.
    rows = [Row(f"ROW_{index}", 0.0, (30 + index * 4080) / 1000, orient, 40, SITE)
            for index, orient in enumerate(("N", "FS", "N"))]
    parts = [Component("tap0", "tap", 0.0, rows[0].y, "N"),
             Component("tap2", "tap", 4.6, rows[2].y, "N"),
             Component("inv0", "inv_1", 9.2, rows[1].y, "FS")]
    distances = placement.tap_distances(Placement((0, 0, 20, 12.27), rows, parts), sizes)
    found = {well: distance for _, well, distance in distances}
    assert found["nwell"] == pytest.approx(9.2 + 0.69 - 0.23)
    assert found["pwell"] == pytest.approx(9.2 + 0.69 - 4.83)


def test_no_cell_to_judge_fails():
    with pytest.raises(BlockError, match="no placed cell"):
        placement.check_taps([])


# -----------------------------------------------------------------------------
# Disabled arcs
# -----------------------------------------------------------------------------

def test_sdc_arcs_are_read():
    assert timing.sdc_arcs(SDC) == {("stage1", "B", "Y"), ("stage2", "B", "Y"),
                                    ("stage3", "B", "Y")}


def test_sdc_arc_in_another_form_fails(tmp_path):
    sdc = tmp_path / "other.sdc"
    sdc.write_text("set_disable_timing [get_cells stage1]\n")
    with pytest.raises(BlockError, match="other.sdc:1"):
        timing.sdc_arcs(sdc)


def test_sdc_without_arcs_fails(tmp_path):
    sdc = tmp_path / "empty.sdc"
    sdc.write_text("# nothing\n")
    with pytest.raises(BlockError, match="no set_disable_timing"):
        timing.sdc_arcs(sdc)


def test_garbled_report_fails():
    text = f"{timing.BEGIN}\nstage1 B Y when: A constraint, loop\nstage1 B\n{timing.END}\n"
    with pytest.raises(BlockError, match="unparsed line"):
        timing.parse_edges(text)


def test_unfinished_report_fails():
    with pytest.raises(BlockError, match="did not complete"):
        timing.parse_edges(f"{timing.BEGIN}\nstage1 B Y when: A constraint, loop\n")


def test_edge_disabled_for_another_reason_fails():
    arcs = {("stage1", "B", "Y")}
    edges = {("stage1", "B", "Y"): {"constraint", "loop"}, ("ack4", "A", "Y"): {"constant"}}
    with pytest.raises(BlockError, match="ack4 A Y: disabled \\(constant\\) but not in the SDC"):
        timing.check(edges, arcs)


def test_wire_edge_of_a_constant_is_read():
    text = (f"{timing.BEGIN}\nstage1 B Y when: !A constraint, loop\n"
            f"ident/HI id[0] constant id[0]=1 HI=1\n{timing.END}\n")
    assert timing.parse_edges(text) == {("stage1", "B", "Y"): {"constraint", "loop"},
                                        ("ident/HI", "id[0]"): {"constant"}}


def test_constant_wires_of_a_tie_pass():
    arcs = {("stage1", "B", "Y")}
    edges = {("stage1", "B", "Y"): {"constraint", "loop"}, ("ident/HI", "id[0]"): {"constant"},
             ("ident/LO", "id[1]"): {"constant"}}
    timing.check(edges, arcs, {"ident"})


@pytest.mark.parametrize("edge, reasons", [
    (("send0/X", "out_req[0]"), {"constant"}),
    (("ident/HI", "id[0]"),     {"constant", "loop"}),
    (("ident", "HI", "id"),     {"constant"}),
])
def test_other_constant_edges_fail(edge, reasons):
    edges = {("stage1", "B", "Y"): {"constraint", "loop"}, edge: reasons}
    message = f"{' '.join(edge)}: disabled ({', '.join(sorted(reasons))}) but not in the SDC"
    with pytest.raises(BlockError, match=re.escape(message)):
        timing.check(edges, {("stage1", "B", "Y")}, {"ident"})


def test_cell_missing_from_the_liberty_fails(tmp_path):
    netlist = tmp_path / "pipe4_arb2.v"
    netlist.write_text("module pipe4_arb2 (a, y);\n  input a;\n  output y;\n"
                       "  nocell u (.A (a), .Y (y));\nendmodule\n")
    sdc = tmp_path / "empty.sdc"
    sdc.write_text("# nothing\n")
    with pytest.raises(BlockError, match=f"{LIB.name} has no cell nocell"):
        timing.run_sta(netlist, sdc, LIB, tmp_path / "sta")


def test_missing_tie_list_fails():
    with pytest.raises(BlockError, match="the list of tie cells did not complete"):
        timing.parse_ties(f"{timing.BEGIN}\n{timing.END}\n{timing.TIES_BEGIN}\nident\n")


def test_routed_netlist_shows_exactly_the_sdc_arcs(routed, tmp_path):
    out, _ = routed
    arcs = timing.check_block(out / "pipe4_arb2_routed.v", SDC, LIB, tmp_path)
    assert len(arcs) == 3
    text = (tmp_path / "disabled_edges.log").read_text()
    assert timing.parse_ties(text) == {"ident"}
    assert {edge for edge in timing.parse_edges(text) if len(edge) == 2} == \
        {("ident/HI", "id[0]"), ("ident/LO", "id[1]")}


def test_routed_netlist_with_one_arc_left_out_fails(routed, tmp_path):
    out, _ = routed
    sdc = patched_copy(SDC, CASES / "sdc_one_arc_left_out.patch", tmp_path / "sdc")
    with pytest.raises(BlockError, match="stage3 B Y: disabled \\(loop\\) but not in the SDC"):
        timing.check_block(out / "pipe4_arb2_routed.v", sdc, LIB, tmp_path / "sta")


def test_missing_liberty_fails(routed, tmp_path):
    out, _ = routed
    with pytest.raises(BlockError, match="missing"):
        timing.check_block(out / "pipe4_arb2_routed.v", SDC, tmp_path / "none.lib", tmp_path)


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def test_routed_block_uses_every_row_cell(routed, views):
    out, steps = routed
    assert [name for name, _ in steps][-1] == "write"
    sizes = placement.macro_sizes(flow.cell_lefs(views))
    placed = placement.read_def(out / "pipe4_arb2.def")
    cells = placement.figures(placed, sizes)["cells"]
    assert set(cells) == set(flow.CELLS)
    assert {cell: count for cell, count in cells.items() if cell not in ("tap", "fill")} == {
        "c2_1": 6, "c2_2": 1, "inv_1": 4, "inv_4": 1, "buf_2": 4, "tie": 1, "mutex_1": 1}
    assert cells["tap"] >= 5
    placement.check_taps(placement.tap_distances(placed, sizes))


def test_failed_openroad_step_is_named(views, tmp_path):
    script = patched_copy(flow.SCRIPT, CASES / "pnr_die_too_small.patch", tmp_path / "script")
    with pytest.raises(BlockError, match="step [a-z_]+ failed"):
        flow.place_and_route(tmp_path / "out", threads=1, script=script, views=views)


def test_missing_cell_lef_is_named(tmp_path):
    site = re.escape(str(tmp_path / "lef" / "ipc12t_site.lef"))
    with pytest.raises(BlockError, match=f"LEF is missing .*{site}"):
        flow.place_and_route(tmp_path / "out", threads=1, views=tmp_path)


def test_stream_without_cell_gds_fails(routed, views, tmp_path):
    out, _ = routed
    gds = [tmp_path / f"{cell}.gds" for cell in flow.CELLS]
    with pytest.raises(BlockError, match="cell GDS is missing"):
        stream.stream(out / "pipe4_arb2.def", flow.lef_files(views), gds, tmp_path / "block.gds")


def test_stream_without_one_cell_fails(routed, views, tmp_path):
    out, _ = routed
    gds = []
    for cell in flow.CELLS:
        if cell == "mutex_1":
            continue
        layout = kdb.Layout()
        layout.create_cell(cell).shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 460, 4080))
        gds.append(tmp_path / f"{cell}.gds")
        layout.write(str(gds[-1]))
    with pytest.raises(BlockError, match="no GDS for mutex_1"):
        stream.stream(out / "pipe4_arb2.def", flow.lef_files(views), gds, tmp_path / "block.gds")
