# ============================================================================
# layout.py  template primitives, cell database and GDS writer
# ============================================================================

import re
from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .tech import load_tech, nm

TECH = load_tech()
FRAME = TECH["frame"]
SITE = nm(FRAME["site_width"])
HEIGHT = nm(FRAME["height"])
CUT = nm(FRAME["cut"])
HALF_CUT = CUT // 2
GRID = nm(TECH["grid"])
GATE_HALF = nm(FRAME["gate_length"]) // 2
LINE_HALF = nm(TECH["yield_rules"]["poly"]["width"]) // 2
POLY_SPACE = nm(TECH["yield_rules"]["poly"]["space"])
LI_HALF = 100
NDIFF_BOTTOM = nm(FRAME["ndiff_bottom"])
PDIFF_TOP = nm(FRAME["pdiff_top"])
Y_NW = nm(FRAME["y_nw"])
GATE_ROW = nm(FRAME["gate_row"])


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

# Even points of the placement grid are site boundaries (diffusion contacts and
# li1 pin columns), odd points are site centres (poly).
PLACEMENT = PlacementGrid(
    name=FRAME["site"],
    vgrid=OneDimGrid(name="site_x", scope=[0, SITE], elements=[0, SITE // 2]),
    hgrid=OneDimGrid(name="row_y", scope=[0, HEIGHT], elements=[0]))


class GenerateError(Exception):
    pass


def site_centre(index):
    return int(PLACEMENT[2 * index + 1, 0][0])


def boundary(index):
    return int(PLACEMENT[2 * index, 0][0])


# ----------------------------------------------------------------------------
# Primitive templates
# ----------------------------------------------------------------------------

def _virtual(name, cellname, elements, size, pins=None, params=None):
    return VirtualInstance(
        name=name, libname="ipc12t", cellname=cellname, xy=np.array([0, 0]),
        native_elements=elements, shape=None, pitch=None, unit_size=size,
        pins=pins or {}, transform="R0", params=params)


def _frame_elements(params):
    sites = params["sites"]
    width = sites * SITE
    rail = nm(FRAME["rail_width"]) // 2
    li_rail = nm(FRAME["li1_rail_width"]) // 2
    tie = nm(FRAME["tie_height"]) // 2
    implant = tie + nm(FRAME["implant_tie"])
    overhang = nm(FRAME["implant_side"])
    well = nm(FRAME["well_extension"])
    well_top = HEIGHT + tie + nm(FRAME["nwell_over_tie"])
    shapes = {}

    def add(key, layer, x0, y0, x1, y1):
        shapes[key] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])

    add("standardc", "standardc", 0, 0, width, HEIGHT)
    add("boundary", "boundary", 0, 0, width, HEIGHT)
    add("vgnd", "met1", 0, -rail, width, rail)
    add("vpwr", "met1", 0, HEIGHT - rail, width, HEIGHT + rail)
    add("nwell", "nwell", -well, Y_NW, width + well, well_top)
    if not params["ties"]:
        return shapes

    add("li_vgnd", "li1", 0, -li_rail, width, li_rail)
    add("li_vpwr", "li1", 0, HEIGHT - li_rail, width, HEIGHT + li_rail)
    add("ptap", "tap", 0, -tie, width, tie)
    add("ntap", "tap", 0, HEIGHT - tie, width, HEIGHT + tie)
    add("psdm_tie", "psdm", -overhang, -implant, width + overhang, implant)
    add("nsdm_tie", "nsdm", -overhang, HEIGHT - implant, width + overhang, HEIGHT + implant)
    for column in range(sites):
        x = site_centre(column)
        for y, side in ((0, "s"), (HEIGHT, "n")):
            add(f"licon_{side}{column}", "licon", x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)
            add(f"mcon_{side}{column}", "mcon", x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)
    return shapes


def _frame_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    size = [params["sites"] * SITE, HEIGHT]
    return _virtual(name, "frame", _frame_elements(params), size)


FRAME_TEMPLATE = UserDefinedTemplate(
    name="frame",
    bbox_func=lambda params: np.array([[0, 0], [params["sites"] * SITE, HEIGHT]]),
    pins_func=lambda params: {},
    generate_func=_frame_generate)


def _contact_stack(y0, y1, most=None):
    """Cut centres that fit in a diffusion span, centred, at the kit's pitch."""
    inner = (y1 - y0) - 2 * 40
    count = max(1, (inner + 170) // 340)
    if most:
        count = min(count, most)
    middle = (y0 + y1) // 2 // GRID * GRID
    first = middle - (count - 1) * 170
    return [first + 340 * index for index in range(count)]


def _strip_elements(params):
    """One diffusion strip with its gates and contacts.

    params: kind ('n' or 'p'), first (index of the first contact boundary),
    nodes (one per boundary, None where the node takes no contact), widths
    (one per gate site, None for a spacer site without a gate) and, where
    given, cuts (the most cuts in one diffusion contact). The li1 over
    each contact is a pin of the template named by its node, and the node's
    diffusion area goes in the instance's params.
    """
    kind = params["kind"]
    first = params["first"]
    nodes = params["nodes"]
    widths = params["widths"]
    shapes = {}
    pins = {}
    areas = {}

    def add(key, layer, x0, y0, x1, y1):
        shapes[key] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])

    def span(width):
        if kind == "n":
            return NDIFF_BOTTOM, NDIFF_BOTTOM + width
        return PDIFF_TOP - width, PDIFF_TOP

    for index, width in enumerate(widths):
        left = boundary(first + index)
        right = boundary(first + index + 1)
        neighbours = [w for w in widths[max(0, index - 1):index + 2] if w]
        height = max(neighbours)
        y0, y1 = span(nm(width) if width else nm(height))
        add(f"diff{index}", "diff", left, y0, right, y1)

    left_end = boundary(first) - HALF_CUT - 60
    right_end = boundary(first + len(widths)) + HALF_CUT + 60
    end_height = [w for w in widths if w]
    y0, y1 = span(nm(widths[0] or end_height[0]))
    add("diff_left", "diff", left_end, y0, boundary(first), y1)
    y0, y1 = span(nm(widths[-1] or end_height[-1]))
    add("diff_right", "diff", boundary(first + len(widths)), y0, right_end, y1)

    for index, node in enumerate(nodes):
        if node is None:
            continue
        x = boundary(first + index)
        sides = [w for w in (widths[index - 1] if index > 0 else None,
                             widths[index] if index < len(widths) else None) if w]
        y0, y1 = span(nm(min(sides)))
        centres = _contact_stack(y0, y1, params.get("cuts"))
        for number, centre in enumerate(centres):
            add(f"licon{index}_{number}", "licon", x - HALF_CUT, centre - HALF_CUT, x + HALF_CUT, centre + HALF_CUT)
        low = centres[0] - HALF_CUT - 80
        high = centres[-1] + HALF_CUT + 80
        add(f"li{index}", "li1", x - LI_HALF, low, x + LI_HALF, high)

        # node diffusion, from gate edge to gate edge or to the strip's end
        gate_edge = SITE // 2 - GATE_HALF
        left = x - HALF_CUT - 60 if index == 0 else x - (gate_edge if widths[index - 1] else SITE // 2)
        right = x + HALF_CUT + 60 if index == len(widths) else x + (gate_edge if widths[index] else SITE // 2)
        area = (right - left) * nm(max(sides)) / 1e6
        pins[f"contact{index}"] = Pin(xy=[[x - LI_HALF, low], [x + LI_HALF, high]], layer=["li1", "drawing"],
                                      netname=node)
        areas[f"contact{index}"] = area
    return shapes, pins, areas


def _strip_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    shapes, pins, areas = _strip_elements(params)
    size = [len(params["widths"]) * SITE, HEIGHT]
    return _virtual(name, f"strip_{params['kind']}", shapes, size, pins, {"areas": areas})


STRIP_TEMPLATE = UserDefinedTemplate(
    name="strip",
    bbox_func=lambda params: np.array([[0, 0], [len(params["widths"]) * SITE, HEIGHT]]),
    pins_func=lambda params: _strip_elements(params)[1],
    generate_func=_strip_generate)


def _gate_contact_elements(params):
    x, y = params["x"], params["y"]
    shapes = {
        "licon": Rect(xy=[[x - HALF_CUT, y - HALF_CUT], [x + HALF_CUT, y + HALF_CUT]], layer=["licon", "drawing"]),
        "pad": Rect(xy=[[x - HALF_CUT - 50, y - HALF_CUT - 80], [x + HALF_CUT + 50, y + HALF_CUT + 80]],
                    layer=["poly", "drawing"]),
    }
    return shapes


GATE_CONTACT_TEMPLATE = UserDefinedTemplate(
    name="gate_contact",
    bbox_func=lambda params: np.array([[params["x"] - 135, params["y"] - 165], [params["x"] + 135, params["y"] + 165]]),
    pins_func=lambda params: {},
    generate_func=lambda name=None, shape=None, pitch=None, transform="R0", params=None:
        _virtual(name, "gate_contact", _gate_contact_elements(params), [270, 330]))


# ----------------------------------------------------------------------------
# Cell database
# ----------------------------------------------------------------------------

class Cell:
    """A cell drawn on the template, held in a laygo2 Design (nm units)."""

    def __init__(self, name, sites, ties=True):
        self.name = name
        self.sites = sites
        self.width = sites * SITE
        self.design = Design(name=name, libname="ipc12t")
        self.count = 0
        self.pins = {}
        self.net_labels = []
        self.contacts = {"n": {}, "p": {}}
        self.diffusion = {}
        self.gate_rows = []
        self.pads = []
        self.lines = []
        self.strips = []
        self.place(FRAME_TEMPLATE, {"sites": sites, "ties": ties})

    def _key(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def place(self, template, params):
        instance = template.generate(name=self._key(template.name), params=params)
        self.design.append(instance)
        return instance

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], name=self._key("r")))

    # devices

    def strip(self, kind, first, nodes, widths, cuts=None):
        limit = TECH["derived"]["nfet_width_max" if kind == "n" else "pfet_width_max"]
        for index, width in enumerate(widths):
            if width and width > limit + 1e-9:
                raise GenerateError(f"{self.name}: {kind}fet in site {first + index} is {width} um wide, "
                                    f"over the template's {limit} um")

        # A node between two gates is 0.31 um wide. A step in its diffusion
        # would need 0.25 um of overhang past the wider gate (poly.7) and
        # 0.075 um to the narrower gate's poly (poly.4), so both must match.
        for index in range(len(widths) - 1):
            left, right = widths[index], widths[index + 1]
            if left and right and abs(left - right) > 1e-9:
                raise GenerateError(f"{self.name}: {kind}fets in sites {first + index} and {first + index + 1} "
                                    f"share a diffusion node but are {left} and {right} um wide")
        params = {"kind": kind, "first": first, "nodes": nodes, "widths": widths}
        if cuts:
            params["cuts"] = cuts
        strip = self.place(STRIP_TEMPLATE, params)
        tallest = nm(max(width for width in widths if width))
        span = (NDIFF_BOTTOM, NDIFF_BOTTOM + tallest) if kind == "n" else (PDIFF_TOP - tallest, PDIFF_TOP)
        self.strips.append((kind, span))
        for key, contact in strip.pins.items():
            (x0, low), (x1, high) = contact.xy
            node = contact.netname
            self.contacts[kind][int(x0 + x1) // 2] = (node, int(low), int(high))
            self.diffusion[node] = self.diffusion.get(node, 0.0) + strip.params["areas"][key]

    def implants(self):
        tie = nm(FRAME["tie_height"]) // 2 + nm(FRAME["implant_tie"])
        pfet_bottom = min(
            r.xy[0][1] for inst in self.design.virtual_instances.values()
            if inst.cellname == "strip_p" for r in inst.native_elements.values() if r.layer[0] == "diff")
        self.rect("nsdm", 0, tie, self.width, Y_NW)
        self.rect("psdm", 0, pfet_bottom - 125, self.width, HEIGHT - tie)

    def gate(self, site, bottom, top):
        self.line(site_centre(site), bottom, top)

    def line(self, x, bottom, top):
        """A vertical poly line, drawn by draw_lines once every pad is placed."""
        self.lines.append((x, min(bottom, top), max(bottom, top)))

    def gate_contact(self, x, y):
        self.place(GATE_CONTACT_TEMPLATE, {"x": x, "y": y})
        self.gate_rows.append((x, y))
        self.pads.append((x - HALF_CUT - 50, y - HALF_CUT - 80, x + HALF_CUT + 50, y + HALF_CUT + 80))

    def draw_lines(self):
        """Poly lines at the gate length over diffusion and its endcap, and at
        the yield width through field.

        A field line keeps its inner edge where a gate pad stands in the
        neighbouring column, and widens away from it, which gives the pad the
        yield space. The jog runs past the pad's corners far enough for the
        space to hold diagonally too.
        """
        channels = [box for layer, *box in self.shapes() if layer == "diff"]
        pitch = SITE
        jog = LINE_HALF - GATE_HALF
        for x, bottom, top in self.lines:
            zones = sorted((max(bottom, y0 - ENDCAP), min(top, y1 + ENDCAP))
                           for x0, y0, x1, y1 in channels
                           if x0 < x < x1 and y0 < top and y1 > bottom)
            fields, start = [], bottom
            for low, high in zones:
                self.rect("poly", x - GATE_HALF, low, x + GATE_HALF, high)
                if low > start:
                    fields.append((start, low))
                start = max(start, high)
            if start < top:
                fields.append((start, top))

            for low, high in fields:
                sides = []
                for x0, y0, x1, y1 in self.pads:
                    centre = (x0 + x1) // 2
                    if abs(abs(centre - x) - pitch) > GRID:
                        continue
                    margin = _diagonal(POLY_SPACE, pitch - (x1 - x0) // 2 - LINE_HALF)
                    span = (max(low, y0 - margin), min(high, y1 + margin))
                    if span[0] < span[1]:
                        sides.append((span, 1 if centre < x else -1))
                marks = sorted({low, high, *(y for span, _ in sides for y in span)})
                pieces = []
                for y0, y1 in zip(marks, marks[1:]):
                    away = {side for (s0, s1), side in sides if s0 <= y0 and y1 <= s1}
                    if len(away) > 1:
                        raise GenerateError(f"{self.name}: the poly line at x = {x / 1000} um has gate pads on both "
                                            f"sides from y = {y0 / 1000} to {y1 / 1000} um")
                    pieces.append([y0, y1, away.pop() if away else 0])

                # A gap between two jogs the same way is jogged too, and so is
                # the rest of the line past its last jog, so that no short step
                # faces a wire that joins the line there.
                for index, piece in enumerate(pieces):
                    before = pieces[index - 1][2] if index > 0 else None
                    after = pieces[index + 1][2] if index < len(pieces) - 1 else None
                    if piece[2] == 0 and (before == after or None in (before, after)):
                        piece[2] = before or after or 0
                for y0, y1, side in pieces:
                    shift = jog * side
                    self.rect("poly", x - LINE_HALF + shift, y0, x + LINE_HALF + shift, y1)
        self.lines = []

    def npc(self):
        xs = [x for x, _ in self.gate_rows]
        ys = [y for _, y in self.gate_rows]
        self.rect("npc", min(xs) - 185, min(ys) - 185, max(xs) + 185, max(ys) + 185)

    # routing

    def li(self, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)

    def pin(self, name, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)
        self.design.append(Pin(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]],
                               layer=["li1", "pin"], netname=name, name=self._key("p")))
        self.pins.setdefault(name, []).append((x0, y0, x1, y1))

    # export

    def shapes(self):
        """Flat list of (layer, x0, y0, x1, y1) in nm, pins on their own layer."""
        out = []
        for rect in self.design.rects.values():
            (x0, y0), (x1, y1) = rect.xy
            out.append((rect.layer[0], int(x0), int(y0), int(x1), int(y1)))
        for instance in self.design.virtual_instances.values():
            dx, dy = instance.xy
            for element in instance.native_elements.values():
                (x0, y0), (x1, y1) = element.xy
                out.append((element.layer[0], int(x0 + dx), int(y0 + dy), int(x1 + dx), int(y1 + dy)))
        for pin in self.design.pins.values():
            (x0, y0), (x1, y1) = pin.xy
            out.append(("li1_pin", int(x0), int(y0), int(x1), int(y1)))
        return out

    def label(self, name, x, y):
        self.net_labels.append((name, x, y))

    def labels(self):
        out = []
        for name, rects in self.pins.items():
            x0, y0, x1, y1 = rects[0]
            out.append(("li1_label", name, (x0 + x1) // 2, (y0 + y1) // 2))
        out += [("li1_label", name, x, y) for name, x, y in self.net_labels]
        return out

    def rail_pins(self):
        rail = nm(FRAME["rail_width"]) // 2
        return [("VGND", (0, -rail, self.width, rail)), ("VPWR", (0, HEIGHT - rail, self.width, HEIGHT + rail))]


# ----------------------------------------------------------------------------
# Wiring on levels
# ----------------------------------------------------------------------------

HALF = SITE // 2
ROW_PITCH = 400
ENDCAP = nm(FRAME["endcap"])
CONTACT_TO_NDIFF = 190 + 85
CONTACT_TO_PDIFF = 235 + 85
TIE_HALF = nm(FRAME["tie_height"]) // 2
CHANNEL_LOW = nm(FRAME["loop_low"])
CHANNEL_HIGH = nm(FRAME["loop_high"])
CHANNEL_WIDTH = nm(FRAME["loop_width"])
# li1 band of the channel under the nfets, 0.20 um clear of the li1 rail
UNDER_NFET = (TIE_HALF + CONTACT_TO_PDIFF - 100, TIE_HALF + CONTACT_TO_PDIFF + 100)
POINT = re.compile(r"(\d+)(B|N|M\d|P|T)$")


def _point(name, text):
    match = POINT.match(text)
    if not match:
        raise GenerateError(f"{name}: bad route point {text!r}")
    return int(match.group(1)), match.group(2)


def _levels(cell, rows):
    """Rows spread evenly between the lowest and the highest gate-contact row.

    A row keeps 0.20 um of li1 space from the diffusion contacts too, which
    matters once a strip holds two cuts.
    """
    n_top = max(y1 for kind, (_, y1) in cell.strips if kind == "n")
    p_bottom = min(y0 for kind, (y0, _) in cell.strips if kind == "p")
    n_high = max(high for _, _, high in cell.contacts["n"].values())
    p_low = min(low for _, low, _ in cell.contacts["p"].values())
    low = max(n_top + CONTACT_TO_NDIFF, n_high + 300)
    high = min(p_bottom - CONTACT_TO_PDIFF, p_low - 300)
    if high - low < (rows - 1) * ROW_PITCH:
        raise GenerateError(f"{cell.name}: the strips leave {(high - low) / 1000:.3f} um for {rows} li1 rows, "
                            f"which need {(rows - 1) * ROW_PITCH / 1000:.3f} um")
    return {f"M{k + 1}": low + (high - low) * k // (rows - 1) // 5 * 5 for k in range(rows)}


def straps(cell, vgnd, vpwr):
    """li1 from the diffusion contacts of these boundaries to the rails."""
    for k in vgnd:
        x = boundary(k)
        cell.li(x - 100, 0, x + 100, cell.contacts["n"][x][2])
    for k in vpwr:
        x = boundary(k)
        cell.li(x - 100, cell.contacts["p"][x][1], x + 100, HEIGHT)


def wire(cell, routes, pins, rows, labels=()):
    """Draw a route table and the pins, then npc.

    Points sit on half-site positions (x = 0.23 um times the position, so
    even positions are site boundaries and odd ones site centres) and on the
    levels B (under the nfets), N (nfet strip), M1 to Mn (between the
    strips), P (pfet strip) and T (over the pfets). Each entry is one straight
    li1 or poly segment, or a poly contact (ct). A pin is a column position
    and the levels of its two ends. Each inner net in `labels` gets a label
    on its first li1 segment, so that a bench can probe it by name.
    """
    levels = _levels(cell, rows)
    n_contact = [(low, high) for _, low, high in cell.contacts["n"].values()]
    p_contact = [(low, high) for _, low, high in cell.contacts["p"].values()]
    n_top = max(y1 for kind, (_, y1) in cell.strips if kind == "n")
    p_bottom = min(y0 for kind, (y0, _) in cell.strips if kind == "p")

    # li1 and poly bands of each level. A poly contact under the nfets keeps
    # 0.235 um from the ptap, and one over the pfets from the pfet strip
    # (licon.9). Their li1 stays 0.20 um from the li1 rails.
    contact_y = {"B": TIE_HALF + CONTACT_TO_PDIFF, "T": PDIFF_TOP + CONTACT_TO_PDIFF}
    li_band = {"B": UNDER_NFET,
               "N": (min(low for low, _ in n_contact), max(high for _, high in n_contact)),
               "P": (min(low for low, _ in p_contact), max(high for _, high in p_contact)),
               "T": (PDIFF_TOP + 175, PDIFF_TOP + 375)}
    poly_band = {"B": (CHANNEL_LOW, CHANNEL_LOW + CHANNEL_WIDTH),
                 "N": (NDIFF_BOTTOM - ENDCAP, n_top + ENDCAP),
                 "P": (p_bottom - ENDCAP, PDIFF_TOP + ENDCAP),
                 "T": (CHANNEL_HIGH, CHANNEL_HIGH + CHANNEL_WIDTH)}
    for name, y in levels.items():
        li_band[name] = (y - 100, y + 100)
        poly_band[name] = (y - LINE_HALF, y + LINE_HALF)
        contact_y[name] = y
    order = ["B", "N", *levels, "P", "T"]

    for net, segments in routes.items():
        ends = {}
        pads = []
        for segment in segments:
            kind, *points = segment.split()
            if kind == "ct":
                i, level = _point(cell.name, points[0])
                if level not in order:
                    raise GenerateError(f"{cell.name}: no level {level} in {segment!r} of {net}")
                x, y = i * HALF, contact_y[level]
                cell.gate_contact(x, y)
                if level in levels:
                    cell.li(x - 165, y - 100, x + 165, y + 100)
                else:
                    cell.li(x - 165, min(y - 85, li_band[level][0]), x + 165, max(y + 85, li_band[level][1]))
                pads.append((i, level, cell.pads[-1]))
                continue
            (i, a), (j, b) = _point(cell.name, points[0]), _point(cell.name, points[1])
            if a not in order or b not in order:
                raise GenerateError(f"{cell.name}: no level for {segment!r} of {net}")
            band = li_band if kind == "li" else poly_band
            half = 100 if kind == "li" else LINE_HALF
            if i == j and kind == "po":
                x = i * HALF
                low, high = sorted((band[a], band[b]))
                cell.line(x, low[0], high[1])
                for level in (a, b):
                    ends[i, level] = (x - GATE_HALF, poly_band[level][0], x + GATE_HALF, poly_band[level][1])
                continue
            if i == j:
                low, high = sorted((band[a], band[b]))
                x = i * HALF
                shape = (x - half, low[0], x + half, high[1])
            elif a == b:
                # A poly run ends inside the lines it joins, even where they jog.
                x0, x1 = sorted((i * HALF, j * HALF))
                end = half if kind == "li" else GATE_HALF
                shape = (x0 - end, band[a][0], x1 + end, band[a][1])
            else:
                raise GenerateError(f"{cell.name}: segment {segment!r} of {net} is not straight")
            if kind == "li":
                cell.li(*shape)
                if net in labels and net not in [text for text, _, _ in cell.net_labels]:
                    cell.label(net, (shape[0] + shape[2]) // 2, (shape[1] + shape[3]) // 2)
            elif kind == "po":
                cell.rect("poly", *shape)
                for k, level in ((i, a), (j, b)):
                    ends[k, level] = (k * HALF - GATE_HALF, poly_band[level][0], k * HALF + GATE_HALF,
                                      poly_band[level][1])
            else:
                raise GenerateError(f"{cell.name}: unknown segment kind in {segment!r}")

        # A pad beside the end of its own poly line leaves a notch under the
        # poly space, so the notch is filled.
        for i, level, pad in pads:
            for (k, other), end in ends.items():
                if abs(k - i) <= 1 and abs(order.index(other) - order.index(level)) <= 1:
                    cell.rect("poly", min(pad[0], end[0]), min(pad[1], end[1]),
                              max(pad[2], end[2]), max(pad[3], end[3]))
    cell.draw_lines()
    _npc(cell)
    missing = [net for net in labels if net not in [text for text, _, _ in cell.net_labels]]
    if missing:
        raise GenerateError(f"{cell.name}: no li1 segment to label {' '.join(missing)} on")

    for net, (i, a, b) in pins.items():
        x = i * HALF
        cell.pin(net, x - 100, li_band[a][0], x + 100, li_band[b][1])


def _npc(cell):
    """npc over every poly contact, merged where two would stand too close."""
    boxes = [[x - 185, y - 185, x + 185, y + 185] for x, y in cell.gate_rows]
    merged = True
    while merged:
        merged = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                a, b = boxes[first], boxes[second]
                if a[0] - 270 < b[2] and b[0] - 270 < a[2] and a[1] - 270 < b[3] and b[1] - 270 < a[3]:
                    boxes[first] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[second]
                    merged = True
                    break
            if merged:
                break
    for box in boxes:
        cell.rect("npc", *box)


def _diagonal(space, across):
    """Height, on the 5 nm grid, that a corner must stand clear by when the
    edges stand `across` apart."""
    if across >= space:
        return 0
    need = (space * space - across * across) ** 0.5
    return int(-(-need // GRID) * GRID)


def write_gds(cell, path):
    if cell.lines:
        raise GenerateError(f"{cell.name}: poly lines were placed after draw_lines")
    layers = TECH["layers"]
    library = gdstk.Library(name="ipc12t", unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    for layer, x0, y0, x1, y1 in cell.shapes():
        number, datatype = layers[layer]
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    for layer, text, x, y in cell.labels():
        number, datatype = layers[layer]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    for name, (x0, y0, x1, y1) in cell.rail_pins():
        number, datatype = layers["met1_pin"]
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        number, datatype = layers["met1_label"]
        top.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=datatype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
