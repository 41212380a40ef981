# ============================================================================
# inv.py  inverter generator
# ============================================================================

from ..layout import ENDCAP, GATE_ROW, HEIGHT, NDIFF_BOTTOM, PDIFF_TOP, UNDER_NFET, Cell, boundary, site_centre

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
