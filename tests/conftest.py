# =============================================================================
# conftest.py  helpers shared by the tests
# =============================================================================

import shutil
import subprocess
from pathlib import Path


def patched_copy(source: Path, patch: Path, folder: Path) -> Path:
    """A copy of source in folder with a deliberate test change applied."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(source).name
    shutil.copy(source, copy)
    subprocess.run(["patch", "-p1", "-s", "--fuzz=0", "-d", str(folder), "-i", str(patch)],
                   check=True)
    assert copy.read_text() != Path(source).read_text()
    return copy
