# ============================================================================
# mutex.py  mutual exclusion element generator
# ============================================================================

import re

from ..layout import FRAME, HEIGHT, NDIFF_BOTTOM, PDIFF_TOP, Cell, GenerateError, boundary
from ..tech import nm

ENDCAP = 130
HALF = 230
CONTACT_TO_NDIFF = 190 + 85
CONTACT_TO_PDIFF = 235 + 85
ROW_PITCH = 400
TIE_HALF = nm(FRAME["tie_height"]) // 2
CHANNEL_LOW = nm(FRAME["loop_low"])
CHANNEL_HIGH = nm(FRAME["loop_high"])
CHANNEL_WIDTH = nm(FRAME["loop_width"])

# Gates R1, L1, H2, F2 in sites 1 to 4 (latch of client 1, filter of grant 2)
# and F1, H1, L2, R2 in sites 8 to 11. The pfets of the latch and the filter
# pull-ups cannot form one unbroken strip, so sites 5 to 7 are empty and both
# strips break there, which leaves room for two poly lines between them.
N_LEFT = ["g1b", None, "VGND", "G2", "VGND"]
P_LEFT = ["g1b", "VPWR", "g1b", None, "G2"]
N_RIGHT = ["VGND", "G1", "VGND", None, "g2b"]
P_RIGHT = ["G1", None, "g2b", "VPWR", "g2b"]
N_GATES = (["MN_R1", "MN_L1", "MN_H2", "MN_F2"], ["MN_F1", "MN_H1", "MN_L2", "MN_R2"])
P_GATES = (["MP_R1", "MP_L1", "MP_H2", "MP_F2"], ["MP_F1", "MP_H1", "MP_L2", "MP_R2"])
DEVICES = tuple(N_GATES[0] + N_GATES[1] + P_GATES[0] + P_GATES[1])
SITES = 13
FIRST = (1, 8)
ROWS = 3
VGND_TAPS = (3, 5, 8, 10)
VPWR_TAPS = (2, 11)

# Wiring on half-site positions (x = 0.23 um times the position, so even
# positions are site boundaries and odd ones site centres) and on the levels
# B (under the nfets), N (nfet strip), M1 to M3 (between the strips),
# P (pfet strip) and T (over the pfets). Each entry is one straight li1 or
# poly segment, or a poly contact (ct). li1 alone cannot cross the latch and
# the filters, so poly carries four nets: the two g1b gates of the right half
# are joined over the pfets, G1 reaches its gate in site 3 over the pfets and
# down the gap, G2 reaches its gate in site 9 under the nfets, and each
# grant's nfet and pfet contacts meet through a short poly line in the gap.
ROUTES = {
    "R1":  ("po 3B 3P", "ct 3B", "li 3B 4B", "li 4B 4M1"),
    "R2":  ("po 23B 23P", "ct 23B", "li 22B 23B", "li 22B 22M1"),
    "g1b": ("li 2N 2P", "li 2M3 6M3", "li 6M3 6T", "li 6T 17T", "ct 17T",
            "po 17T 21T", "po 17N 17T", "po 21N 21T"),
    "g2b": ("li 24N 24P", "li 20M3 24M3", "li 20M2 20P", "li 5M2 20M2", "ct 5M2", "ct 9M2",
            "po 5N 5P", "po 9N 9P"),
    "G1":  ("li 18N 18M1", "li 15M1 18M1", "li 16M3 16P", "li 15M3 16M3", "ct 15M1", "ct 15M3",
            "po 15M1 15M3", "po 14M3 15M3", "po 14M3 14T", "po 7T 14T", "po 7N 7T"),
    "G2":  ("li 8N 8M1", "li 8M1 12M1", "li 10M3 10P", "li 10M3 12M3", "ct 12M1", "ct 12M3",
            "po 12M1 12M3", "li 12B 12M1", "li 12B 13B", "ct 13B", "po 13B 19B", "po 19B 19P"),
}

PINS = {"R1": (4, "B", "M1"), "R2": (22, "B", "M1"), "G1": (16, "M3", "P"), "G2": (10, "M3", "P")}
POINT = re.compile(r"(\d+)(B|N|M[1-3]|P|T)$")


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def _levels(n_width, p_width):
    """Rows spread evenly from the lowest to the highest gate-contact row."""
    n_top = NDIFF_BOTTOM + n_width
    p_bottom = PDIFF_TOP - p_width
    low = n_top + CONTACT_TO_NDIFF
    high = p_bottom - CONTACT_TO_PDIFF
    if high - low < (ROWS - 1) * ROW_PITCH:
        raise GenerateError(f"mutex_1: the strips leave {(high - low) / 1000:.3f} um for {ROWS} li1 rows, "
                            f"which need {(ROWS - 1) * ROW_PITCH / 1000:.3f} um")
    rows = {f"M{k + 1}": low + (high - low) * k // (ROWS - 1) // 5 * 5 for k in range(ROWS)}
    return n_top, p_bottom, rows


def _point(text):
    match = POINT.match(text)
    if not match:
        raise GenerateError(f"mutex_1: bad route point {text!r}")
    return int(match.group(1)), match.group(2)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def mutex_1(widths):
    cell = Cell("mutex_1", SITES)
    for kind, gates, nodes in (("n", N_GATES, (N_LEFT, N_RIGHT)), ("p", P_GATES, (P_LEFT, P_RIGHT))):
        for first, names, strip in zip(FIRST, gates, nodes):
            cell.strip(kind, first, strip, [widths[name] for name in names])
    cell.implants()

    n_widths = {widths[name] for name in N_GATES[0] + N_GATES[1]}
    p_widths = {widths[name] for name in P_GATES[0] + P_GATES[1]}
    if len(n_widths) > 1 or len(p_widths) > 1:
        raise GenerateError("mutex_1: every nfet and every pfet must have one width, because the wiring "
                            "between the strips is drawn for one nfet and one pfet width")
    n_top, p_bottom, rows = _levels(nm(n_widths.pop()), nm(p_widths.pop()))
    n_contact = {x: (low, high) for x, (_, low, high) in cell.contacts["n"].items()}
    p_contact = {x: (low, high) for x, (_, low, high) in cell.contacts["p"].items()}
    n_low = min(low for low, _ in n_contact.values())
    n_high = max(high for _, high in n_contact.values())
    p_low = min(low for low, _ in p_contact.values())
    p_high = max(high for _, high in p_contact.values())

    # li1 and poly bands of each level. A poly contact under the nfets keeps
    # 0.235 um from the ptap, and one over the pfets from the pfet strip
    # (licon.9). Their li1 stays 0.20 um from the li1 rails.
    contact_y = {"B": TIE_HALF + CONTACT_TO_PDIFF, "T": PDIFF_TOP + CONTACT_TO_PDIFF}
    li_band = {"B": (contact_y["B"] - 100, contact_y["B"] + 100), "N": (n_low, n_high),
               "P": (p_low, p_high), "T": (PDIFF_TOP + 155, PDIFF_TOP + 355)}
    poly_band = {"B": (CHANNEL_LOW, CHANNEL_LOW + CHANNEL_WIDTH),
                 "N": (NDIFF_BOTTOM - ENDCAP, n_top + ENDCAP),
                 "P": (p_bottom - ENDCAP, PDIFF_TOP + ENDCAP),
                 "T": (CHANNEL_HIGH, CHANNEL_HIGH + CHANNEL_WIDTH)}
    for name, y in rows.items():
        li_band[name] = (y - 100, y + 100)
        poly_band[name] = (y - 75, y + 75)
        contact_y[name] = y

    # supply straps
    for k in VGND_TAPS:
        x = boundary(k)
        cell.li(x - 100, 0, x + 100, n_contact[x][1])
    for k in VPWR_TAPS:
        x = boundary(k)
        cell.li(x - 100, p_contact[x][0], x + 100, HEIGHT)

    # nets
    for net, segments in ROUTES.items():
        ends = {}
        pads = []
        for segment in segments:
            kind, *points = segment.split()
            if kind == "ct":
                i, level = _point(points[0])
                x, y = i * HALF, contact_y[level]
                if level in rows:
                    cell.gate_contact(x, y)
                    cell.li(x - 165, y - 100, x + 165, y + 100)
                    pad = (x - 135, y - 165, x + 135, y + 165)
                else:
                    pad = (x - 165, y - 135, x + 165, y + 135)
                    cell.rect("licon", x - 85, y - 85, x + 85, y + 85)
                    cell.rect("poly", *pad)
                    cell.li(x - 165, min(y - 85, li_band[level][0]), x + 165, y + 85)
                    cell.gate_rows.append((x, y))
                pads.append((i, level, pad))
                continue
            (i, a), (j, b) = _point(points[0]), _point(points[1])
            band = li_band if kind == "li" else poly_band
            half = 100 if kind == "li" else 75
            if i == j:
                low, high = sorted((band[a], band[b]))
                x = i * HALF
                shape = (x - half, low[0], x + half, high[1])
            elif a == b:
                x0, x1 = sorted((i * HALF, j * HALF))
                shape = (x0 - half, band[a][0], x1 + half, band[a][1])
            else:
                raise GenerateError(f"mutex_1: segment {segment!r} of {net} is not straight")
            if kind == "li":
                cell.li(*shape)
            elif kind == "po":
                cell.rect("poly", *shape)
                for k, level in ((i, a), (j, b)):
                    ends[k, level] = (k * HALF - 75, poly_band[level][0], k * HALF + 75, poly_band[level][1])
            else:
                raise GenerateError(f"mutex_1: unknown segment kind in {segment!r}")

        # A pad beside the end of its own poly line leaves a notch under the
        # poly space, so the notch is filled.
        order = ["B", "N", *rows, "P", "T"]
        for i, level, pad in pads:
            for (k, other), end in ends.items():
                if abs(k - i) <= 1 and abs(order.index(other) - order.index(level)) <= 1:
                    cell.rect("poly", min(pad[0], end[0]), min(pad[1], end[1]),
                              max(pad[2], end[2]), max(pad[3], end[3]))
    _npc(cell)

    # pins
    for net, (i, a, b) in PINS.items():
        x = i * HALF
        cell.pin(net, x - 100, li_band[a][0], x + 100, li_band[b][1])
    return cell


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
