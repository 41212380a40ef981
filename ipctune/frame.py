# =============================================================================
# frame.py  frame check of generated cells
# =============================================================================

from __future__ import annotations

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, NamedTuple

import gdstk
import yaml

from ipctune.tech import TechError, load_tech

TOLERANCE = 0.001
DATABASE_UNIT = 1e-9

POWER_NETS = ("VGND", "VPWR")
PIN_LAYERS = ("li1_pin", "met1_pin")
LABEL_LAYERS = ("li1_label", "met1_label")
TIE_LAYERS = ("tap", "licon", "mcon", "li1", "diff", "poly")
FILL_LAYERS = ("met1", "met1_pin", "met1_label", "nwell", "standardc", "boundary")
REQUIRED_LAYERS = (
    "nwell", "diff", "tap", "poly", "licon", "li1", "li1_label", "li1_pin",
    "mcon", "met1", "met1_label", "met1_pin", "npc", "standardc", "boundary",
)

# side clearance rule, layer, tech key
SIDE_RULES = (
    ("side_diff", "diff", "diff_side"),
    ("side_diff", "tap",  "diff_side"),
    ("side_poly", "poly", "poly_side"),
    ("side_npc",  "npc",  "npc_side"),
    ("side_li1",  "li1",  "li1_side"),
    ("side_met1", "met1", "met1_side"),
)


class FrameError(Exception):
    """Input that the frame check cannot read."""


# -----------------------------------------------------------------------------
# Technology
# -----------------------------------------------------------------------------

def _lookup(tech: dict, *keys: str):
    node = tech
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise FrameError(f"tech file lacks {'.'.join(keys[:depth + 1])}")
        node = node[key]
    return node


def _length(tech: dict, *keys: str) -> float:
    value = _lookup(tech, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FrameError(f"tech value {'.'.join(keys)} is not a number: {value!r}")
    return float(value)


def _count(tech: dict, *keys: str) -> int:
    value = _lookup(tech, *keys)
    if isinstance(value, bool) or not isinstance(value, int):
        raise FrameError(f"tech value {'.'.join(keys)} is not a whole number: {value!r}")
    if value < 1:
        raise FrameError(f"tech value {'.'.join(keys)} is under 1: {value}")
    return value


@dataclass(frozen=True)
class Rules:
    layers:         dict
    site:           float
    height:         float
    y_nw:           float
    well_extension: float
    nwell_over_tie: float
    rail_width:     float
    li1_rail_width: float
    tie_height:     float
    implant_tie:    float
    implant_side:   float
    cut:            float
    grid:           float
    met1_pitch:     float
    met1_offset:    float
    pin_tracks:     int
    sides:          dict

    @classmethod
    def from_tech(cls, tech: dict) -> Rules:
        if not isinstance(tech, dict):
            raise FrameError("tech data is not a mapping")
        for name in REQUIRED_LAYERS:
            _lookup(tech, "layers", name)
        layers = {}
        for name, pair in _lookup(tech, "layers").items():
            if (not isinstance(pair, (list, tuple)) or len(pair) != 2
                    or not all(isinstance(v, int) and not isinstance(v, bool) for v in pair)):
                raise FrameError(f"tech layer {name} is not [layer, datatype]: {pair!r}")
            if tuple(pair) in layers:
                raise FrameError(f"tech layers {layers[tuple(pair)]} and {name} share {pair}")
            layers[tuple(pair)] = name
        sides = {key: _length(tech, "frame", key) for _, _, key in SIDE_RULES}
        return cls(
            layers=layers,
            site=_length(tech, "frame", "site_width"),
            height=_length(tech, "frame", "height"),
            y_nw=_length(tech, "frame", "y_nw"),
            well_extension=_length(tech, "frame", "well_extension"),
            nwell_over_tie=_length(tech, "frame", "nwell_over_tie"),
            rail_width=_length(tech, "frame", "rail_width"),
            li1_rail_width=_length(tech, "frame", "li1_rail_width"),
            tie_height=_length(tech, "frame", "tie_height"),
            implant_tie=_length(tech, "frame", "implant_tie"),
            implant_side=_length(tech, "frame", "implant_side"),
            cut=_length(tech, "frame", "cut"),
            grid=_length(tech, "grid"),
            met1_pitch=_length(tech, "tracks", "met1", "pitch"),
            met1_offset=_length(tech, "tracks", "met1", "offset"),
            pin_tracks=_count(tech, "frame", "pin_tracks"),
            sides=sides,
        )

    @property
    def names(self) -> set[str]:
        return set(self.layers.values())


# -----------------------------------------------------------------------------
# Shapes and findings
# -----------------------------------------------------------------------------

class Box(NamedTuple):
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def contains(self, x: float, y: float) -> bool:
        return (self.x0 - TOLERANCE <= x <= self.x1 + TOLERANCE
                and self.y0 - TOLERANCE <= y <= self.y1 + TOLERANCE)

    def overlaps(self, other: Box) -> bool:
        return (min(self.x1, other.x1) - max(self.x0, other.x0) > TOLERANCE
                and min(self.y1, other.y1) - max(self.y0, other.y0) > TOLERANCE)

    def overlaps_rows(self, low: float, high: float) -> bool:
        return min(self.y1, high) - max(self.y0, low) > TOLERANCE

    def matches(self, other: Box) -> bool:
        return all(abs(a - b) <= TOLERANCE for a, b in zip(self, other))


class Label(NamedTuple):
    layer: str
    text: str
    x: float
    y: float


@dataclass(frozen=True)
class Finding:
    rule:   str
    x:      float
    y:      float
    detail: str

    def __str__(self) -> str:
        return f"{self.rule:<16} at ({self.x:.3f}, {self.y:.3f}) um  {self.detail}"


def _near(a: float, b: float) -> bool:
    return abs(a - b) <= TOLERANCE


def _merge(boxes: Iterable[Box]) -> list[Box] | None:
    """Union of boxes as boxes, or None when the union is not rectangles."""
    polygons = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in boxes]
    merged = gdstk.boolean(polygons, [], "or", precision=1e-4)
    result = []
    for polygon in merged:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            return None
        result.append(Box(x0, y0, x1, y1))
    return result


def _covers(boxes: Iterable[Box], target: Box) -> bool:
    polygons = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in boxes]
    rest = gdstk.boolean(gdstk.rectangle((target.x0, target.y0), (target.x1, target.y1)),
                         polygons, "not", precision=1e-4)
    return sum(polygon.area() for polygon in rest) <= 1e-6


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

class _Cell:
    def __init__(self, rules: Rules, rects, labels):
        self.rules = rules
        self.findings: list[Finding] = []
        self.shapes: dict[str, list[Box]] = {name: [] for name in rules.names}
        self.labels: list[Label] = []
        self.sites = 1
        self.width = rules.site
        self.height = rules.height

        for entry in rects:
            if len(entry) != 5:
                raise FrameError(f"rectangle entry is not (layer, x0, y0, x1, y1): {entry!r}")
            layer, x0, y0, x1, y1 = entry
            if layer not in self.shapes:
                raise FrameError(f"rectangle on unknown layer {layer!r}")
            box = Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if box.x1 - box.x0 <= TOLERANCE or box.y1 - box.y0 <= TOLERANCE:
                raise FrameError(f"{layer} rectangle {tuple(box)} has no area")
            self.shapes[layer].append(box)
        for entry in labels:
            if len(entry) != 4:
                raise FrameError(f"label entry is not (layer, text, x, y): {entry!r}")
            label = Label(*entry)
            if label.layer not in self.shapes:
                raise FrameError(f"label {label.text!r} on unknown layer {label.layer!r}")
            self.labels.append(label)
        if not any(self.shapes.values()):
            raise FrameError("cell holds no shapes")

        for boxes in self.shapes.values():
            boxes.sort()
        self.labels.sort()

    def report(self, rule: str, x: float, y: float, detail: str) -> None:
        self.findings.append(Finding(rule, round(x, 4), round(y, 4), detail))

    def column_centre(self, k: int) -> float:
        return (k + 0.5) * self.rules.site

    # outline

    def check_grid(self) -> None:
        grid = self.rules.grid
        for layer, boxes in self.shapes.items():
            for box in boxes:
                for value in box:
                    if abs(value / grid - round(value / grid)) * grid > TOLERANCE / 10:
                        self.report("off_grid", box.cx, box.cy, f"{layer} edge {value:.4f} um off the {grid} um grid")
                        break

    def check_outline(self) -> None:
        rules = self.rules
        boundary = self.shapes["boundary"]
        standardc = self.shapes["standardc"]
        if len(boundary) != 1:
            self.report("boundary", 0, 0, f"{len(boundary)} boundary rectangles, expected one")
        source = (boundary or standardc
                  or [b for layer, boxes in self.shapes.items() if layer != "nwell" for b in boxes]
                  or self.shapes["nwell"])
        outline = Box(min(b.x0 for b in source), min(b.y0 for b in source),
                      max(b.x1 for b in source), max(b.y1 for b in source))
        if not (_near(outline.x0, 0) and _near(outline.y0, 0)):
            self.report("boundary", outline.x0, outline.y0, "outline does not start at the origin")

        width = outline.x1 - outline.x0
        self.sites = max(1, round(width / rules.site))
        if not _near(width, self.sites * rules.site):
            self.report("width_sites", outline.x1, outline.cy,
                        f"width {width:.3f} um is not a whole number of {rules.site} um sites")
        if not _near(outline.y1 - outline.y0, rules.height):
            self.report("height", outline.cx, outline.y1,
                        f"height {outline.y1 - outline.y0:.3f} um, expected {rules.height}")

        if len(standardc) != 1 or not standardc[0].matches(outline):
            self.report("standardc", outline.cx, outline.cy,
                        "areaid.standardc is not one rectangle equal to the boundary")

        self.width = self.sites * rules.site
        self.height = rules.height

    # nwell

    def check_well(self) -> None:
        rules = self.rules
        expected = Box(-rules.well_extension, rules.y_nw, self.width + rules.well_extension,
                       self.height + rules.tie_height / 2 + rules.nwell_over_tie)
        merged = _merge(self.shapes["nwell"])
        if not merged or len(merged) != 1:
            state = "not one rectangle" if self.shapes["nwell"] else "missing"
            self.report("nwell", expected.cx, expected.cy, f"nwell is {state}")
            return
        well = merged[0]
        if not _near(well.y0, expected.y0):
            self.report("nwell_bottom", well.cx, well.y0,
                        f"nwell bottom at {well.y0:.3f} um, expected {expected.y0:.3f}")
        if not _near(well.y1, expected.y1):
            self.report("nwell_top", well.cx, well.y1,
                        f"nwell top at {well.y1:.3f} um, expected {expected.y1:.3f}")
        for drawn, wanted in ((well.x0, expected.x0), (well.x1, expected.x1)):
            if not _near(drawn, wanted):
                self.report("nwell_side", drawn, well.cy,
                            f"nwell side at {drawn:.3f} um, expected {wanted:.3f}")

    # met1 rails

    def rail_rows(self, width: float) -> list[tuple[str, float, float, float]]:
        return [(net, y, y - width / 2, y + width / 2)
                for net, y in zip(POWER_NETS, (0.0, self.height))]

    def check_rails(self) -> None:
        for net, y, low, high in self.rail_rows(self.rules.rail_width):
            rail = Box(0, low, self.width, high)
            for layer in ("met1", "met1_pin"):
                pieces = [b for b in self.shapes[layer] if b.overlaps_rows(low, high)]
                merged = _merge(pieces)
                if not merged or len(merged) != 1 or not merged[0].matches(rail):
                    self.report("rails", rail.cx, y,
                                f"{layer} of {net} is not [0, {self.width:.3f}] x [{low:.3f}, {high:.3f}]")
            texts = [l for l in self.labels if l.layer == "met1_label" and l.text == net]
            if len(texts) != 1 or not rail.contains(texts[0].x, texts[0].y):
                self.report("rails", rail.cx, y, f"{net} needs one met1_label inside its rail pin")

    # ties

    def check_ties(self) -> None:
        rules = self.rules
        strips = self.rail_rows(rules.tie_height)
        li1_rails = self.rail_rows(rules.li1_rail_width)

        for net, y, low, high in strips:
            strip = Box(0, low, self.width, high)
            merged = _merge(b for b in self.shapes["tap"] if b.overlaps_rows(low, high))
            if not merged or len(merged) != 1 or not merged[0].matches(strip):
                self.report("tie_strip", strip.cx, y,
                            f"tap under {net} is not [0, {self.width:.3f}] x [{low:.3f}, {high:.3f}]")

        reach = rules.tie_height / 2 + rules.implant_tie
        for (net, y, low, high), layer in zip(self.rail_rows(2 * reach), ("psdm", "nsdm")):
            band = Box(-rules.implant_side, low, self.width + rules.implant_side, high)
            merged = _merge(b for b in self.shapes[layer] if b.overlaps_rows(low, high))
            if not merged or len(merged) != 1 or not merged[0].matches(band):
                self.report("tie_implant", band.cx, y,
                            f"{layer} over the {net} tie is not [{band.x0:.3f}, {band.x1:.3f}] x [{low:.3f}, {high:.3f}]")

        for net, y, low, high in li1_rails:
            pieces = [b for b in self.shapes["li1"] if b.overlaps_rows(low, high)]
            if not _covers(pieces, Box(0, low, self.width, high)):
                self.report("rails", self.width / 2, y, f"li1 rail of {net} is not complete")
            for piece in pieces:
                if piece.x0 < -TOLERANCE or piece.x1 > self.width + TOLERANCE:
                    self.report("rails", piece.cx, y, f"li1 on the {net} rail leaves the cell")

        for layer, rows in (("licon", strips), ("mcon", li1_rails)):
            for net, y, low, high in rows:
                found = {k: 0 for k in range(self.sites)}
                for cut in self.shapes[layer]:
                    if not low - TOLERANCE <= cut.cy <= high + TOLERANCE:
                        continue
                    k = round(cut.cx / rules.site - 0.5)
                    placed = (k in found and _near(cut.cx, self.column_centre(k)) and _near(cut.cy, y)
                              and _near(cut.x1 - cut.x0, rules.cut) and _near(cut.y1 - cut.y0, rules.cut))
                    if placed:
                        found[k] += 1
                    else:
                        self.report("tie_cut", cut.cx, cut.cy,
                                    f"{layer} on the {net} tie is not a {rules.cut} um cut on a site centre")
                for k, count in found.items():
                    if count != 1:
                        self.report("tie_cut", self.column_centre(k), y,
                                    f"{count} {layer} cuts on the {net} tie in site {k}, expected one")

    def check_fill_content(self) -> None:
        for layer, boxes in self.shapes.items():
            if layer not in FILL_LAYERS:
                for box in boxes:
                    self.report("fill_content", box.cx, box.cy, f"{layer} in a fill cell")
        for label in self.labels:
            if label.layer not in FILL_LAYERS:
                self.report("fill_content", label.x, label.y, f"{label.layer} text in a fill cell")

    # side clearances

    def outside_rails(self, layer: str, box: Box) -> list[Box]:
        """The parts of a box that the side rule judges: rails and their straps
        are exempt only inside their own band."""
        width = {"tap": self.rules.tie_height, "li1": self.rules.li1_rail_width,
                 "met1": self.rules.rail_width}.get(layer)
        if width is None:
            return [box]
        parts = [box]
        for _, _, low, high in self.rail_rows(width):
            clipped = []
            for part in parts:
                if part.y0 < low - TOLERANCE:
                    clipped.append(Box(part.x0, part.y0, part.x1, min(part.y1, low)))
                if part.y1 > high + TOLERANCE:
                    clipped.append(Box(part.x0, max(part.y0, high), part.x1, part.y1))
            parts = [part for part in clipped if part.y1 - part.y0 > TOLERANCE]
        return parts

    def check_sides(self) -> None:
        for rule, layer, key in SIDE_RULES:
            side = self.rules.sides[key]
            for box in (part for whole in self.shapes[layer] for part in self.outside_rails(layer, whole)):
                if box.x0 < side - TOLERANCE:
                    self.report(rule, box.x0, box.cy,
                                f"{layer} {box.x0:.3f} um from the left side, limit {side}")
                if box.x1 > self.width - side + TOLERANCE:
                    self.report(rule, box.x1, box.cy,
                                f"{layer} {self.width - box.x1:.3f} um from the right side, limit {side}")

    # gates and diffusion contacts

    def check_gates(self) -> None:
        site = self.rules.site
        poly = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in self.shapes["poly"]]
        diff = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in self.shapes["diff"]]
        gates = []
        for region in gdstk.boolean(poly, diff, "and", precision=1e-4):
            (x0, y0), (x1, y1) = region.bounding_box()
            gates.append(Box(x0, y0, x1, y1))
        for gate in sorted(gates):
            k = round(gate.cx / site - 0.5)
            if not _near(gate.cx, self.column_centre(k)):
                self.report("gate_column", gate.cx, gate.cy,
                            f"gate centre {gate.cx:.3f} um is not on a site centre")
            elif k <= 0:
                self.report("gate_first_site", gate.cx, gate.cy, "gate in the first site")
            elif k >= self.sites - 1:
                self.report("gate_last_site", gate.cx, gate.cy, "gate in the last site")

    def check_contacts(self) -> None:
        site = self.rules.site
        for cut in self.shapes["licon"]:
            if not any(cut.overlaps(d) for d in self.shapes["diff"]):
                continue
            if not _near(cut.cx, round(cut.cx / site) * site):
                self.report("contact_column", cut.cx, cut.cy,
                            f"diffusion contact centre {cut.cx:.3f} um is not on a site boundary")

    # pins

    def free_tracks(self) -> list[float]:
        """met1 tracks whose centre lies outside both rails."""
        pitch, offset = self.rules.met1_pitch, self.rules.met1_offset
        half = self.rules.rail_width / 2
        count = int(self.rules.height / pitch) + 1
        tracks = [offset + pitch * index for index in range(count)]
        return [y for y in tracks if half < y < self.rules.height - half]

    def reached_tracks(self, pin: Box) -> list[float]:
        """Free met1 tracks on which a centred mcon fits inside the pin."""
        half = self.rules.cut / 2
        if pin.x1 - pin.x0 < self.rules.cut - TOLERANCE:
            return []
        return [y for y in self.free_tracks()
                if pin.y0 <= y - half + TOLERANCE and y + half - TOLERANCE <= pin.y1]

    def signal_pins(self) -> dict[str, list[Box]]:
        """li1 pins of each signal net, keyed "net A" by the one label inside.

        A pin without exactly one label stands alone under its own corners,
        so it never lends tracks to a labelled net. Power labels on li1 are
        left to pin_layer.
        """
        texts = [l for l in self.labels if l.layer == "li1_label"]
        nets: dict[str, list[Box]] = {}
        for pin in self.shapes["li1_pin"]:
            inside = [l.text for l in texts if pin.contains(l.x, l.y)]
            if len(inside) != 1:
                nets.setdefault(f"pin [{pin.x0:.3f}, {pin.y0:.3f}, {pin.x1:.3f}, {pin.y1:.3f}]", []).append(pin)
            elif inside[0] not in POWER_NETS:
                nets.setdefault(f"net {inside[0]}", []).append(pin)
        return nets

    def net_tracks(self) -> dict[str, list[float]]:
        return {name: sorted({y for pin in pins for y in self.reached_tracks(pin)})
                for name, pins in self.signal_pins().items()}

    def check_pins(self) -> None:
        site = self.rules.site
        pins = self.shapes["li1_pin"]
        texts = [l for l in self.labels if l.layer == "li1_label"]

        columns: dict[int, list[Box]] = {}
        for pin in pins:
            k = round(pin.cx / site)
            if not _near(pin.cx, k * site) or not 0 < k < self.sites:
                self.report("pin_column", pin.cx, pin.cy,
                            f"pin centre {pin.cx:.3f} um is not on an inner site boundary")
            else:
                columns.setdefault(k, []).append(pin)
            inside = [l.text for l in texts if pin.contains(l.x, l.y)]
            if len(inside) != 1:
                self.report("pin_label", pin.cx, pin.cy, f"pin holds {len(inside)} li1 labels, expected one")
        for k, found in sorted(columns.items()):
            for extra in found[1:]:
                self.report("two_pins_column", k * site, extra.cy, f"{len(found)} pins in column {k}")

        # A label outside every pin names an inner net for probing. Inner nets
        # are lower case, as in the schematics, so a pin label that strays
        # from its pin is still caught. Each sits on li1 and labels its net
        # once.
        pin_names = {l.text for l in texts if any(pin.contains(l.x, l.y) for pin in pins)}
        inner = [l for l in texts if not any(pin.contains(l.x, l.y) for pin in pins)]
        counts = Counter(l.text for l in inner)
        for label in texts:
            if label.text in POWER_NETS:
                self.report("pin_layer", label.x, label.y, f"{label.text} pin on li1")
        for label in inner:
            if label.text in pin_names or label.text != label.text.lower():
                self.report("pin_label", label.x, label.y, f"label {label.text} lies outside every pin")
            elif not any(box.contains(label.x, label.y) for box in self.shapes["li1"]):
                self.report("net_label", label.x, label.y, f"inner net label {label.text} lies off li1")
            elif counts[label.text] > 1:
                self.report("net_label", label.x, label.y,
                            f"inner net {label.text} is labelled {counts[label.text]} times")

        # met1 access per net
        needed = self.rules.pin_tracks
        nets = self.signal_pins()
        for name, tracks in self.net_tracks().items():
            if len(tracks) >= needed:
                continue
            first = nets[name][0]
            count = len(tracks)
            places = f" (y = {', '.join(f'{y:.3f}' for y in tracks)} um)" if tracks else ""
            self.report("pin_access", first.cx, first.cy,
                        f"{name} reaches {count} free met1 track{'s' * (count != 1)}{places}, needs {needed}")

        rows = self.rail_rows(self.rules.rail_width)
        for pin in self.shapes["met1_pin"]:
            if not any(pin.overlaps_rows(low, high) for _, _, low, high in rows):
                self.report("pin_layer", pin.cx, pin.cy, "met1 pin away from the rails")
        for label in self.labels:
            if label.layer == "met1_label" and label.text not in POWER_NETS:
                self.report("pin_layer", label.x, label.y, f"{label.text} pin on met1")
            elif label.layer not in LABEL_LAYERS:
                self.report("pin_layer", label.x, label.y, f"{label.text} text on {label.layer}")
        for layer in self.shapes:
            if layer.endswith(("_pin", "_label")) and layer not in PIN_LAYERS:
                for box in self.shapes[layer]:
                    self.report("pin_layer", box.cx, box.cy, f"rectangle on {layer}")


def check_shapes(rects: Iterable[tuple], labels: Iterable[tuple], tech: dict | None = None,
                 fill: bool | None = None) -> list[Finding]:
    """Findings of shapes given as (layer, x0, y0, x1, y1) and labels as (layer, text, x, y).

    A cell counts as fill when fill is None and it has nothing on the tie and
    device layers. Fill cells carry no ties and nothing beyond rails and well.
    """
    rules = Rules.from_tech(load_tech() if tech is None else tech)
    cell = _Cell(rules, rects, labels)
    if fill is None:
        fill = not any(cell.shapes[layer] for layer in TIE_LAYERS)

    cell.check_grid()
    cell.check_outline()
    cell.check_well()
    cell.check_rails()
    if fill:
        cell.check_fill_content()
    else:
        cell.check_ties()
    cell.check_sides()
    cell.check_gates()
    cell.check_contacts()
    cell.check_pins()
    return cell.findings


# -----------------------------------------------------------------------------
# GDS
# -----------------------------------------------------------------------------

def _polygon_box(points) -> Box | None:
    xs = [float(p[0]) for p in points]
    ys = [float(p[1]) for p in points]
    box = Box(min(xs), min(ys), max(xs), max(ys))
    count = len(xs)
    area = 0.0
    for i in range(count):
        x0, y0, x1, y1 = xs[i], ys[i], xs[(i + 1) % count], ys[(i + 1) % count]
        if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
            return None
        area += x0 * y1 - x1 * y0
    if abs(abs(area) / 2 - (box.x1 - box.x0) * (box.y1 - box.y0)) > 1e-6:
        return None
    return box


def read_gds(path: str | Path, cell_name: str | None = None, tech: dict | None = None,
             layers: Iterable[str] | None = None) -> tuple[list[tuple], list[tuple]]:
    """Flat rectangles and labels of the top cell, named after the file by default.

    With layers given, only shapes and texts on those tech layers are read,
    and every other layer of the file is passed over, so a routed block can
    be read for its device layers.
    """
    path = Path(path)
    rules = Rules.from_tech(load_tech() if tech is None else tech)
    if not path.is_file():
        raise FrameError(f"no GDS file {path}")
    try:
        _, precision = gdstk.gds_units(str(path))
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise FrameError(f"cannot read GDS file {path}: {error}") from error
    if abs(precision - DATABASE_UNIT) > DATABASE_UNIT * 1e-6:
        raise FrameError(f"{path} has a database unit of {precision} m, expected 1 nm")

    chosen = None
    if layers is not None:
        layers = set(layers)
        chosen = {pair for pair, layer in rules.layers.items() if layer in layers}
        unknown = layers - rules.names
        if unknown:
            raise FrameError(f"no tech layer {', '.join(sorted(unknown))}")

    name = cell_name or path.stem
    cells = [cell for cell in library.cells if cell.name == name]
    if not cells:
        raise FrameError(f"{path} holds no cell named {name}")
    cell = cells[0]

    rects = []
    for polygon in cell.get_polygons(depth=None):
        key = (polygon.layer, polygon.datatype)
        if chosen is not None and key not in chosen:
            continue
        if key not in rules.layers:
            raise FrameError(f"{path}: shape on unknown layer {key[0]}/{key[1]}")
        box = _polygon_box(polygon.points)
        if box is None:
            raise FrameError(f"{path}: {rules.layers[key]} polygon at {polygon.points[0].tolist()} "
                             "is not a rectangle")
        rects.append((rules.layers[key], *(round(v, 6) for v in box)))
    labels = []
    for label in cell.get_labels(depth=None):
        key = (label.layer, label.texttype)
        if chosen is not None and key not in chosen:
            continue
        if key not in rules.layers:
            raise FrameError(f"{path}: text {label.text!r} on unknown layer {key[0]}/{key[1]}")
        x, y = label.origin
        labels.append((rules.layers[key], label.text, round(float(x), 6), round(float(y), 6)))
    return rects, labels


def is_fill(cell_name: str) -> bool:
    return cell_name.split("_")[0] == "fill"


def check_gds(path: str | Path, tech: dict | None = None,
              cell_name: str | None = None) -> list[Finding]:
    tech = load_tech() if tech is None else tech
    name = cell_name or Path(path).stem
    rects, labels = read_gds(path, name, tech)
    return check_shapes(rects, labels, tech, fill=is_fill(name))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_files(argv: list[str] | None, prog: str, description: str,
              check: Callable[[Path, dict], tuple[list, str]]) -> int:
    """Command line of a GDS check: exit 0 when clean, 1 on a finding, 2 on input it cannot read.

    check gives a file's findings and the line printed when there are none.
    """
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS, top cell named after the file")
    parser.add_argument("--tech", type=Path, help="tech file in place of the project one")
    args = parser.parse_args(argv)

    try:
        tech = load_tech(args.tech)
    except (TechError, yaml.YAMLError, KeyError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in args.gds:
        try:
            findings, clean = check(path, tech)
        except FrameError as error:
            print(f"{path}: error: {error}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(f"{path}: {finding}")
        if findings:
            status = max(status, 1)
        else:
            print(f"{path}: {clean}")
    return status


def main(argv: list[str] | None = None) -> int:
    return run_files(argv, "python -m ipctune.frame", "Check cell layouts against the ipc12t frame.",
                     lambda path, tech: (check_gds(path, tech), "no findings"))


if __name__ == "__main__":
    sys.exit(main())
