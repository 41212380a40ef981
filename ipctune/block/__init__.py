# =============================================================================
# __init__.py  the pipe4_arb2 block and its checks
# =============================================================================


import os
from pathlib import Path


class BlockError(Exception):
    """A block step that failed, with the file or step named."""


def kit_file(relative: str, what: str) -> Path:
    """A file of the kit under PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError(f"PDK_ROOT is not set, so {what} is not found")
    path = Path(root) / relative
    if not path.is_file():
        raise BlockError(f"{path}: {what} is missing")
    return path
