# ============================================================================
# __init__.py  cell generators by name
# ============================================================================

from . import c2, inv, mutex, wells

GENERATORS = {
    "tap": (wells.tap, ()),
    "fill": (wells.fill, ()),
    "inv_1": (inv.inv_1, inv.DEVICES),
    "c2_1": (c2.c2_1, c2.DEVICES),
    "mutex_1": (mutex.mutex_1, mutex.DEVICES),
}
