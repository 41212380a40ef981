# =============================================================================
# deck.py  bench decks with their corner and cells
# =============================================================================

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ipctune import ngspice
from ipctune.characterise import Corner
from ipctune.tech import ROOT, load_tech
from ipctune.views import lef_area

DECKS = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


class BenchError(Exception):
    """A bench run that gave no figure, with the cell and figure named."""


@dataclass(frozen=True)
class Setup:
    """Model cards, supply and cell netlists of one run.

    header holds the cards that load the models and set the temperature and
    the parameter vdd. netlists maps each cell to the file that defines it.
    """

    name:     str
    vdd:      float
    header:   str
    netlists: tuple[tuple[str, Path], ...]


def own_setup(corner: Corner, netlists: dict[str, Path], vdd: float | None = None) -> Setup:
    """A run of the project's own, as the tuner makes for a candidate."""
    vdd = corner.vdd if vdd is None else vdd
    header = ngspice.header(corner.process, corner.temp, []) + f"\n.param vdd={vdd}"
    return Setup(f"{corner.name}, {vdd:g} V", vdd, header,
                 tuple((cell, Path(path)) for cell, path in netlists.items()))


def extracted(cells: list[str], folder: Path = EXTRACTED) -> dict[str, Path]:
    return {cell: Path(folder) / f"{cell}.spice" for cell in cells}


def signoff_setup(cells: list[str], what: str, environ=os.environ) -> tuple[Setup, Path]:
    """The run that signoff asks for, and its folder.

    signoff gives one header and one netlist of every cell. Errors name
    `what`, the figure that the bench would have printed.
    """
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                               "SIGNOFF_DIR")
               if not environ.get(key)]
    if missing:
        raise BenchError(f"{what}: not run by signoff: {' '.join(missing)} not set")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"{what}: SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']}") from None
    name = f"{environ['SIGNOFF_CORNER']}, {vdd:g} V"
    if environ.get("SIGNOFF_SEED"):
        name += f", sample {environ['SIGNOFF_SEED']}"
    header = Path(environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"{what}: signoff header {header} not found")
    netlist = Path(environ["SIGNOFF_NETLIST"])
    setup = Setup(name, vdd, f'.include "{header.resolve()}"', tuple((cell, netlist) for cell in cells))
    return setup, Path(environ["SIGNOFF_DIR"])


def report(figures) -> int:
    """Print what `figures()` returns for signoff, or its error; the exit code."""
    try:
        print_figures(figures())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def check_netlists(setup: Setup, what: str) -> None:
    """Every cell must have a file and a .subckt of its own name in it."""
    for cell, path in setup.netlists:
        if not path.is_file():
            raise BenchError(f"{what}: {cell} netlist {path} not found (run make extract)")
        pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
        if not pattern.search(path.read_text(errors="replace")):
            raise BenchError(f"{what}: no .subckt {cell} in {path}")


def sources(deck: Path) -> set[str]:
    """Names of the voltage sources of a deck, in lower case."""
    return {line.split()[0].lower() for line in deck.read_text().splitlines()
            if line[:1] in "vV" and len(line.split()) > 2}


def require_sources(deck: Path, names: tuple[str, ...], what: str) -> None:
    """Refuse a deck that lacks a supply whose current a figure reads."""
    if not deck.is_file():
        raise BenchError(f"{what}: deck {deck} not found")
    named = sources(deck)
    absent = [name.upper() for name in names if name.lower() not in named]
    if absent:
        raise BenchError(f"{what}: no supply source {' '.join(absent)} in {deck}")


def stimulus(tech=None) -> dict[str, float]:
    """Driver ramp and output load of every bench.

    The ramp runs rail to rail in the fourth slew of the characterisation
    grid over 0.6, since the grid's slews are 20% to 80%. The load is the
    tuning load of the technology file.
    """
    tech = tech or load_tech()
    slew = float(tech["characterisation"]["slews_ns"][3]) * 1e-9
    return {"ramp": slew / 0.6, "load": float(tech["tuning"]["load_ff"]) * 1e-15}


def cell_load(cell: str, tech=None) -> float:
    """Output load of `cell` in F, the tuning load times its drive in tuning.drive.

    A cell whose name gives a drive above 1 (inv_4, c2_2) must have an entry,
    so that a missing one cannot put it on the unit load. Other cells without
    an entry take the tuning load itself.
    """
    tech = tech or load_tech()
    tuning = tech.get("tuning") or {}
    try:
        unit = float(tuning["load_ff"]) * 1e-15
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{cell} load: tuning.load_ff of the technology file is missing or "
                         f"not a number") from None
    drives = tuning.get("drive", {})
    if not isinstance(drives, dict):
        raise BenchError(f"{cell} load: tuning.drive of the technology file is not a mapping")

    named = re.fullmatch(r".*_(\d+)", cell)
    if cell not in drives:
        if named and int(named[1]) > 1:
            raise BenchError(f"{cell} load: no tuning.drive entry for {cell} in the technology file")
        return unit
    drive = drives[cell]
    number = isinstance(drive, (int, float)) and not isinstance(drive, bool)
    if not number or not 0 < drive < float("inf"):
        raise BenchError(f"{cell} load: tuning.drive of {cell} is {drive!r}, not a positive number")
    return unit * drive


def compose(deck: Path, setup: Setup, params: dict[str, float]) -> str:
    """The deck with the run's models, cells and parameters put in after its title."""
    if not deck.is_file():
        raise BenchError(f"deck {deck} not found")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck}: the first line must be the deck's title")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    files = dict.fromkeys(path.resolve() for _, path in setup.netlists)
    return "\n".join([lines[0], setup.header,
                      *(f'.include "{path}"' for path in files),
                      ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()),
                      *body, ".end", ""])


def simulate(deck: Path, setup: Setup, params: dict[str, float], folder: Path, what: str) -> str:
    """Run the composed deck in `folder` and return its log."""
    text = compose(deck, setup, params)
    try:
        return ngspice.run(text, folder, deck.stem)
    except ngspice.SimulationError as error:
        raise BenchError(f"{what} at {setup.name}: {error}") from None


def read_waves(path: Path, columns: list[str], what: str):
    """Time and named waveforms of a file that the deck wrote with wrdata."""
    try:
        return ngspice.read_wrdata(path, columns)
    except ngspice.SimulationError as error:
        raise BenchError(f"{what}: {error}") from None


def cell_area(lef: Path, cell: str) -> float:
    """Area in um2 of MACRO `cell` in a LEF file, which may name $PDK_ROOT."""
    lef = Path(os.path.expandvars(str(lef)))
    try:
        return lef_area(lef, cell)
    except (OSError, ValueError) as error:
        raise BenchError(f"{cell} area: {error}") from None


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
