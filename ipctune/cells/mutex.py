# ============================================================================
# mutex.py  mutual exclusion element generator
# ============================================================================

from ..layout import Cell, GenerateError, straps, wire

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

# li1 alone cannot cross the latch and the filters, so poly carries four
# nets: the two g1b gates of the right half are joined over the pfets, G1
# reaches its gate in site 3 over the pfets and down the gap, G2 reaches its
# gate in site 9 under the nfets, and each grant's nfet and pfet contacts meet
# through a short poly line in the gap.
ROUTES = {
    "R1":  ("po 3B 3P", "ct 3B", "li 3B 4B", "li 4B 4M1"),
    "R2":  ("po 23B 23P", "ct 23B", "li 22B 23B", "li 22B 22M1"),
    "g1b": ("li 2N 2P", "li 2M3 6M3", "li 6M3 6T", "li 6T 17T", "ct 17T",
            "po 17T 21T", "po 17N 17T", "po 21N 21T"),
    "g2b": ("li 24N 24P", "li 20M3 24M3", "li 20M2 20P", "li 5M2 20M2", "ct 5M2",
            "po 5B 5P", "po 5B 9B", "po 9B 9P"),
    "G1":  ("li 18N 18M1", "li 15M1 18M1", "li 16M3 16P", "li 15M3 16M3", "ct 15M1", "ct 15M3",
            "po 15M1 15M3", "po 14M3 15M3", "po 14M3 14T", "po 7T 14T", "po 7N 7T"),
    "G2":  ("li 8N 8M1", "li 8M1 12M1", "li 10M3 10P", "li 10M3 12M3", "ct 12M1", "ct 12M3",
            "po 12M1 12M3", "li 12B 12M1", "li 12B 13B", "ct 13B", "po 13B 19B", "po 19B 19P"),
}

PINS = {"R1": (4, "B", "M1"), "R2": (22, "B", "M1"), "G1": (16, "M3", "P"), "G2": (10, "M3", "P")}

# The latch nodes are labelled so that the mutex bench reaches them by name
# in the extracted netlist.
LABELS = ("g1b", "g2b")


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def mutex_1(widths, name="mutex_1"):
    cell = Cell(name, SITES)
    for kind, gates, nodes in (("n", N_GATES, (N_LEFT, N_RIGHT)), ("p", P_GATES, (P_LEFT, P_RIGHT))):
        for first, names, strip in zip(FIRST, gates, nodes):
            cell.strip(kind, first, strip, [widths[device] for device in names])
    cell.implants()

    n_widths = {widths[device] for device in N_GATES[0] + N_GATES[1]}
    p_widths = {widths[device] for device in P_GATES[0] + P_GATES[1]}
    if len(n_widths) > 1 or len(p_widths) > 1:
        raise GenerateError(f"{name}: every nfet and every pfet must have one width, because the wiring "
                            "between the strips is drawn for one nfet and one pfet width")
    straps(cell, VGND_TAPS, VPWR_TAPS)
    wire(cell, ROUTES, PINS, ROWS, labels=LABELS)
    return cell
