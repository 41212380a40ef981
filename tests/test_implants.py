# =============================================================================
# test_implants.py  implant enclosure check on hand-made and generated shapes
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ipctune import implants, layout
from ipctune.cells import inv
from ipctune.frame import FrameError, check_gds as frame_check, load_tech, read_gds
from ipctune.implants import Finding, check_gds, check_shapes
from conftest import GENERATED, SITES, write_gds

REPO = Path(__file__).resolve().parents[1]
SITE = 0.46
HEIGHT = 4.08

# shape, implant, rule
KINDS = [("tap", "nsdm", "nsd.5a"), ("diff", "psdm", "psd.5a"),
         ("diff", "nsdm", "nsd.5a"), ("tap", "psdm", "psd.5a")]


@pytest.fixture(scope="module")
def tech():
    return load_tech()


def grown(box, left, bottom, right, top):
    x0, y0, x1, y1 = box
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


def write(path, rects, tech, name=None, extra=()):
    return write_gds(path, rects, (), tech, name, extra)


# -----------------------------------------------------------------------------
# Hand-made shapes
# -----------------------------------------------------------------------------

STRIP = (1.0, 3.99, 2.0, 4.17)


@pytest.mark.parametrize("shape, implant, rule", KINDS)
def test_enclosure_at_the_limit_passes(shape, implant, rule):
    rects = [(shape, *STRIP), (implant, *grown(STRIP, 0.125, 0.125, 0.125, 0.125))]
    assert check_shapes(rects) == []


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("shape, implant, rule", KINDS)
def test_enclosure_just_under_the_limit_fails(shape, implant, rule, side):
    margins = {"left": 0.125, "bottom": 0.125, "right": 0.125, "top": 0.125, side: 0.12}
    rects = [(shape, *STRIP), (implant, *grown(STRIP, *margins.values()))]
    x0, y0, x1, y1 = STRIP
    centre = {"left": (x0 - 0.06, 4.08), "right": (x1 + 0.06, 4.08),
              "bottom": (1.5, y0 - 0.06), "top": (1.5, y1 + 0.06)}[side]
    [finding] = check_shapes(rects)
    assert (finding.rule, finding.implant) == (rule, implant)
    assert finding.inside == pytest.approx(0.12, abs=1e-9)
    assert (finding.x, finding.y) == pytest.approx(centre, abs=1e-9)


def test_enclosure_is_measured_on_each_side():
    # 0.100 um on the left and 0.050 um on the right, by hand
    rects = [("tap", *STRIP), ("nsdm", *grown(STRIP, 0.1, 0.125, 0.05, 0.125))]
    found = [value for finding in check_shapes(rects) for value in (finding.x, finding.inside)]
    assert found == pytest.approx([0.95, 0.1, 2.025, 0.05], abs=1e-9)


def test_strip_ending_on_the_implant_side_fails():
    rects = [("tap", 0, -0.09, 1.38, 0.09), ("psdm", 0, -0.215, 1.38, 0.215)]
    found = [(finding.rule, finding.x, finding.y, finding.inside) for finding in check_shapes(rects)]
    assert found == [("psd.5a", 0, 0, 0), ("psd.5a", 1.38, 0, 0)]


def test_strip_leaving_its_implant_fails():
    rects = [("tap", *STRIP), ("nsdm", *grown(STRIP, 0.125, 0.125, -0.2, 0.125))]
    findings = check_shapes(rects)
    assert [finding for finding in findings if finding.inside is None] == [
        Finding("nsd.5a", "nsdm", 1.9, 4.08, None)]
    assert {finding.rule for finding in findings} == {"nsd.5a"}


def test_each_implant_is_judged_on_its_own():
    # The strip lies deep inside nsdm, but psdm also reaches over its end.
    rects = [("tap", *STRIP), ("nsdm", *grown(STRIP, 0.5, 0.5, 0.5, 0.5)),
             ("psdm", 1.9, 3.5, 2.6, 4.6)]
    assert {(finding.rule, finding.inside) for finding in check_shapes(rects)} == {("psd.5a", None)}


def test_diffusion_clear_of_every_implant_is_not_judged():
    assert check_shapes([("diff", *STRIP), ("nsdm", 3.0, 3.0, 4.0, 5.0)]) == []


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(FrameError, match="no GDS file"):
        check_gds(tmp_path / "inv_1.gds")
    assert implants.main([str(tmp_path / "inv_1.gds")]) == 2


def test_non_rectangle_diffusion_fails(tmp_path, tech):
    step = gdstk.Polygon([(0, 0), (1, 0), (1, 0.5), (0.5, 0.5), (0.5, 1), (0, 1)],
                         *tech["layers"]["diff"])
    path = write(tmp_path / "inv_1.gds", [("nsdm", -0.2, -0.2, 1.2, 1.2)], tech, extra=[step])
    with pytest.raises(FrameError, match="not a rectangle"):
        check_gds(path, tech)


def test_cell_without_diffusion_fails(tmp_path, tech):
    path = write(tmp_path / "inv_1.gds", [("nsdm", 0, 0, 1, 1)], tech)
    with pytest.raises(FrameError, match="holds no diffusion or tap"):
        check_gds(path, tech)
    assert implants.main([str(path)]) == 2


def test_wrong_cell_name_fails(tmp_path, tech):
    path = write(tmp_path / "inv_1.gds", [("tap", *STRIP)], tech, name="inv_2")
    with pytest.raises(FrameError, match="no cell named inv_1"):
        check_gds(path, tech)


def test_unknown_layer_name_fails(tmp_path, tech):
    path = write(tmp_path / "inv_1.gds", [("tap", *STRIP)], tech)
    with pytest.raises(FrameError, match="no tech layer nokit_implant"):
        read_gds(path, tech=tech, layers=("tap", "nokit_implant"))


def test_block_layers_beyond_the_tech_are_passed_over(tmp_path, tech):
    met2 = gdstk.rectangle((0, 0), (5, 0.14), layer=69, datatype=20)
    text = gdstk.Label("net1", (1, 0.07), layer=69, texttype=5)
    rects = [("tap", *STRIP), ("nsdm", *grown(STRIP, 0.1, 0.125, 0.125, 0.125))]
    path = write(tmp_path / "block.gds", rects, tech, extra=[met2, text])
    with pytest.raises(FrameError, match="unknown layer 69/20"):
        read_gds(path, tech=tech)
    findings, count = check_gds(path, tech)
    assert count == 1
    assert [(finding.rule, finding.inside) for finding in findings] == [("nsd.5a", pytest.approx(0.1))]


def test_command_line_exit_codes(tmp_path, tech):
    clean = write(tmp_path / "clean" / "inv_1.gds",
                  [("tap", *STRIP), ("nsdm", *grown(STRIP, 0.125, 0.125, 0.125, 0.125))], tech)
    short = write(tmp_path / "short" / "inv_1.gds",
                  [("tap", *STRIP), ("nsdm", *grown(STRIP, 0.12, 0.125, 0.125, 0.125))], tech)
    assert implants.main([str(clean)]) == 0
    assert implants.main([str(short)]) == 1
    assert implants.main([str(clean), str(short)]) == 1
    result = subprocess.run([sys.executable, "-m", "ipctune.implants", str(short)], cwd=REPO,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "nsd.5a at (0.940, 4.080) um  diffusion or tap 0.120 um inside nsdm" in result.stdout


# -----------------------------------------------------------------------------
# Generated cells and rows
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", GENERATED)
def test_generated_cell_clean(name, tech, generated):
    findings, count = check_gds(generated() / f"{name}.gds", tech)
    assert findings == [], "\n".join(map(str, findings))
    assert (count == 0) == (name == "fill")


def row_cell(folder, rows):
    """A library of rows of the cells in folder, each row given as (names, flipped).

    A flipped row is mirrored about x so that it shares VPWR with the row
    below, and a name ending in /my is mirrored about y.
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    masters = {}
    top = library.new_cell("rows")
    for index, (names, flipped) in enumerate(rows):
        x = 0.0
        for name in names:
            mirrored = name.endswith("/my")
            name = name.removesuffix("/my")
            if name not in masters:
                source = gdstk.read_gds(str(folder / f"{name}.gds"), unit=1e-6)
                masters[name] = next(cell for cell in source.cells if cell.name == name)
                library.add(masters[name])
            width = SITES[name] * SITE
            y = HEIGHT * (index + 1 if flipped else index)
            if mirrored:
                top.add(gdstk.Reference(masters[name], (x + width, y), rotation=math.pi if not flipped else 0,
                                        x_reflection=not flipped))
            else:
                top.add(gdstk.Reference(masters[name], (x, y), x_reflection=flipped))
            x += width
    return library


def test_rows_with_fill_and_row_ends_are_clean(tmp_path, tech, generated):
    rows = [
        (["tap", "inv_1", "fill", "c2_1/my", "fill", "fill", "tie", "tap/my"], False),
        (["fill", "mutex_1/my", "fill", "buf_2", "inv_4/my", "fill", "c2_2", "fill"], True),
    ]
    path = tmp_path / "rows.gds"
    row_cell(generated(), rows).write_gds(path)
    findings, count = check_gds(path, tech)
    assert findings == [], "\n".join(map(str, findings))
    assert count == sum(len(read_gds(generated() / f"{name.removesuffix('/my')}.gds", tech=tech,
                                     layers=("diff", "tap"))[0]) for names, _ in rows for name in names)


def test_planted_short_implant_is_caught(tmp_path, tech, monkeypatch):
    # Deliberate test bug, in memory only: the tie implants stop at the cell
    # sides, so each tap strip ends on its implant's edge.
    monkeypatch.setitem(layout.FRAME, "implant_side", 0.0)
    path = layout.write_gds(inv.inv_1({"MN": 0.42, "MP": 0.84}), tmp_path / "inv_1.gds")
    findings, _ = check_gds(path, tech)
    assert [(finding.rule, finding.x, finding.y, finding.inside) for finding in findings] == [
        ("nsd.5a", 0, HEIGHT, 0), ("nsd.5a", 1.38, HEIGHT, 0), ("psd.5a", 0, 0, 0), ("psd.5a", 1.38, 0, 0)]
    assert {finding.rule for finding in frame_check(path, tech)} == {"tie_implant"}


def test_block_flow_fails_on_a_finding(tmp_path, tech):
    from ipctune.block import BlockError, flow
    strip = [("tap", *STRIP)]
    clean = write(tmp_path / "clean" / "pipe4_arb2.gds",
                  strip + [("nsdm", *grown(STRIP, 0.125, 0.125, 0.125, 0.125))], tech)
    short = write(tmp_path / "short" / "pipe4_arb2.gds",
                  strip + [("nsdm", *grown(STRIP, 0.125, 0.125, 0.125, 0.12))], tech)
    assert flow.check_implants(clean) == 1
    with pytest.raises(BlockError, match="1 implant enclosure findings, first nsd.5a at \\(1.500, 4.230\\)"):
        flow.check_implants(short)
    with pytest.raises(BlockError, match="no GDS file"):
        flow.check_implants(tmp_path / "absent" / "pipe4_arb2.gds")
