# =============================================================================
# test_frame.py  frame check on hand-made and generated cells
# =============================================================================

import copy
import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
import yaml

from ipctune import frame
from ipctune.frame import FrameError, check_gds, check_shapes, read_gds
from conftest import GENERATED, SITES, ipctune, write_gds

REPO = Path(__file__).resolve().parents[1]
CASES = sorted((REPO / "tests" / "cases" / "frame").glob("*.yaml"))
CELLS = ("tap", "fill", "inv_1", "c2_1")
SITE = 0.46
HEIGHT = 4.08


# -----------------------------------------------------------------------------
# Hand-made cells
# -----------------------------------------------------------------------------

def cut(layer, x, y):
    return (layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def frame_shapes(sites, tied):
    width = sites * SITE
    rects = [
        ("boundary",  0, 0, width, HEIGHT),
        ("standardc", 0, 0, width, HEIGHT),
        ("nwell",     -0.19, 1.91, width + 0.19, 4.35),
        ("met1",      0, -0.24, width, 0.24),
        ("met1_pin",  0, -0.24, width, 0.24),
        ("met1",      0, 3.84, width, 4.32),
        ("met1_pin",  0, 3.84, width, 4.32),
    ]
    labels = [("met1_label", "VGND", width / 2, 0.0), ("met1_label", "VPWR", width / 2, HEIGHT)]
    if tied:
        rects += [
            ("tap",  0, -0.09, width, 0.09),
            ("tap",  0, 3.99, width, 4.17),
            ("li1",  0, -0.10, width, 0.10),
            ("li1",  0, 3.98, width, 4.18),
            ("psdm", -0.23, -0.215, width + 0.23, 0.215),
            ("nsdm", -0.23, 3.865, width + 0.23, 4.295),
        ]
        for k in range(sites):
            for y in (0.0, HEIGHT):
                rects += [cut("licon", (k + 0.5) * SITE, y), cut("mcon", (k + 0.5) * SITE, y)]
    return rects, labels


def device_shapes(runs, straps, pins):
    rects, labels = [], []
    for first, last in runs:
        x0, x1 = first * SITE - 0.145, (last + 1) * SITE + 0.145
        rects += [
            ("diff", x0, 0.705, x1, 1.125),
            ("nsdm", x0 - 0.125, 0.58, x1 + 0.125, 1.25),
            ("diff", x0, 2.535, x1, 3.375),
            ("psdm", x0 - 0.125, 2.41, x1 + 0.125, 3.50),
        ]
        for k in range(first, last + 1):
            centre = (k + 0.5) * SITE
            rects.append(("poly", centre - 0.075, 0.575, centre + 0.075, 3.505))
        for k in range(first, last + 2):
            rects += [cut("licon", k * SITE, 0.915), cut("licon", k * SITE, 2.955)]
    for k in straps:
        x = k * SITE
        rects += [("li1", x - 0.085, -0.10, x + 0.085, 1.0), ("li1", x - 0.085, 2.87, x + 0.085, 4.18)]
    for name, k, low, high in pins:
        x = k * SITE
        rects += [("li1", x - 0.085, low, x + 0.085, high), ("li1_pin", x - 0.085, low, x + 0.085, high)]
        labels.append(("li1_label", name, x, 1.81))
    return rects, labels


def hand_cell(name):
    if name in ("tap", "fill"):
        return frame_shapes(1, tied=name == "tap")
    if name == "inv_1":
        rects, labels = frame_shapes(3, tied=True)
        more, texts = device_shapes([(1, 1)], [1], [("A", 1, 1.30, 2.40), ("Y", 2, 0.83, 3.04)])
        gate_contact = [
            ("poly",  0.33, 1.645, 0.765, 1.975),
            cut("licon", 0.46, 1.81),
            ("npc",   0.29, 1.60, 0.63, 2.02),
        ]
        return rects + more + gate_contact, labels + texts
    if name == "c2_1":
        rects, labels = frame_shapes(9, tied=True)
        more, texts = device_shapes([(1, 3), (5, 7)], [1, 5],
                                    [("A", 2, 1.30, 2.40), ("B", 3, 1.30, 2.40), ("Y", 8, 0.83, 3.04)])
        return rects + more, labels + texts
    raise ValueError(f"no hand-made cell {name}")


# -----------------------------------------------------------------------------
# Case edits
# -----------------------------------------------------------------------------

EDGES = {"left": 0, "bottom": 1, "right": 2, "top": 3}


def distance(box, point):
    x0, y0, x1, y1 = box
    x, y = point
    return math.hypot(max(x0 - x, 0, x - x1), max(y0 - y, 0, y - y1))


def nearest(rects, layer, point):
    ranked = sorted((distance(r[1:], point), i) for i, r in enumerate(rects) if r[0] == layer)
    if not ranked:
        raise ValueError(f"no {layer} shape to edit")
    if len(ranked) > 1 and math.isclose(ranked[0][0], ranked[1][0], abs_tol=1e-6):
        raise ValueError(f"two {layer} shapes are equally near {point}")
    return ranked[0][1]


def apply_edits(rects, labels, edits):
    rects, labels = list(rects), list(labels)
    for edit in edits:
        op = edit["op"]
        if op == "move_edge":
            index = nearest(rects, edit["layer"], edit["near"])
            layer, *box = rects[index]
            side = EDGES[edit["edge"]]
            box[side] = edit["to"] if "to" in edit else box[side] + edit["by"]
            rects[index] = (layer, *box)
        elif op == "add_rect":
            rects.append((edit["layer"], *edit["rect"]))
        elif op == "delete":
            del rects[nearest(rects, edit["layer"], edit["near"])]
        elif op == "move_label":
            found = [i for i, l in enumerate(labels) if l[:2] == (edit["layer"], edit["text"])]
            if len(found) != 1:
                raise ValueError(f"{len(found)} {edit['layer']} labels {edit['text']}")
            labels[found[0]] = (edit["layer"], edit["text"], *edit["to"])
        elif op == "add_label":
            labels.append((edit["layer"], edit["text"], *edit["at"]))
        else:
            raise ValueError(f"unknown edit {op}")
    return rects, labels


def load_case(path):
    lines = path.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower(), f"{path.name} lacks its test-bug banner"
    case = yaml.safe_load(path.read_text())
    assert case["base"] in CELLS and case["edits"], path.name
    return case


def rules_of(findings):
    return {finding.rule for finding in findings}


@pytest.fixture(scope="module")
def tech():
    return frame.load_tech()


# -----------------------------------------------------------------------------
# Hand-made cells and cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_hand_cell_clean(name, tech):
    rects, labels = hand_cell(name)
    assert check_shapes(rects, labels, tech, fill=name == "fill") == []


def test_cases_cover_every_base():
    assert len(CASES) >= 20
    assert {load_case(path)["base"] for path in CASES} == set(CELLS)


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_case_hand(path, tech):
    case = load_case(path)
    rects, labels = apply_edits(*hand_cell(case["base"]), case["edits"])
    findings = check_shapes(rects, labels, tech, fill=case["base"] == "fill")
    assert rules_of(findings) == {case["expect"]}, findings


@pytest.mark.parametrize("path", [p for p in CASES if "limit_edits" in load_case(p)], ids=lambda p: p.stem)
def test_limit_hand(path, tech):
    case = load_case(path)
    rects, labels = apply_edits(*hand_cell(case["base"]), case["limit_edits"])
    assert check_shapes(rects, labels, tech, fill=case["base"] == "fill") == []


def test_right_side_limits(tech):
    rects, labels = hand_cell("inv_1")
    at_limit = [
        ("diff", 1.00, 0.30, 1.225, 0.50),
        ("poly", 1.00, 1.72, 1.255, 1.90),
        ("npc",  1.00, 1.70, 1.245, 1.92),
        ("li1",  1.10, 1.30, 1.280, 1.60),
        ("met1", 1.00, 1.60, 1.295, 1.77),
    ]
    assert check_shapes(rects + at_limit, labels, tech) == []
    past = [(layer, x0, y0, x1 + 0.005, y1) for layer, x0, y0, x1, y1 in at_limit]
    found = check_shapes(rects + past, labels, tech)
    assert sorted(f.rule for f in found) == sorted(
        ["side_diff", "side_poly", "side_npc", "side_li1", "side_met1"])


def test_tap_outside_strip_keeps_diff_clearance(tech):
    rects, labels = hand_cell("tap")
    assert rules_of(check_shapes(rects + [("tap", 0.150, 1.0, 0.30, 1.2)], labels, tech)) == {"side_diff"}
    assert check_shapes(rects + [("tap", 0.155, 1.0, 0.30, 1.2)], labels, tech) == []


def test_pin_on_outer_boundary(tech):
    rects, labels = hand_cell("inv_1")
    rects += [("li1_pin", 1.295, 1.3, 1.465, 2.0)]
    labels += [("li1_label", "Z", 1.38, 1.45)]
    assert rules_of(check_shapes(rects, labels, tech)) == {"pin_column"}


def test_fill_is_inferred(tech):
    rects, labels = hand_cell("fill")
    assert check_shapes(rects, labels, tech) == []
    rects, labels = hand_cell("tap")
    assert check_shapes(rects, labels, tech) == []
    stripped = [r for r in rects if r[0] not in ("licon", "mcon")]
    assert rules_of(check_shapes(stripped, labels, tech)) == {"tie_cut"}


def test_findings_ignore_shape_order(tech):
    case = load_case(REPO / "tests" / "cases" / "frame" / "two_pins_column.yaml")
    rects, labels = apply_edits(*hand_cell("c2_1"), case["edits"])
    forward = check_shapes(rects, labels, tech)
    backward = check_shapes(rects[::-1], labels[::-1], tech)
    assert forward == backward and forward


def test_nearest_in_both_orders():
    near = ("diff", 0.3, 0.7, 1.0, 1.1)
    far = ("diff", 0.3, 2.5, 1.0, 3.4)
    assert nearest([near, far], "diff", (0.0, 0.9)) == 0
    assert nearest([far, near], "diff", (0.0, 0.9)) == 1


# -----------------------------------------------------------------------------
# Pin access
# -----------------------------------------------------------------------------

def pin_cell(pins):
    rects, labels = frame_shapes(9, tied=True)
    more, texts = device_shapes([(1, 3), (5, 7)], [1, 5], [])
    for name, k, low, high in pins:
        x = k * SITE
        more += [("li1", x - 0.085, low, x + 0.085, high), ("li1_pin", x - 0.085, low, x + 0.085, high)]
        if name:
            texts.append(("li1_label", name, x, (low + high) / 2))
    return rects + more, labels + texts


def access_details(findings):
    assert rules_of(findings) <= {"pin_access"}, findings
    return [finding.detail for finding in findings]


@pytest.mark.parametrize("high, details", [
    (2.120, ["net A reaches 1 free met1 track (y = 1.870 um), needs 2"]),
    (2.290, ["net A reaches 1 free met1 track (y = 1.870 um), needs 2"]),
    (2.295, []),
])
def test_pin_tracks_one_pin(high, details, tech):
    assert access_details(check_shapes(*pin_cell([("A", 2, 1.785, high)]), tech)) == details


def test_pin_tracks_none(tech):
    found = check_shapes(*pin_cell([("A", 2, 1.79, 1.95)]), tech)
    assert access_details(found) == ["net A reaches 0 free met1 tracks, needs 2"]


def test_pin_tracks_narrow_pin(tech):
    rects, labels = pin_cell([])
    rects += [("li1_pin", 0.84, 1.445, 1.00, 2.295)]
    labels += [("li1_label", "A", 0.92, 1.87)]
    assert access_details(check_shapes(rects, labels, tech)) == ["net A reaches 0 free met1 tracks, needs 2"]
    rects[-1] = ("li1_pin", 0.835, 1.445, 1.005, 2.295)
    assert check_shapes(rects, labels, tech) == []


@pytest.mark.parametrize("columns", [(2, 4), (4, 2)])
@pytest.mark.parametrize("reverse", [False, True])
def test_pin_tracks_two_pins_same_track(columns, reverse, tech):
    pins = [("A", columns[0], 1.785, 2.120), ("A", columns[1], 1.700, 2.000)]
    rects, labels = pin_cell(pins[::-1] if reverse else pins)
    assert access_details(check_shapes(rects, labels, tech)) == [
        "net A reaches 1 free met1 track (y = 1.870 um), needs 2"]


@pytest.mark.parametrize("columns", [(2, 4), (4, 2)])
@pytest.mark.parametrize("reverse", [False, True])
def test_pin_tracks_two_pins_two_tracks(columns, reverse, tech):
    pins = [("A", columns[0], 1.785, 2.120), ("A", columns[1], 1.445, 1.830)]
    rects, labels = pin_cell(pins[::-1] if reverse else pins)
    assert check_shapes(rects, labels, tech) == []


def test_pin_tracks_per_net(tech):
    found = check_shapes(*pin_cell([("A", 2, 1.785, 2.120), ("B", 4, 1.445, 1.830)]), tech)
    assert access_details(found) == ["net A reaches 1 free met1 track (y = 1.870 um), needs 2",
                                      "net B reaches 1 free met1 track (y = 1.530 um), needs 2"]


def test_unlabelled_pin_stands_alone(tech):
    found = check_shapes(*pin_cell([("A", 2, 1.785, 2.120), (None, 4, 1.445, 2.295)]), tech)
    assert sorted((f.rule, f.detail) for f in found) == [
        ("pin_access", "net A reaches 1 free met1 track (y = 1.870 um), needs 2"),
        ("pin_label", "pin holds 0 li1 labels, expected one"),
    ]
    found = check_shapes(*pin_cell([("A", 2, 1.445, 2.295), (None, 4, 1.785, 2.120)]), tech)
    assert sorted((f.rule, f.detail) for f in found) == [
        ("pin_access", "pin [1.755, 1.785, 1.925, 2.120] reaches 1 free met1 track (y = 1.870 um), needs 2"),
        ("pin_label", "pin holds 0 li1 labels, expected one"),
    ]


def test_pin_tracks_from_tech(tech):
    rects, labels = pin_cell([("A", 2, 1.785, 2.295)])
    assert check_shapes(rects, labels, tech) == []
    stricter = copy.deepcopy(tech)
    stricter["frame"]["pin_tracks"] = 3
    assert access_details(check_shapes(rects, labels, stricter)) == [
        "net A reaches 2 free met1 tracks (y = 1.870, 2.210 um), needs 3"]
    looser = copy.deepcopy(tech)
    looser["frame"]["pin_tracks"] = 1
    assert check_shapes(*pin_cell([("A", 2, 1.785, 2.120)]), looser) == []


@pytest.mark.parametrize("value, message", [
    ("2", "not a whole number"), ("two", "not a whole number"), (2.0, "not a whole number"),
    (1.5, "not a whole number"), (True, "not a whole number"), (None, "not a whole number"),
    (0, "under 1"), (-2, "under 1"),
])
def test_garbled_pin_tracks(value, message, tech):
    broken = copy.deepcopy(tech)
    broken["frame"]["pin_tracks"] = value
    with pytest.raises(FrameError, match=message):
        check_shapes(*hand_cell("inv_1"), broken)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_unknown_layer_name(tech):
    rects, labels = hand_cell("tap")
    with pytest.raises(FrameError, match="unknown layer"):
        check_shapes(rects + [("met9", 0, 1, 0.2, 1.2)], labels, tech)
    with pytest.raises(FrameError, match="unknown layer"):
        check_shapes(rects, labels + [("met9_label", "X", 0.2, 1.0)], tech)


def test_empty_and_flat_shapes(tech):
    with pytest.raises(FrameError):
        check_shapes([], [], tech)
    rects, labels = hand_cell("tap")
    with pytest.raises(FrameError, match="no area"):
        check_shapes(rects + [("li1", 0.2, 1.0, 0.2, 1.5)], labels, tech)


@pytest.mark.parametrize("keys", [("frame", "y_nw"), ("frame", "diff_side"), ("frame", "site_width"),
                                  ("frame", "pin_tracks"), ("layers", "li1_pin"), ("layers",), ("frame",)])
def test_missing_tech_key(keys, tech):
    broken = copy.deepcopy(tech)
    node = broken
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    rects, labels = hand_cell("inv_1")
    with pytest.raises(FrameError, match="lacks"):
        check_shapes(rects, labels, broken)


def test_garbled_tech_value(tech):
    broken = copy.deepcopy(tech)
    broken["frame"]["poly_side"] = "0.125um"
    with pytest.raises(FrameError, match="not a number"):
        check_shapes(*hand_cell("inv_1"), broken)
    broken = copy.deepcopy(tech)
    broken["layers"]["npc"] = [95]
    with pytest.raises(FrameError, match="layer, datatype"):
        check_shapes(*hand_cell("inv_1"), broken)


def test_command_line_tech_errors(tmp_path, tech):
    clean = write_gds(tmp_path / "inv_1.gds", *hand_cell("inv_1"), tech)
    assert frame.main(["--tech", str(tmp_path / "absent.yaml"), str(clean)]) == 2

    broken = copy.deepcopy(tech)
    broken.pop("derived", None)
    del broken["frame"]["poly_side"]
    (tmp_path / "broken.yaml").write_text(yaml.safe_dump(broken))
    assert frame.main(["--tech", str(tmp_path / "broken.yaml"), str(clean)]) == 2


# -----------------------------------------------------------------------------
# GDS reading and command line
# -----------------------------------------------------------------------------

def test_gds_round_trip(tmp_path, tech):
    rects, labels = hand_cell("inv_1")
    path = write_gds(tmp_path / "inv_1.gds", rects, labels, tech)
    read_rects, read_labels = read_gds(path, tech=tech)
    assert sorted(read_rects) == sorted((r[0], *(round(v, 6) for v in r[1:])) for r in rects)
    assert sorted(read_labels) == sorted((l[0], l[1], round(l[2], 6), round(l[3], 6)) for l in labels)
    assert check_gds(path, tech) == []


def test_gds_flattens_references(tmp_path, tech):
    rects, labels = hand_cell("tap")
    pairs = {layer: tuple(pair) for layer, pair in tech["layers"].items()}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    tie = library.new_cell("tie_cuts")
    top = library.new_cell("tap")
    for layer, x0, y0, x1, y1 in rects:
        target = tie if layer in ("licon", "mcon") else top
        number, datatype = pairs[layer]
        target.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in labels:
        number, texttype = pairs[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    top.add(gdstk.Reference(tie))
    library.write_gds(tmp_path / "tap.gds")
    assert check_gds(tmp_path / "tap.gds", tech) == []


def test_gds_fill_by_name(tmp_path, tech):
    rects, labels = hand_cell("fill")
    rects = rects + [("li1", 0.145, 1.0, 0.315, 1.3)]
    path = write_gds(tmp_path / "fill.gds", rects, labels, tech)
    assert rules_of(check_gds(path, tech)) == {"fill_content"}


def test_gds_missing_file(tmp_path, tech):
    with pytest.raises(FrameError, match="no GDS"):
        read_gds(tmp_path / "inv_1.gds", tech=tech)


def test_gds_garbled_file(tmp_path, tech):
    path = tmp_path / "inv_1.gds"
    path.write_bytes(b"not a stream file" * 8)
    with pytest.raises(FrameError, match="cannot read"):
        read_gds(path, tech=tech)


def test_gds_missing_top_cell(tmp_path, tech):
    path = write_gds(tmp_path / "inv_1.gds", *hand_cell("inv_1"), tech, name="inv_2")
    with pytest.raises(FrameError, match="no cell named inv_1"):
        read_gds(path, tech=tech)


def test_gds_unknown_layer(tmp_path, tech):
    path = write_gds(tmp_path / "inv_1.gds", *hand_cell("inv_1"), tech)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.rectangle((0.5, 1.5), (0.7, 1.7), layer=99, datatype=0))
    library.write_gds(path)
    with pytest.raises(FrameError, match="unknown layer 99/0"):
        read_gds(path, tech=tech)


def test_gds_unknown_text_layer(tmp_path, tech):
    path = write_gds(tmp_path / "inv_1.gds", *hand_cell("inv_1"), tech)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.Label("A", (0.46, 1.8), layer=67, texttype=6))
    library.write_gds(path)
    with pytest.raises(FrameError, match="unknown layer 67/6"):
        read_gds(path, tech=tech)


@pytest.mark.parametrize("points", [
    [(0.5, 1.5), (0.9, 1.5), (0.9, 1.7), (0.7, 1.7), (0.7, 1.9), (0.5, 1.9)],
    [(0.7, 1.5), (0.9, 1.7), (0.7, 1.9), (0.5, 1.7)],
])
def test_gds_polygon_not_rectangle(tmp_path, tech, points):
    path = write_gds(tmp_path / "inv_1.gds", *hand_cell("inv_1"), tech)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.Polygon(points, layer=68, datatype=20))
    library.write_gds(path)
    with pytest.raises(FrameError, match="not a rectangle"):
        read_gds(path, tech=tech)


def test_gds_rectangle_with_extra_vertex(tmp_path, tech):
    rects, labels = hand_cell("inv_1")
    path = write_gds(tmp_path / "inv_1.gds", rects, labels, tech)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.Polygon([(0.5, 1.6), (0.6, 1.6), (0.7, 1.6), (0.7, 1.77), (0.5, 1.77)],
                                       layer=68, datatype=20))
    library.write_gds(path)
    read_rects, _ = read_gds(path, tech=tech)
    assert ("met1", 0.5, 1.6, 0.7, 1.77) in read_rects


def test_command_line(tmp_path, tech, capsys):
    clean = write_gds(tmp_path / "inv_1.gds", *hand_cell("inv_1"), tech)
    case = load_case(REPO / "tests" / "cases" / "frame" / "nwell_low.yaml")
    bugged_dir = tmp_path / "bug"
    bugged_dir.mkdir()
    bugged = write_gds(bugged_dir / "inv_1.gds", *apply_edits(*hand_cell("inv_1"), case["edits"]), tech)

    assert frame.main([str(clean)]) == 0
    assert frame.main([str(bugged)]) == 1
    assert "nwell_bottom" in capsys.readouterr().out
    assert frame.main([str(tmp_path / "absent.gds")]) == 2
    assert frame.main([str(clean), str(bugged)]) == 1

    result = subprocess.run([sys.executable, "-m", "ipctune.frame", str(bugged)], cwd=REPO,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and "nwell_bottom" in result.stdout, result.stderr


# -----------------------------------------------------------------------------
# Generated cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", GENERATED)
def test_generated_cell_clean(name, tech, generated):
    findings = check_gds(generated() / f"{name}.gds", tech)
    assert findings == [], "\n".join(map(str, findings))


@pytest.mark.parametrize("name", GENERATED)
def test_generated_sites(name, tech, generated):
    rects, _ = read_gds(generated() / f"{name}.gds", tech=tech)
    outline = [rect[1:] for rect in rects if rect[0] == "boundary"]
    assert outline == [pytest.approx((0, 0, SITES[name] * SITE, HEIGHT))]


def test_inv_4_cut_cap_keeps_pin_access(tmp_path, tech, monkeypatch):
    from ipctune import layout
    from ipctune.cells import inv
    sizing = {device: 0.55 if device.startswith("MN") else 1.00 for device in inv.DEVICES_4}
    path = layout.write_gds(inv.inv_4(sizing), tmp_path / "inv_4.gds")
    assert check_gds(path, tech) == []

    # Deliberate test bug, in memory only: without the cap the 1.00 um pfet
    # contacts take three cuts, which lowers the middle VPWR contact and
    # shortens pin A below it.
    monkeypatch.setattr(inv, "PFET_CUTS", None)
    path = layout.write_gds(inv.inv_4(sizing), tmp_path / "bug" / "inv_4.gds")
    assert [(finding.rule, finding.detail) for finding in check_gds(path, tech)] == [
        ("pin_access", "net A reaches 1 free met1 track (y = 1.870 um), needs 2")]


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_case_generated(path, tech, generated):
    case = load_case(path)
    rects, labels = read_gds(generated() / f"{case['base']}.gds", tech=tech)
    rects, labels = apply_edits(rects, labels, case["edits"])
    findings = check_shapes(rects, labels, tech, fill=case["base"] == "fill")
    assert rules_of(findings) == {case["expect"]}, findings


@pytest.mark.parametrize("path", [p for p in CASES if "limit_edits" in load_case(p)], ids=lambda p: p.stem)
def test_limit_generated(path, tech, generated):
    case = load_case(path)
    rects, labels = read_gds(generated() / f"{case['base']}.gds", tech=tech)
    rects, labels = apply_edits(rects, labels, case["limit_edits"])
    assert check_shapes(rects, labels, tech, fill=case["base"] == "fill") == []


# -----------------------------------------------------------------------------
# Range corners
# -----------------------------------------------------------------------------

def corner_names():
    from ipctune.cdl import read_cdl
    from ipctune.sizes import cells, names
    return [name for cell in cells() for name in names(cell, read_cdl(REPO / "cells" / f"{cell}.cdl"))]


def test_corner_names_cover_sized_cells():
    counts = {}
    for name in corner_names():
        base = "_".join(name.split("_")[:2])
        counts[base] = counts.get(base, 0) + 1
    assert counts == {"inv_1": 4, "inv_4": 4, "buf_2": 16, "c2_1": 16, "c2_2": 16, "mutex_1": 4}


@pytest.fixture(scope="module")
def corner_folder(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizes")
    result = ipctune("sizes", "--out", str(out), cwd=out)
    assert result.returncode == 0, result.stderr[-2000:]
    return out / "gds"


@pytest.mark.parametrize("name", corner_names())
def test_range_corner_clean(name, tech, corner_folder):
    findings = check_gds(corner_folder / f"{name}.gds", tech)
    assert findings == [], "\n".join(map(str, findings))
