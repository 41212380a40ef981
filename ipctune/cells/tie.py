# ============================================================================
# tie.py  tie cell generator
# ============================================================================

from ..layout import (CONTACT_TO_NDIFF, CONTACT_TO_PDIFF, ENDCAP, GRID, HEIGHT, NDIFF_BOTTOM, PDIFF_TOP,
                      POLY_SPACE, UNDER_NFET, Cell, GenerateError, boundary, site_centre, straps)

DEVICES = ("MP_HI", "MN_LO")

# li1 and poly pads (nm)
LI_SPACE  = 200
LI_WIDTH  = 200
PAD_HALF  = 165
PAD_PITCH = 2 * PAD_HALF + POLY_SPACE


def tie(widths, name="tie"):
    cell = Cell(name, 3)
    cell.strip("n", 1, ["VGND", "LO"], [widths["MN_LO"]])
    cell.strip("p", 1, ["HI", "VPWR"], [widths["MP_HI"]])
    cell.implants()
    straps(cell, (1,), (2,))

    left, right = boundary(1), boundary(2)
    edge = cell.width - 100
    n_top = NDIFF_BOTTOM + round(widths["MN_LO"] * 1000)
    p_bottom = PDIFF_TOP - round(widths["MP_HI"] * 1000)
    n_high = cell.contacts["n"][left][2]
    p_low = cell.contacts["p"][right][1]

    # gate contact rows
    low = max(n_top + CONTACT_TO_NDIFF, n_high + LI_SPACE + LI_WIDTH // 2)
    high = min(p_bottom - CONTACT_TO_PDIFF, p_low - LI_SPACE - LI_WIDTH // 2)
    low = -(-low // GRID) * GRID
    high = high // GRID * GRID
    if high - low < PAD_PITCH:
        raise GenerateError(f"{name}: the strips leave {(high - low) / 1000:.3f} um between the gate contacts, "
                            f"which need {PAD_PITCH / 1000:.3f} um")

    # Each gate is contacted on its own side of the gap, so the nfet gate
    # (HI) sits low and the pfet gate (LO) high.
    x_gate = site_centre(1)
    cell.line(x_gate, NDIFF_BOTTOM - ENDCAP, low)
    cell.line(x_gate, high, PDIFF_TOP + ENDCAP)
    cell.gate_contact(x_gate, low)
    cell.gate_contact(x_gate, high)
    cell.draw_lines()
    cell.npc()

    # HI: nfet gate to the pfet drain, around the LO pad through the first site
    pad_right = x_gate + PAD_HALF
    cell.li(left - 100, low - 100, pad_right, low + 100)
    cell.li(left - 100, low - 100, left + 100, high - 300)
    cell.li(100, high - 500, left + 100, high - 300)
    cell.li(100, high - 500, 300, high + 500)
    cell.li(100, high + 300, left + 100, high + 500)
    cell.pin("HI", left - 100, high + 300, left + 100, HEIGHT - 300)

    # LO: nfet drain to the pfet gate, around the HI pad through the last site
    cell.pin("LO", right - 100, UNDER_NFET[0], right + 100, low - 300)
    cell.li(right - 100, low - 500, edge, low - 300)
    cell.li(edge - 200, low - 500, edge, high + 100)
    cell.li(x_gate - PAD_HALF, high - 100, edge, high + 100)
    return cell
