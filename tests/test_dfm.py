# =============================================================================
# test_dfm.py  yield rule and double-cut check
# =============================================================================

import copy
import dataclasses
from pathlib import Path

import gdstk
import pytest
import yaml

from ipctune import dfm, layout
from ipctune.cdl import read_cdl, widths
from ipctune.cells import GENERATORS, inv
from ipctune.dfm import (DfmError, Report, check_gds, check_shapes, corner_cells, judge,
                         load_rules, read_rows)
from ipctune.sizes import cells as sized_cells, corners
from ipctune.tech import TECH_FILE, load_tech

REPO = Path(__file__).resolve().parents[1]
CASES = sorted((REPO / "tests" / "cases" / "dfm").glob("*.yaml"))
LIMIT_KEYS = {"rule", "value", "target", "under"}
SHAPE_KEYS = {"shapes", "findings", "singles"}
CORNER = "c2_1_n042_p042_xn042_xp042"


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def load_case(path):
    assert path.read_text().startswith("# "), f"{path.name} lacks its opening comment"
    case = yaml.safe_load(path.read_text())
    assert set(case) in (LIMIT_KEYS, SHAPE_KEYS), f"{path.name}: keys {sorted(case)}"
    return case


def shapes(rows):
    return [tuple(row) for row in rows]


def generate(base, sizing=None, name=None):
    generator, _ = GENERATORS[base]
    return generator(sizing or widths(REPO / "cells" / f"{base}.cdl"), name=name or base)


def rects_of(cell):
    return [(layer, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000) for layer, x0, y0, x1, y1 in cell.shapes()]


def write_gds(path, rects, name=None):
    layers = load_tech()["layers"]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name or path.stem)
    for layer, x0, y0, x1, y1 in rects:
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(path)
    return path


def li1_lines(*line_widths):
    return [("li1", 0.5 * k, 0.0, 0.5 * k + width, 1.0) for k, width in enumerate(line_widths)]


def run_main(capsys, *arguments):
    code = dfm.main([str(argument) for argument in arguments])
    out = capsys.readouterr().out
    return code, out.strip().splitlines()[-1], out


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("step:dfm    not built yet\n")
    return path


# -----------------------------------------------------------------------------
# Rule table
# -----------------------------------------------------------------------------

def test_rules_follow_tech_file(rules):
    table = yaml.safe_load(TECH_FILE.read_text())
    assert {target.layer: {key: getattr(target, key) for key in dfm.TARGET_KEYS}
            for target in rules.targets} == table["yield_rules"]
    assert [cut.layer for cut in rules.cuts] == list(table["cuts"])
    assert rules.endcap == table["frame"]["endcap"]


def drop_met1(table):
    del table["yield_rules"]["met1"]


def unit_in_width(table):
    table["yield_rules"]["poly"]["width"] = "0.18um"


def misspelt_key(table):
    table["yield_rules"]["li1"]["widht"] = table["yield_rules"]["li1"].pop("width")


def cut_without_layer(table):
    table["cuts"]["via"] = copy.deepcopy(table["cuts"]["mcon"])


def under_minimum(table):
    table["yield_rules"]["diff"]["space"] = 0.26


@pytest.mark.parametrize("edit, message", [
    (drop_met1,         "yield_rules lacks layer met1"),
    (unit_in_width,     "yield_rules.poly.width is not a number"),
    (misspelt_key,      "unknown rule widht in yield_rules.li1"),
    (cut_without_layer, "cuts.via names layer via, which the table has no GDS layer"),
    (under_minimum,     "sets space 0.26 against min_space 0.27"),
], ids=["no met1", "unit in number", "misspelt key", "cut without GDS layer", "target under minimum"])
def test_garbled_table(edit, message, tmp_path, pending, capsys):
    table = yaml.safe_load(TECH_FILE.read_text())
    edit(table)
    path = tmp_path / "ipc12t.yaml"
    path.write_text(yaml.safe_dump(table))
    with pytest.raises(DfmError, match=message) as caught:
        load_rules(source=path)
    assert str(path) in str(caught.value)

    gds = write_gds(tmp_path / "probe.gds", li1_lines(0.2))
    code, last, _ = run_main(capsys, gds, "--tech", path, "--pending", pending)
    assert (code, last) == (2, "DFM FAIL")


# -----------------------------------------------------------------------------
# Width and space at the target and 5 nm under it
# -----------------------------------------------------------------------------

LIMITS = [path for path in CASES if "under" in load_case(path)]
SHAPES = [path for path in CASES if "shapes" in load_case(path)]


def test_every_layer_has_cases():
    rules_found = {load_case(path)["rule"] for path in LIMITS}
    assert rules_found == {f"{layer}_{kind}" for layer in dfm.LAYERS for kind in ("width", "space")}
    assert len(LIMITS) + len(SHAPES) == len(CASES)


@pytest.mark.parametrize("path", LIMITS, ids=lambda path: path.stem)
def test_limit_case(path, rules):
    case = load_case(path)
    assert check_shapes(path.stem, shapes(case["target"]), rules).findings == []
    found = check_shapes(path.stem, shapes(case["under"]), rules).findings
    assert [finding.rule for finding in found] == [case["rule"]], found
    assert found[0].value == pytest.approx(case["value"], abs=0.001)
    assert found[0].unit == "um" and found[0].value < found[0].target


# -----------------------------------------------------------------------------
# Gates and cuts
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("path", SHAPES, ids=lambda path: path.stem)
def test_shape_case(path, rules):
    case = load_case(path)
    report = check_shapes(path.stem, shapes(case["shapes"]), rules)
    assert [(finding.rule, finding.value) for finding in report.findings] == [
        (entry["rule"], pytest.approx(entry["value"], abs=0.001)) for entry in case["findings"]], report.findings
    assert report.singles == case["singles"]


# A cell without the layer that a landing keeps off is still judged
@pytest.mark.parametrize("rects, singles, found", [
    ([("poly", 0.325, 1.645, 0.595, 1.975), ("licon", 0.375, 1.725, 0.545, 1.895),
      ("li1", 0.295, 1.71, 0.625, 1.91)], {"licon": 1, "mcon": 0}, []),
    ([("diff", 0.0, 0.705, 0.92, 1.295), ("li1", 0.36, 0.55, 0.56, 1.45),
      ("licon", 0.375, 0.915, 0.545, 1.085)], {"licon": 0, "mcon": 0}, ["licon_single"]),
], ids=["pad without diffusion", "contact without poly"])
def test_cut_without_keep_off_layer(rects, singles, found, rules):
    report = check_shapes("probe", rects, rules)
    assert [finding.rule for finding in report.findings] == found
    assert report.singles == singles


# Two li1 rectangles that overlap by 0.13 um square at a corner leave a
# diagonal neck of 0.184 um between their inner corners. Widths are taken
# across facing edges, so that the 0.015 um jogs of the gate lines are not
# read as necks, and no facing edges span this one.
@pytest.mark.xfail(strict=True, reason="listed miss miss:dfm_diagonal_neck: a width is measured "
                                       "across facing edges only, so a diagonal neck is not found")
def test_diagonal_neck(rules):
    report = check_shapes("probe", [("li1", 0.0, 0.0, 0.3, 1.0), ("li1", 0.17, 0.87, 0.47, 2.0)], rules)
    assert [(finding.rule, finding.value) for finding in report.findings] == [
        ("li1_width", pytest.approx(0.184, abs=0.001))]


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("line_widths", [(0.185, 0.19), (0.19, 0.185)])
def test_worst_in_either_order(line_widths, rules):
    rects = li1_lines(*line_widths)
    for order in (rects, rects[::-1]):
        report = check_shapes("probe", order, rules)
        count, least = report.worst()["li1_width"]
        assert count == 2 and least.value == pytest.approx(0.185)
        assert "li1_width 2 worst 0.185 um" in report.summary()

    findings = check_shapes("probe", rects, rules).findings
    for order in (findings, findings[::-1]):
        assert Report("probe", order, {}).worst()["li1_width"][1].value == pytest.approx(0.185)


# -----------------------------------------------------------------------------
# GDS input
# -----------------------------------------------------------------------------

def text_file(path):
    path.write_text("li1 0.0 0.0 0.2 1.0\n")


def zero_bytes(path):
    path.write_bytes(b"")


def empty_cell(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell(path.stem)
    library.write_gds(path)


def other_cell(path):
    write_gds(path, li1_lines(0.2), name="other")


@pytest.mark.parametrize("make", [text_file, zero_bytes, empty_cell, other_cell, None],
                         ids=["text file", "zero bytes", "empty cell", "other cell", "absent"])
def test_unreadable_gds(make, tmp_path, pending, capsys):
    path = tmp_path / "probe.gds"
    if make:
        make(path)
    with pytest.raises(DfmError) as caught:
        check_gds(path)
    assert str(path) in str(caught.value)

    code, last, _ = run_main(capsys, path, "--pending", pending)
    assert (code, last) == (2, "DFM FAIL")


def test_named_cell_missing(tmp_path):
    path = write_gds(tmp_path / "probe.gds", li1_lines(0.2))
    with pytest.raises(DfmError, match="no cell named inv_1") as caught:
        check_gds(path, cell_name="inv_1")
    assert str(path) in str(caught.value)


# -----------------------------------------------------------------------------
# Real cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(GENERATORS))
def test_real_cell_clean(name, rules, tmp_path, pending, capsys):
    report = check_shapes(name, rects_of(generate(name)), rules)
    assert report.findings == [], report.summary()

    path = layout.write_gds(generate(name), tmp_path / f"{name}.gds")
    assert check_gds(path).findings == []
    code, last, _ = run_main(capsys, path, "--pending", pending)
    assert (code, last) == (0, "DFM PASS")


def test_real_cells_cover_library():
    assert list(GENERATORS) == ["tap", "fill", "inv_1", "inv_4", "buf_2", "tie", "c2_1", "c2_2", "mutex_1"]


# inv_4 caps its pfet contacts at two cuts to keep pin A's second met1 track.
# A 1.00 um node has room for three, so two must pass, and the single cut left
# once the upper cuts are removed from a copy of the shapes must be reported.
def test_inv_4_two_cut_pfet_contacts(rules):
    sizing = {device: 0.55 if device.startswith("MN") else 1.00 for device in inv.DEVICES_4}
    rects = rects_of(generate("inv_4", sizing))
    report = check_shapes("inv_4", rects, rules)
    assert report.findings == [], report.summary()

    upper = [rect for rect in rects if rect[0] == "licon" and 2.875 < (rect[2] + rect[4]) / 2 < 3.375]
    assert len(upper) == 5
    found = check_shapes("inv_4", [rect for rect in rects if rect not in upper], rules).findings
    assert [(finding.rule, finding.x, finding.y) for finding in found] == [
        ("licon_single", pytest.approx(x), pytest.approx(2.705)) for x in (0.46, 0.92, 1.38, 1.84, 2.30)]


@pytest.mark.parametrize("base, name, sizing", [
    pytest.param(base, name, sizing, id=name) for base in sized_cells()
    for name, sizing in corners(base, read_cdl(REPO / "cells" / f"{base}.cdl"))])
def test_range_corner_clean(base, name, sizing, rules):
    report = check_shapes(name, rects_of(generate(base, sizing, name)), rules)
    assert report.findings == [], report.summary()


def test_pad_to_jogged_line(rules):
    # c2_1 places an xb gate pad at half-site position 13 (row M1), and the
    # poly line to the X gate runs through field one pitch to its right,
    # jogged away from the pad. In nm:
    #   pad half width          270 / 2                         = 135
    #   jog of the field line   LINE_HALF - GATE_HALF = 90 - 75 = 15
    #   inner edge of the line  LINE_HALF - jog = GATE_HALF     = 75 from its centre
    #   space                   SITE - 135 - 75 = 460 - 210     = 250
    # The space sits exactly on the 0.25 um target, so the target is raised to
    # 0.26 um in a copy of the rules to have it reported.
    cell = generate("c2_1")
    pad_half = 270 // 2
    jog = layout.LINE_HALF - layout.GATE_HALF
    inner = layout.LINE_HALF - jog
    space = layout.SITE - pad_half - inner
    x, y = min((x, y) for x, y in cell.gate_rows if x == 13 * layout.HALF)
    gap_x = (x + pad_half + space / 2) / 1000

    raised = tuple(dataclasses.replace(target, space=0.26) if target.layer == "poly" else target
                   for target in rules.targets)
    report = check_shapes("c2_1", rects_of(cell), dataclasses.replace(rules, targets=raised))
    found = [finding for finding in report.findings if finding.rule == "poly_space"
             and abs(finding.x - gap_x) < 0.001 and abs(finding.y - y / 1000) < 0.001]
    assert len(found) == 1, report.findings
    assert found[0].value == pytest.approx(space / 1000, abs=0.001)


# -----------------------------------------------------------------------------
# Pending rows and verdicts
# -----------------------------------------------------------------------------

REASON = "li1 strap narrowed beside the pin column"
CUT_REASON = "the node leaves room for one cut only beside the strap"
NODE = shapes(load_case(REPO / "tests" / "cases" / "dfm" / "licon_node_room.yaml")["shapes"])


@pytest.mark.parametrize("cells, rows, verdict", [
    ({"probe": li1_lines(0.2)},
     [], "PASS"),
    ({"probe": li1_lines(0.195)},
     [f"dfm:probe:li1_width     1 finding, worst 0.195 um; {REASON}"], "OPEN"),
    ({"probe": li1_lines(0.195)},
     [], "FAIL"),
    ({"probe": li1_lines(0.195, 0.195)},
     [f"dfm:probe:li1_width     1 finding, worst 0.195 um; {REASON}"], "FAIL"),
    ({"probe": li1_lines(0.19)},
     [f"dfm:probe:li1_width     1 finding, worst 0.195 um; {REASON}"], "FAIL"),
    ({"probe": li1_lines(0.2)},
     [f"dfm:probe:li1_width     1 finding, worst 0.195 um; {REASON}"], "FAIL"),
    ({"probe": li1_lines(0.195)},
     [f"dfm:probe:li1_width     1 finding, worst 0.195 um; {REASON}",
      f"dfm:inv_1:li1_width     1 finding, worst 0.195 um; {REASON}"], "FAIL"),
    ({CORNER: li1_lines(0.195)},
     [f"dfm:c2_1:li1_width      1 finding, worst 0.195 um; {REASON}"], "OPEN"),
    ({CORNER: li1_lines(0.195)},
     [f"dfm:{CORNER}:li1_width 1 finding, worst 0.195 um; {REASON}"], "FAIL"),
    ({"probe": NODE},
     [f"dfm:probe:licon_single  1 finding, worst 1 cut; {CUT_REASON}"], "OPEN"),
], ids=["clean", "listed", "unlisted", "count over row", "worse than row", "row without finding",
        "row of unchecked cell", "corner under its cell", "corner under its own name", "cut listed"])
def test_verdict(cells, rows, verdict, rules, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("\n".join(["ipc:spec:c2_energy_ratio  not met yet", *rows, ""]))

    reports = [check_shapes(name, rects, rules) for name, rects in cells.items()]
    found, problems = judge(reports, read_rows(pending), corner_cells(list(cells), load_tech()))
    assert found == verdict, problems
    assert bool(problems) == (verdict == "FAIL")

    paths = [write_gds(tmp_path / f"{name}.gds", rects) for name, rects in cells.items()]
    code, last, out = run_main(capsys, *paths, "--pending", pending)
    assert (code, last) == (int(verdict == "FAIL"), f"DFM {verdict}"), out
    assert out.count("fail: ") == len(problems)


@pytest.mark.parametrize("rows, message", [
    (["dfm:probe:li1_width  one finding, worst 0.195 um; " + REASON], "dfm row is not"),
    (["dfm:probe:li1_width  1 finding, worst 0.195um; " + REASON], "dfm row is not"),
    (["dfm:probe:li1_width  1 finding, worst 0.195 um"], "dfm row is not"),
    (["dfm:probe:li1_width"], "dfm row is not"),
    (["dfm:probe li1_width  1 finding, worst 0.195 um; " + REASON], "dfm row is not"),
    (["dfm:probe:li1_width  1 finding, worst 0.195 um; " + REASON] * 2, "second row for dfm:probe:li1_width"),
    (["dfm:probe:li1_width  1 finding, worst 1 cut; " + REASON], "gives its worst value in cut, not um"),
    (["dfm:probe:licon_single  1 finding, worst 1 um; " + REASON], "gives its worst value in um, not cut"),
    (["dfm:probe:licon_landing  1 finding, worst 0 cut; " + REASON], "not a rule that a row can hold open"),
    (["  dfm:probe:li1_width  1 finding, worst 0.195 um; " + REASON], "dfm row is not"),
    (["DFM:probe:li1_width  1 finding, worst 0.195 um; " + REASON], "dfm row is not"),
], ids=["count in words", "unit joined", "no reason", "no text", "key split", "repeated",
        "width in cuts", "cut in um", "landing", "indented", "capitals"])
def test_garbled_row(rows, message, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("\n".join(["step:dfm  not built yet", *rows, ""]))
    with pytest.raises(DfmError, match=message) as caught:
        read_rows(pending)
    assert str(pending) in str(caught.value)

    gds = write_gds(tmp_path / "probe.gds", li1_lines(0.195))
    code, last, _ = run_main(capsys, gds, "--pending", pending)
    assert (code, last) == (2, "DFM FAIL")


def test_other_rows_ignored(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("step:dfm  not built yet\nfault:single_contact  caught by make dfm\n\n# dfm:probe\n")
    assert read_rows(pending) == {}


# -----------------------------------------------------------------------------
# Range corners
# -----------------------------------------------------------------------------

def test_corner_cells():
    tech = load_tech()
    expected = {name: base for base in sized_cells()
                for name, _ in corners(base, read_cdl(REPO / "cells" / f"{base}.cdl"))}
    assert expected[CORNER] == "c2_1" and expected["inv_1_n055_p100"] == "inv_1"
    others = ["c2_1", "inv_1", "tap", "c2_1_n042_p042", "inv_1_p100_n055", "inv_2_n055_p100", "nokit"]
    assert corner_cells(list(expected) + others, tech) == expected
