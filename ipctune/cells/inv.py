# ============================================================================
# inv.py  inverter generator
# ============================================================================

from ..layout import (CONTACT_TO_NDIFF, CONTACT_TO_PDIFF, ENDCAP, GATE_ROW, GRID, HEIGHT, NDIFF_BOTTOM, PDIFF_TOP,
                      UNDER_NFET, Cell, GenerateError, boundary, site_centre, straps)

DEVICES = ("MN", "MP")


def inv_1(widths, name="inv_1"):
    cell = Cell(name, 3)
    cell.strip("n", 1, ["VGND", "Y"], [widths["MN"]])
    cell.strip("p", 1, ["VPWR", "Y"], [widths["MP"]])
    cell.implants()

    # gate and its contact
    cell.gate(1, NDIFF_BOTTOM - ENDCAP, PDIFF_TOP + ENDCAP)
    x_gate = site_centre(1)
    cell.gate_contact(x_gate, GATE_ROW)
    cell.draw_lines()
    cell.npc()

    # sources to the rails
    source = boundary(1)
    n_top = cell.contacts["n"][source][2]
    p_low = cell.contacts["p"][source][1]
    cell.li(source - 100, 0, source + 100, n_top)
    cell.li(source - 100, p_low, source + 100, HEIGHT)

    # input A on the first column
    cell.li(source - 100, GATE_ROW - 100, x_gate + 85 + 80, GATE_ROW + 100)
    cell.pin("A", source - 100, n_top + 200, source + 100, p_low - 200)

    # output Y runs up the last site, clear of the gate contact
    drain = boundary(2)
    edge = cell.width - 100
    low_jog = GATE_ROW - 100 - 200
    high_jog = GATE_ROW + 100 + 200
    # The pin reaches down under the nfet, so a wide nfet still leaves it two
    # met1 tracks.
    cell.pin("Y", drain - 100, UNDER_NFET[0], drain + 100, low_jog)
    cell.li(drain - 100, low_jog - 200, edge, low_jog)
    cell.li(edge - 200, low_jog - 200, edge, high_jog + 200)
    cell.li(drain - 100, high_jog, edge, high_jog + 200)
    cell.li(drain - 100, high_jog, drain + 100, cell.contacts["p"][drain][2])
    return cell


# ----------------------------------------------------------------------------
# inv_4
# ----------------------------------------------------------------------------

# Four fingers over the nodes VGND, Y, VGND, Y, VGND and VPWR, Y, VPWR, Y,
# VPWR. Every site centre has a Y column beside it, so the gates are joined
# by a poly bar and contacted on the middle column, where the li1 of A is the
# column itself. The two Y columns meet in a bar under A.
N_FINGERS = ("MN1", "MN2", "MN3", "MN4")
P_FINGERS = ("MP1", "MP2", "MP3", "MP4")
DEVICES_4 = N_FINGERS + P_FINGERS

# A pfet contact keeps two cuts at most. A third cut on a wide pfet lowers
# the VPWR contact of the middle column far enough to cost pin A its second
# met1 track.
PFET_CUTS = 2

# li1 and poly (nm)
LI_SPACE = 200
LI_WIDTH = 200
PAD_HALF = 165
BAR_HALF = 90


def inv_4(widths, name="inv_4"):
    cell = Cell(name, 6)
    cell.strip("n", 1, ["VGND", "Y", "VGND", "Y", "VGND"], [widths[device] for device in N_FINGERS])
    cell.strip("p", 1, ["VPWR", "Y", "VPWR", "Y", "VPWR"], [widths[device] for device in P_FINGERS],
               cuts=PFET_CUTS)
    cell.implants()
    straps(cell, (1, 3, 5), (1, 3, 5))

    middle = boundary(3)
    n_top = NDIFF_BOTTOM + round(max(widths[device] for device in N_FINGERS) * 1000)
    p_bottom = PDIFF_TOP - round(max(widths[device] for device in P_FINGERS) * 1000)
    n_high = cell.contacts["n"][middle][2]
    p_low = cell.contacts["p"][middle][1]

    # Y columns and the bar that joins them
    bar_low = n_high + LI_SPACE
    bar_high = bar_low + LI_WIDTH
    inner, output = boundary(2), boundary(4)
    cell.li(inner - 100, cell.contacts["n"][inner][1], inner + 100, cell.contacts["p"][inner][2])
    cell.li(inner - 100, bar_low, output + 100, bar_high)
    cell.pin("Y", output - 100, cell.contacts["n"][output][1], output + 100, cell.contacts["p"][output][2])

    # input A on the middle column, between the bar and the VPWR contact
    a_low = bar_high + LI_SPACE
    a_high = p_low - LI_SPACE
    row_low = max(n_top + CONTACT_TO_NDIFF, a_low + PAD_HALF)
    row_high = min(p_bottom - CONTACT_TO_PDIFF, a_high - PAD_HALF)
    row = min(max(GATE_ROW, -(-row_low // GRID) * GRID), row_high // GRID * GRID)
    if row < row_low:
        raise GenerateError(f"{name}: no row for the gate contact between {row_low / 1000} and "
                            f"{row_high / 1000} um")

    # gates, joined by a bar through the contact
    first, last = site_centre(1), site_centre(4)
    for site in range(1, 5):
        cell.gate(site, NDIFF_BOTTOM - ENDCAP, PDIFF_TOP + ENDCAP)
    cell.gate_contact(middle, row)
    cell.draw_lines()
    cell.rect("poly", first - BAR_HALF, row - BAR_HALF, last + BAR_HALF, row + BAR_HALF)

    # The pad on a site boundary stands 5 nm from the gate lines on either
    # side, so it is widened to take in both lines.
    cell.rect("poly", site_centre(2) - BAR_HALF, row - PAD_HALF, site_centre(3) + BAR_HALF, row + PAD_HALF)
    cell.npc()

    cell.pin("A", middle - 100, a_low, middle + 100, a_high)
    return cell
