# ============================================================================
# wells.py  tap and fill cells
# ============================================================================

from ..layout import Cell


def tap(widths):
    return Cell("tap", 1, ties=True)


def fill(widths):
    return Cell("fill", 1, ties=False)
