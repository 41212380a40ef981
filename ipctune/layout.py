# ============================================================================
# layout.py  template primitives, cell database and GDS writer
# ============================================================================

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
    add("psdm_tie", "psdm", 0, -implant, width, implant)
    add("nsdm_tie", "nsdm", 0, HEIGHT - implant, width, HEIGHT + implant)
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


def _contact_stack(y0, y1):
    """Cut centres that fit in a diffusion span, centred, at the kit's pitch."""
    inner = (y1 - y0) - 2 * 40
    count = max(1, (inner + 170) // 340)
    middle = (y0 + y1) // 2 // GRID * GRID
    first = middle - (count - 1) * 170
    return [first + 340 * index for index in range(count)]


def _strip_elements(params):
    """One diffusion strip with its gates and contacts.

    params: kind ('n' or 'p'), first (index of the first contact boundary),
    nodes (one per boundary, None where the node takes no contact), widths
    (one per gate site, None for a spacer site without a gate). The li1 over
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
        centres = _contact_stack(y0, y1)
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
        self.contacts = {"n": {}, "p": {}}
        self.diffusion = {}
        self.gate_rows = []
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

    def strip(self, kind, first, nodes, widths):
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
        strip = self.place(STRIP_TEMPLATE, {"kind": kind, "first": first, "nodes": nodes, "widths": widths})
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
        x = site_centre(site)
        self.rect("poly", x - GATE_HALF, bottom, x + GATE_HALF, top)

    def gate_contact(self, x, y):
        self.place(GATE_CONTACT_TEMPLATE, {"x": x, "y": y})
        self.gate_rows.append((x, y))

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

    def labels(self):
        out = []
        for name, rects in self.pins.items():
            x0, y0, x1, y1 = rects[0]
            out.append(("li1_label", name, (x0 + x1) // 2, (y0 + y1) // 2))
        return out

    def rail_pins(self):
        rail = nm(FRAME["rail_width"]) // 2
        return [("VGND", (0, -rail, self.width, rail)), ("VPWR", (0, HEIGHT - rail, self.width, HEIGHT + rail))]


def write_gds(cell, path):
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
