# ============================================================================
# __init__.py  cell generators by name
# ============================================================================

from . import buf, c2, inv, mutex, tie, wells

GENERATORS = {
    "tap": (wells.tap, ()),
    "fill": (wells.fill, ()),
    "inv_1": (inv.inv_1, inv.DEVICES),
    "inv_4": (inv.inv_4, inv.DEVICES_4),
    "buf_2": (buf.buf_2, buf.DEVICES),
    "tie": (tie.tie, tie.DEVICES),
    "c2_1": (c2.c2_1, c2.DEVICES),
    "c2_2": (c2.c2_2, c2.DEVICES_2),
    "mutex_1": (mutex.mutex_1, mutex.DEVICES),
}
