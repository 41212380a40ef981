# =============================================================================
# __init__.py  the pipe4_arb2 block and its checks
# =============================================================================


class BlockError(Exception):
    """A block step that failed, with the file or step named."""
