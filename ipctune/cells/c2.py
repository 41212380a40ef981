# ============================================================================
# c2.py  static C-element generator
# ============================================================================

from ..layout import FRAME, GATE_ROW, HEIGHT, NDIFF_BOTTOM, PDIFF_TOP, Cell, GenerateError, boundary, site_centre
from ..tech import nm

ENDCAP = 130
CONTACT_TO_NDIFF = 190 + 85
CONTACT_TO_PDIFF = 235 + 85
LI_SPACE = 200
LOOP_LOW = nm(FRAME["loop_low"])
LOOP_HIGH = nm(FRAME["loop_high"])
LOOP_WIDTH = nm(FRAME["loop_width"])

# Gate order B2, spacer, A2, YH, A, B, X in sites 1 to 7. The spacer site keeps
# the gate contacts of B2 and A2 apart, and the pairs of A and B gates are
# joined by poly loops in the channels under and over the strips, because the
# strips leave room for only three rows of li1 between them.
N_NODES = ["nh", "VGND", "VGND", "nh", "xb", None, "VGND", "Y"]
P_NODES = ["ph", "VPWR", "VPWR", "ph", "xb", None, "VPWR", "Y"]
N_GATES = ["MN_B2", None, "MN_A2", "MN_YH", "MN_A", "MN_B", "MN_X"]
P_GATES = ["MP_B2", None, "MP_A2", "MP_YH", "MP_A", "MP_B", "MP_X"]
DEVICES = tuple(name for name in N_GATES + P_GATES if name)


def c2_1(widths):
    cell = Cell("c2_1", 9)
    cell.strip("n", 1, N_NODES, [widths[name] if name else None for name in N_GATES])
    cell.strip("p", 1, P_NODES, [widths[name] if name else None for name in P_GATES])
    cell.implants()

    n_top = NDIFF_BOTTOM + nm(max(widths[name] for name in N_GATES if name))
    p_bottom = PDIFF_TOP - nm(max(widths[name] for name in P_GATES if name))
    column = {k: boundary(k) for k in range(1, 9)}
    centre = {s: site_centre(s) for s in range(1, 8)}

    def n_contact(k):
        return cell.contacts["n"][column[k]]

    def p_contact(k):
        return cell.contacts["p"][column[k]]

    # rows between the strips
    row_low = n_top + CONTACT_TO_NDIFF
    row_high = p_bottom - CONTACT_TO_PDIFF
    row_mid = GATE_ROW
    hook_low = max(n_contact(k)[2] for k in (2, 3, 7)) + LI_SPACE + 100
    hook_high = min(p_contact(k)[1] for k in (2, 3, 7)) - LI_SPACE - 100
    pitch = 2 * 100 + LI_SPACE
    if row_mid - row_low < pitch or row_high - row_mid < pitch:
        raise GenerateError(f"c2_1: the strips leave {(row_high - row_low) / 1000:.3f} um for three li1 rows, "
                            f"which need {2 * pitch / 1000:.3f} um")

    # gates, loops and contacts
    bottom = NDIFF_BOTTOM - ENDCAP
    top = PDIFF_TOP + ENDCAP
    cell.gate(1, LOOP_LOW, top)
    cell.gate(6, LOOP_LOW, top)
    cell.rect("poly", centre[1] - 75, LOOP_LOW, centre[6] + 75, LOOP_LOW + LOOP_WIDTH)
    cell.gate(3, bottom, LOOP_HIGH + LOOP_WIDTH)
    cell.gate(5, bottom, LOOP_HIGH + LOOP_WIDTH)
    cell.rect("poly", centre[3] - 75, LOOP_HIGH, centre[5] + 75, LOOP_HIGH + LOOP_WIDTH)
    cell.gate(4, bottom, top)
    cell.gate(7, bottom, top)

    a2_contact = centre[3] - 70
    cell.gate_contact(centre[7], row_low)
    cell.gate_contact(centre[7], row_high)
    cell.gate_contact(centre[4], row_mid)
    cell.gate_contact(a2_contact, row_mid)
    cell.gate_contact(centre[1], row_mid)
    cell.npc()

    # supply straps
    for k in (2, 3, 7):
        x = column[k]
        cell.li(x - 100, 0, x + 100, n_contact(k)[2])
        cell.li(x - 100, p_contact(k)[1], x + 100, HEIGHT)

    # hold nodes nh and ph
    for k in (1, 4):
        x = column[k]
        cell.li(x - 100, n_contact(k)[1], x + 100, hook_low + 100)
        cell.li(x - 100, hook_high - 100, x + 100, p_contact(k)[2])
    cell.li(column[1] - 100, hook_low - 100, column[4] + 100, hook_low + 100)
    cell.li(column[1] - 100, hook_high - 100, column[4] + 100, hook_high + 100)

    # xb to the output inverter's gate, once from each strip
    x = column[5]
    x_end = centre[7] + 85 + 80
    cell.li(x - 100, n_contact(5)[1], x + 100, row_low + 100)
    cell.li(x - 100, row_low - 100, x_end, row_low + 100)
    cell.li(x - 100, row_high - 100, x + 100, p_contact(5)[2])
    cell.li(x - 100, row_high - 100, x_end, row_high + 100)

    # output Y up the last site, and across to the hold gate
    x = column[8]
    edge = cell.width - nm(FRAME["li1_side"])
    n_high = n_contact(8)[2]
    p_low = p_contact(8)[1]
    cell.li(x - 100, n_high - 200, edge, n_high)
    cell.li(edge - 200, n_high - 200, edge, p_low + 200)
    cell.li(x - 100, p_low, edge, p_low + 200)
    cell.li(centre[4] - 85 - 80, row_mid - 100, edge, row_mid + 100)
    cell.pin("Y", x - 100, n_contact(8)[1], x + 100, n_high)

    # inputs
    pin_low = hook_low + 100 + LI_SPACE
    pin_high = hook_high - 100 - LI_SPACE
    x = column[3]
    cell.li(x - 100, row_mid - 100, a2_contact + 85 + 80, row_mid + 100)
    cell.pin("A", x - 100, pin_low, x + 100, pin_high)
    x = column[2]
    cell.li(centre[1] - 85 - 80, row_mid - 100, x + 100, row_mid + 100)
    cell.pin("B", x - 100, pin_low, x + 100, pin_high)
    return cell
