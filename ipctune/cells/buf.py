# ============================================================================
# buf.py  buffer generator
# ============================================================================

from ..layout import Cell, straps, wire

# The input inverter A in site 1, an empty site, and the output fingers X1
# and X2 in sites 3 and 4. The source of A reaches the VGND and VPWR contacts
# on the far side of the empty site, so the input widths are free of the
# output's and the column at the empty site's left edge carries pin A.
N_NODES = ["xb", None, "VGND", "X", "VGND"]
P_NODES = ["xb", None, "VPWR", "X", "VPWR"]
N_GATES = ["MN_A", None, "MN_X1", "MN_X2"]
P_GATES = ["MP_A", None, "MP_X1", "MP_X2"]
DEVICES = tuple(name for name in N_GATES + P_GATES if name)
SITES = 6
ROWS = 2
TAPS = (3, 5)

# The gate of A is contacted under the nfets, where neither the xb column nor
# the pin column holds a strap. xb crosses over pin A to a contact in the
# empty site and joins the output gates through a poly bar.
ROUTES = {
    "A":  ("po 3B 3P", "ct 3B", "li 3B 4B"),
    "xb": ("li 2N 2P", "li 2M2 5M2", "ct 5M2", "po 5M2 9M2", "po 7N 7P", "po 9N 9P"),
}

PINS = {"A": (4, "B", "M1"), "X": (8, "N", "P")}


def buf_2(widths, name="buf_2"):
    cell = Cell(name, SITES)
    cell.strip("n", 1, N_NODES, [widths[device] if device else None for device in N_GATES])
    cell.strip("p", 1, P_NODES, [widths[device] if device else None for device in P_GATES])
    cell.implants()
    straps(cell, TAPS, TAPS)
    wire(cell, ROUTES, PINS, ROWS)
    return cell
