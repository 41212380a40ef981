# =============================================================================
# errors.py  errors that point at a file and line
# =============================================================================

from __future__ import annotations

import os
from pathlib import Path


class SourceError(Exception):
    """An input file that cannot be read or breaks a rule, with its place."""

    def __init__(self, message: str, path: str | os.PathLike | None = None,
                 line: int | None = None):
        self.message = message
        self.path = None if path is None else Path(path)
        self.line = line
        where = "" if path is None else str(path)
        if line is not None:
            where += f":{line}"
        super().__init__(f"{where}: {message}" if where else message)
