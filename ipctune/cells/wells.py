# ============================================================================
# wells.py  tap and fill cells
# ============================================================================

from ..layout import Cell


def tap(widths, name="tap"):
    return Cell(name, 1, ties=True)


def fill(widths, name="fill"):
    return Cell(name, 1, ties=False)
