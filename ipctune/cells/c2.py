# ============================================================================
# c2.py  static C-element generators
# ============================================================================

from ..layout import Cell, straps, wire


# ----------------------------------------------------------------------------
# Stack and one-finger output
# ----------------------------------------------------------------------------

# Gates B2, A2, YH, A, B in sites 1 to 5, an empty site, and the output
# inverter X in site 7, so the inverter's widths are free of the stack's.
# Both hold nodes lie left of xb. The VGND node runs under the empty site
# with a contact on each side, and the VPWR node only reaches the rail next
# to X, because pin B takes the column at the empty site's left edge.
N_NODES = ["nh", "VGND", "nh", "xb", None, "VGND", "VGND", "Y"]
P_NODES = ["ph", "VPWR", "ph", "xb", None, None, "VPWR", "Y"]
N_GATES = ["MN_B2", "MN_A2", "MN_YH", "MN_A", "MN_B", None, "MN_X"]
P_GATES = ["MP_B2", "MP_A2", "MP_YH", "MP_A", "MP_B", None, "MP_X"]
DEVICES = tuple(name for name in N_GATES + P_GATES if name)
SITES = 9
ROWS = 3
VGND_TAPS = (2, 6, 7)
VPWR_TAPS = (2, 7)

# A2 joins A under the nfets and B2 joins B over the pfets, because the hold
# node straps close the middle of sites 1 and 2. xb crosses the Y row to the
# inverter through a poly line in the empty site, which turns into the
# inverter's gate over the third row.
ROUTES = {
    "A":  ("po 5B 5P", "po 5B 9B", "po 9B 9P", "ct 9B", "li 9B 10B", "li 10B 10N"),
    "B":  ("po 3N 3T", "po 3T 11T", "po 11N 11T", "ct 11T", "li 11T 12T", "li 12P 12T"),
    "Y":  ("po 7N 7P", "ct 7M2", "li 7M2 16M2", "li 16N 16P"),
    "nh": ("li 2N 2M1", "li 2M1 6M1", "li 6N 6M1"),
    "ph": ("li 2M3 2P", "li 2M3 6M3", "li 6M3 6P"),
    "xb": ("li 8N 8M1", "li 8M1 13M1", "li 8M3 8P", "li 8M3 13M3", "ct 13M1", "ct 13M3",
           "po 13M1 13M3", "po 13M3 15M3", "po 15N 15P"),
}

PINS = {"A": (10, "B", "N"), "B": (12, "P", "T"), "Y": (16, "N", "P")}


# ----------------------------------------------------------------------------
# Two-finger output
# ----------------------------------------------------------------------------

# X2 sits in site 8 and shares the Y contact with X1, so both fingers keep
# one width. Its source is strapped to each rail at boundary 9, and its gate
# joins X1's on the third row.
N_NODES_2 = N_NODES + ["VGND"]
P_NODES_2 = P_NODES + ["VPWR"]
N_GATES_2 = N_GATES[:-1] + ["MN_X1", "MN_X2"]
P_GATES_2 = P_GATES[:-1] + ["MP_X1", "MP_X2"]
DEVICES_2 = tuple(name for name in N_GATES_2 + P_GATES_2 if name)
SITES_2 = SITES + 1
VGND_TAPS_2 = VGND_TAPS + (9,)
VPWR_TAPS_2 = VPWR_TAPS + (9,)
ROUTES_2 = {**ROUTES, "xb": ROUTES["xb"] + ("po 15M3 17M3", "po 17N 17P")}


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------

def _c_element(name, widths, sites, nodes, gates, taps, routes):
    cell = Cell(name, sites)
    for kind, strip_nodes, strip_gates in zip("np", nodes, gates):
        cell.strip(kind, 1, strip_nodes, [widths[device] if device else None for device in strip_gates])
    cell.implants()
    straps(cell, *taps)
    wire(cell, routes, PINS, ROWS)
    return cell


def c2_1(widths, name="c2_1"):
    return _c_element(name, widths, SITES, (N_NODES, P_NODES), (N_GATES, P_GATES),
                      (VGND_TAPS, VPWR_TAPS), ROUTES)


def c2_2(widths, name="c2_2"):
    return _c_element(name, widths, SITES_2, (N_NODES_2, P_NODES_2), (N_GATES_2, P_GATES_2),
                      (VGND_TAPS_2, VPWR_TAPS_2), ROUTES_2)
