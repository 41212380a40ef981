# =============================================================================
# conftest.py  helpers shared by the tests
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from ipctune import arcs as arclib
from ipctune import characterise as ch
from ipctune.switch import FUNCTIONS

REPO = Path(__file__).resolve().parents[1]

# Generated cells and their widths in sites
GENERATED = ("tap", "fill", "inv_1", "c2_1", "mutex_1", "inv_4", "buf_2", "tie", "c2_2")
SITES = {"tap": 1, "fill": 1, "inv_1": 3, "inv_4": 6, "buf_2": 6, "tie": 3,
         "c2_1": 9, "c2_2": 10, "mutex_1": 13}

# Drive cells and the tie, with their areas from the LEF of commit 9e00ed7
DRIVE_CELLS = ["inv_4", "buf_2", "tie", "c2_2"]
DRIVE_AREAS = {"inv_4": 11.2608, "buf_2": 11.2608, "tie": 5.6304, "c2_2": 18.768}


def patched_copy(source: Path, patch: Path, folder: Path) -> Path:
    """A copy of source in folder with a deliberate test change applied."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(source).name
    shutil.copy(source, copy)
    subprocess.run(["patch", "-p1", "-s", "--fuzz=0", "-d", str(folder), "-i", str(patch)],
                   check=True)
    assert copy.read_text() != Path(source).read_text()
    return copy


def write_gds(path, rects, labels, tech, name=None, extra=()):
    """A GDS of tech-layer rectangles and labels, and any extra gdstk shapes, top cell named after the file."""
    pairs = {layer: tuple(pair) for layer, pair in tech["layers"].items()}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name or Path(path).stem)
    for layer, x0, y0, x1, y1 in rects:
        number, datatype = pairs[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in labels:
        number, texttype = pairs[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    for shape in extra:
        cell.add(shape)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path


def synthetic_model(name: str) -> ch.CellModel:
    """A model of the cell whose k-th arc has a delay table point of 0.38 + k ns,
    distinct transition tables and 2 fF pins."""
    function = FUNCTIONS[name]
    model = ch.CellModel(name, function)
    base = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.1) + 0.05
    for index, arc in enumerate(arclib.find_arcs(function)):
        model.arcs.append(ch.ArcTables(arc, base + index, base + 0.5 * index,
                                       np.full((7, 7), 0.001), 0.002))
    model.leakage = {node: 0.1 * (index + 1)
                     for index, node in enumerate(arclib.reachable(function))}
    return model


def ipctune(*arguments, cwd):
    """The package's command line, run from outside the repository."""
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(
        filter(None, [str(REPO), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "ipctune", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="session")
def generated(tmp_path_factory):
    """Folder of generated cells, found or made on first use inside a test."""
    state = {}

    def folder():
        if "error" in state:
            pytest.fail(state["error"])
        if "dir" in state:
            return state["dir"]

        build = REPO / "build" / "gds"
        if all((build / f"{name}.gds").is_file() for name in GENERATED):
            state["dir"] = build
            return build

        work = tmp_path_factory.mktemp("build")
        result = ipctune("cells", *GENERATED, "--out", str(work), cwd=work)
        missing = [name for name in GENERATED if not (work / "gds" / f"{name}.gds").is_file()]
        if result.returncode != 0 or missing:
            state["error"] = (f"cell generator failed (exit {result.returncode}, missing {missing})\n"
                              f"{result.stderr[-2000:]}")
            pytest.fail(state["error"])
        state["dir"] = work / "gds"
        return state["dir"]

    return folder
