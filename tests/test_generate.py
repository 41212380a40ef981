# ============================================================================
# test_generate.py  generators read sizes from the CDL and refuse bad input
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ipctune.tech import load_tech

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def generate(cell, cdl_folder, out):
    command = [sys.executable, "-m", "ipctune", "cells", cell, "--cdl", str(cdl_folder), "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def generate_case(tmp_path, cell, case):
    cdl_folder = tmp_path / "cdl"
    cdl_folder.mkdir()
    if case:
        shutil.copy(CASES / case, cdl_folder / f"{cell}.cdl")
    return generate(cell, cdl_folder, tmp_path / "build")


@pytest.mark.parametrize("cell", ["c2_1", "inv_4", "buf_2", "tie", "c2_2"])
def test_committed_cells_generate(tmp_path, cell):
    result = generate(cell, ROOT / "cells", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gds" / f"{cell}.gds").is_file()
    assert (tmp_path / "lef" / f"{cell}.lef").read_text().startswith(f"# {cell}.lef written by ipctune.views")


@pytest.mark.parametrize("cell, case", [
    ("inv_1", "cdl/width_under_bound.cdl"),
    ("inv_1", "cdl/unknown_model.cdl"),
    ("inv_1", "cdl/non_numeric_width.cdl"),
    ("inv_1", "cdl/unknown_card.cdl"),
    ("inv_1", "generate/inv_1_unknown_device.cdl"),
    ("inv_1", "generate/inv_1_over_template.cdl"),
    ("c2_1", "generate/c2_1_unequal_neighbours.cdl"),
    ("mutex_1", "generate/mutex_1_wide_pfets.cdl"),
    ("mutex_1", "generate/mutex_1_unequal_strips.cdl"),
    ("inv_1", None),
    ("inv_4", "generate/inv_4_wide_pfets.cdl"),
    ("inv_4", "generate/inv_4_unequal_fingers.cdl"),
    ("buf_2", "generate/buf_2_wide_input.cdl"),
    ("tie", "generate/tie_wide_nfet.cdl"),
], ids=["width under bound", "unknown model", "garbled width", "garbled card", "unknown device",
        "over the template", "unequal neighbours", "mutex rows", "mutex strips", "missing CDL",
        "inv_4 wide pfets", "inv_4 unequal fingers", "buf_2 wide input", "tie gate pads"])
def test_bad_input_writes_nothing(tmp_path, cell, case):
    result = generate_case(tmp_path, cell, case)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ")
    out = tmp_path / "build"
    assert not list(out.rglob("*.gds")) and not list(out.rglob("*.lef"))


def test_width_at_range_bound(tmp_path):
    result = generate_case(tmp_path, "inv_1", "generate/inv_1_widest_nfet.cdl")
    assert result.returncode == 0, result.stderr


def test_mutex_at_range_bound(tmp_path):
    result = generate_case(tmp_path, "mutex_1", "generate/mutex_1_widest_pfets.cdl")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case, message", [
    ("generate/mutex_1_wide_pfets.cdl", "MP_R1 is 0.855 um, over the p range 0.42 to 0.85 um"),
    ("generate/mutex_1_unequal_strips.cdl", "one width"),
])
def test_mutex_refusal_names_the_bound(tmp_path, case, message):
    result = generate_case(tmp_path, "mutex_1", case)
    assert message in result.stderr


@pytest.mark.parametrize("cell, case, message", [
    ("inv_4", "generate/inv_4_wide_pfets.cdl", "MP1 is 1.01 um, over the p range 0.42 to 1.00 um"),
    ("inv_4", "generate/inv_4_unequal_fingers.cdl",
     "MN1 is 0.42 um and MN3 0.425 um, but group n keeps one width"),
    ("buf_2", "generate/buf_2_wide_input.cdl", "MN_A is 0.56 um, over the an range 0.42 to 0.55 um"),
    ("tie", "generate/tie_wide_nfet.cdl",
     "the strips leave 0.575 um between the gate contacts, which need 0.580 um"),
], ids=["inv_4 wide pfets", "inv_4 unequal fingers", "buf_2 wide input", "tie gate pads"])
def test_refusal_names_the_bound(tmp_path, cell, case, message):
    result = generate_case(tmp_path, cell, case)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("cell, case", [
    ("inv_4", "generate/inv_4_widest.cdl"),
    ("buf_2", "generate/buf_2_widest_input.cdl"),
    ("tie", "generate/tie_widest_nfet.cdl"),
], ids=["inv_4 widest", "buf_2 widest input", "tie widest nfet"])
def test_sizing_at_bound_draws(tmp_path, cell, case):
    result = generate_case(tmp_path, cell, case)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "gds" / f"{cell}.gds").is_file()


def channel_heights(path):
    layers = load_tech()["layers"]
    top = gdstk.read_gds(str(path)).top_level()[0]
    poly = [p for p in top.polygons if [p.layer, p.datatype] == list(layers["poly"])]
    diff = [p for p in top.polygons if [p.layer, p.datatype] == list(layers["diff"])]
    heights = {}
    for channel in gdstk.boolean(poly, diff, "and"):
        (x0, y0), (x1, y1) = channel.bounding_box()
        heights.setdefault(round((x0 + x1) / 2, 3), set()).add(round(y1 - y0, 3))
    return heights


def test_buf_2_input_narrower_than_output(tmp_path):
    result = generate_case(tmp_path, "buf_2", "generate/buf_2_narrow_input.cdl")
    assert result.returncode == 0, result.stderr
    heights = channel_heights(tmp_path / "build" / "gds" / "buf_2.gds")
    assert heights == {0.69: {0.42}, 1.61: {0.55, 1.0}, 2.07: {0.55, 1.0}}


def test_width_follows_cdl(tmp_path):
    result = generate_case(tmp_path, "c2_1", "generate/c2_1_narrow_inverter.cdl")
    assert result.returncode == 0, result.stderr

    library = gdstk.read_gds(str(tmp_path / "build" / "gds" / "c2_1.gds"))
    heights = {}
    for site in (1, 7):
        gate_x = 0.23 + 0.46 * site
        heights[site] = set()
        for polygon in library.top_level()[0].polygons:
            if (polygon.layer, polygon.datatype) != (65, 20):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 < gate_x < x1 and y0 > 2.0:
                heights[site].add(round(y1 - y0, 3))
    assert heights == {1: {0.84}, 7: {0.6}}


# The generators keep their own limits behind the technology file's ranges.
# The tie has no range, so the room for its two gate pads is its only limit.
@pytest.mark.parametrize("cell, width, message", [
    ("inv_1", {"MN": 0.83, "MP": 0.84}, None),
    ("inv_1", {"MN": 0.835, "MP": 0.84}, "over the template's 0.83 um"),
    ("mutex_1", {"n": 0.42, "p": 0.855}, None),
    ("mutex_1", {"n": 0.42, "p": 0.86}, "which need 0.800 um"),
    ("c2_1", {"n": 0.42, "p": 0.855}, None),
    ("c2_1", {"n": 0.42, "p": 0.86}, "which need 0.800 um"),
    ("inv_4", {"n": 0.55, "p": 1.145}, None),
    ("inv_4", {"n": 0.55, "p": 1.15}, "no row for the gate contact"),
    ("inv_4", {"n": 0.42, "p": 0.84, "MN2": 0.425}, "share a diffusion node"),
    ("inv_4", {"n": 0.42, "p": 0.84, "MP4": 0.835}, "share a diffusion node"),
    ("tie", {"MP_HI": 0.84, "MN_LO": 0.595}, None),
    ("tie", {"MP_HI": 0.84, "MN_LO": 0.60}, "leave 0.575 um between the gate contacts, which need 0.580 um"),
    ("tie", {"MP_HI": 1.075, "MN_LO": 0.42}, None),
    ("tie", {"MP_HI": 1.08, "MN_LO": 0.42}, "leave 0.575 um between the gate contacts, which need 0.580 um"),
    ("c2_2", {"n": 0.42, "p": 0.855}, None),
    ("c2_2", {"n": 0.42, "p": 0.86}, "which need 0.800 um"),
    ("c2_2", {"n": 0.425, "p": 0.84}, None),
    ("c2_2", {"n": 0.42, "p": 0.84, "MN_X2": 0.425}, "share a diffusion node"),
    ("c2_2", {"n": 0.42, "p": 0.84, "MN_X1": 0.425}, "share a diffusion node"),
])
def test_generator_limits(cell, width, message):
    from ipctune.cells import GENERATORS
    from ipctune.layout import GenerateError
    generator, devices = GENERATORS[cell]
    widths = {device: width.get(device, width.get(device[1].lower())) for device in devices}
    if message is None:
        generator(widths)
    else:
        with pytest.raises(GenerateError, match=message):
            generator(widths)


def antenna(lef_text, pin):
    block = lef_text.split(f"  PIN {pin}\n", 1)[1].split(f"  END {pin}\n", 1)[0]
    return {line.split()[0]: float(line.split()[1]) for line in block.splitlines() if "ANTENNA" in line}


def test_antenna_areas_by_hand(tmp_path):
    result = generate("c2_1", ROOT / "cells", tmp_path)
    assert result.returncode == 0, result.stderr
    lef = (tmp_path / "lef" / "c2_1.lef").read_text()

    # A gates two nfets of 0.42 um and two pfets of 0.57 um, all 0.15 um long
    assert antenna(lef, "A") == {"ANTENNAGATEAREA": pytest.approx((2 * 0.42 + 2 * 0.57) * 0.15, abs=1e-4)}

    # Y's drains run 0.30 um from gate X's edge to the strip's end, in both strips
    # (output inverter of 0.46 and 0.72 um)
    assert antenna(lef, "Y") == {"ANTENNADIFFAREA": pytest.approx(0.30 * (0.46 + 0.72), abs=1e-4)}


def test_mutex_pins_by_hand(tmp_path):
    result = generate("mutex_1", ROOT / "cells", tmp_path)
    assert result.returncode == 0, result.stderr
    lef = (tmp_path / "lef" / "mutex_1.lef").read_text()

    # pins in the order of the schematic's ports, grants as outputs
    pins = [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")]
    assert pins == ["R1", "R2", "G1", "G2", "VGND", "VPWR"]
    block = lef.split("  PIN G1\n", 1)[1].split("  END G1\n", 1)[0]
    assert "DIRECTION OUTPUT" in block

    # R1 gates one nfet of 0.44 um and one pfet of 0.81 um
    assert antenna(lef, "R1") == {"ANTENNAGATEAREA": pytest.approx((0.44 + 0.81) * 0.15, abs=1e-4)}

    # G1's nfet drain lies 0.31 um between two gates, its pfet drain 0.30 um
    # from a gate's edge to the strip's end
    assert antenna(lef, "G1") == {"ANTENNADIFFAREA": pytest.approx(0.31 * 0.44 + 0.30 * 0.81, abs=1e-4)}


# ----------------------------------------------------------------------------
# Gate lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["inv_1", "c2_1", "mutex_1", "inv_4", "buf_2", "tie", "c2_2"])
def test_gate_length_over_diffusion(name):
    from ipctune.cdl import widths
    from ipctune.cells import GENERATORS
    generator, _ = GENERATORS[name]
    cell = generator(widths(ROOT / "cells" / f"{name}.cdl"), name=name)
    rects = cell.shapes()
    poly = [gdstk.rectangle(r[1:3], r[3:5]) for r in rects if r[0] == "poly"]
    diff = [gdstk.rectangle(r[1:3], r[3:5]) for r in rects if r[0] == "diff"]
    channels = gdstk.boolean(poly, diff, "and")
    assert channels
    for channel in channels:
        (x0, _), (x1, _) = channel.bounding_box()
        assert x1 - x0 == pytest.approx(150), channel.points


def test_line_between_pads_refused(monkeypatch):
    from ipctune.cdl import widths
    from ipctune.cells import mutex
    from ipctune.layout import GenerateError

    # g2b contacted in one row on both sides of the G1 gate line
    monkeypatch.setitem(mutex.ROUTES, "g2b", ("li 24N 24P", "li 20M3 24M3", "li 20M2 20P", "li 5M2 20M2",
                                              "ct 5M2", "ct 9M2", "po 5N 5P", "po 9N 9P"))
    with pytest.raises(GenerateError, match="x = 1.61 um has gate pads on both sides"):
        mutex.mutex_1(widths(ROOT / "cells" / "mutex_1.cdl"))


# ----------------------------------------------------------------------------
# Diffusion contact cuts
# ----------------------------------------------------------------------------

def contact_cuts(cell, kind):
    (low, high), = [span for strip_kind, span in cell.strips if strip_kind == kind]
    counts = {}
    for layer, x0, y0, x1, y1 in cell.shapes():
        if layer == "licon" and low <= y0 and y1 <= high:
            x = (x0 + x1) // 2
            counts[x] = counts.get(x, 0) + 1
    return counts


@pytest.mark.parametrize("cuts, count", [(None, 3), (3, 3), (2, 2), (1, 1)])
def test_contact_cuts_capped(cuts, count):
    from ipctune.layout import Cell, boundary
    cell = Cell("probe", 3)
    cell.strip("p", 1, ["VPWR", "Y"], [1.00], cuts=cuts)
    assert contact_cuts(cell, "p") == {boundary(1): count, boundary(2): count}


def test_inv_4_pfet_contacts_keep_two_cuts():
    from ipctune.cells import inv
    from ipctune.layout import boundary
    cell = inv.inv_4({device: 0.55 if device.startswith("MN") else 1.00 for device in inv.DEVICES_4})
    assert contact_cuts(cell, "p") == {boundary(k): 2 for k in range(1, 6)}
    assert contact_cuts(cell, "n") == {boundary(k): 1 for k in range(1, 6)}
