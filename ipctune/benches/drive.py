# =============================================================================
# drive.py  drive cells and c2_2 beside their kit counterparts
# =============================================================================

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ipctune.benches import cost, handshake
from ipctune.benches.deck import (KIT_LEF, BenchError, Setup, cell_area, cell_load, check_netlists,
                                  report, signoff_setup)
from ipctune.characterise import CharacteriseError, ports
from ipctune.tech import load_tech
from ipctune.views import lef_size

DRIVER = cost.DRIVER
WHAT = "drive bench"
LEF = "lef/{cell}.lef"

# Kit body pins go to the rail of the same side, as in every bench deck.
BODIES = {"VNB": "VGND", "VPB": "VPWR"}


@dataclass(frozen=True)
class Counterpart:
    cell: str
    kit:  str


DRIVES = (Counterpart("inv_4", "sky130_fd_sc_hd__inv_4"),
          Counterpart("buf_2", "sky130_fd_sc_hd__buf_2"))
C2_2 = Counterpart("c2_2", handshake.C2_2.sides[1].cell)
TIE = Counterpart("tie", "sky130_fd_sc_hd__conb_1")
COUNTERPARTS = (*DRIVES, TIE, C2_2)

CELLS = (*(one.cell for one in DRIVES), C2_2.cell, *(one.kit for one in DRIVES), C2_2.kit, DRIVER)


# -----------------------------------------------------------------------------
# Kit cell in our cell's deck
# -----------------------------------------------------------------------------

def subckt_ports(path: Path, cell: str) -> list[str]:
    try:
        return ports(Path(path), cell)
    except CharacteriseError:
        raise BenchError(f"{cell} ports: no .subckt {cell} with ports in {path}") from None


def wrapper(counterpart: Counterpart, name: str, ours: list[str], kit: list[str]) -> str:
    """Subcircuit `name` with our cell's ports around one instance of the kit cell."""
    known = {port.upper(): port for port in ours}
    nodes = []
    for pin in kit:
        node = BODIES.get(pin.upper(), pin).upper()
        if node not in known:
            raise BenchError(f"{counterpart.kit} pin {pin}: {counterpart.cell} has no port "
                             f"{node} ({' '.join(ours)})")
        nodes.append(known[node])
    if unused := [port for port in ours if port not in nodes]:
        raise BenchError(f"{counterpart.kit}: no pin reaches the {counterpart.cell} ports "
                         f"{' '.join(unused)}")
    return "\n".join([f"* {name}.spice  {counterpart.kit} with the ports of {counterpart.cell}",
                      "* Written by ipctune.benches.drive for one run.",
                      f".subckt {name} {' '.join(ours)}",
                      f"XKIT {' '.join(nodes)} {counterpart.kit}",
                      f".ends {name}", ""])


def kit_deck(deck: Path, counterpart: Counterpart, name: str) -> str:
    """The cost deck with its instance of our cell pointed at the wrapper `name`."""
    lines = Path(deck).read_text().splitlines()
    found = [index for index, line in enumerate(lines)
             if line[:1] in ("x", "X") and line.split()[-1].lower() == counterpart.cell.lower()]
    if len(found) != 1:
        raise BenchError(f"{counterpart.kit}: {deck} must instantiate {counterpart.cell} on one "
                         f"line, found {len(found)}")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join([*words[:-1], name])
    note = f"* {counterpart.kit} in place of {counterpart.cell}, written by ipctune.benches.drive"
    return "\n".join([lines[0], note, *lines[1:], ""])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def compare(counterpart: Counterpart, setup: Setup, folder: Path,
            params: dict[str, float] | None = None,
            deck: Path | None = None) -> tuple[cost.Terms, cost.Terms]:
    """Cost terms of our cell and of its kit counterpart in the same deck."""
    cell, kit = counterpart.cell, counterpart.kit
    what = f"{cell} and {kit} drive"
    netlists = dict(setup.netlists)
    for needed in (cell, kit, DRIVER):
        if needed not in netlists:
            raise BenchError(f"{what}: no {needed} netlist in the run {setup.name}")
    check_netlists(setup, what)
    params = params or cost.parameters(cell)
    deck = Path(deck) if deck else cost.deck_path(cell)
    if not deck.is_file():
        raise BenchError(f"{what}: deck {deck} not found")

    ours = cost.run(cell, setup, Path(folder) / cell, params, deck)

    # The kit run writes the same waveform file name, so it has a folder of
    # its own, and its errors are renamed because the cost bench names our cell.
    kit_folder = Path(folder) / kit
    (kit_folder / "deck").mkdir(parents=True, exist_ok=True)
    name = f"kit_{cell}"
    shell = kit_folder / f"{name}.spice"
    shell.write_text(wrapper(counterpart, name, subckt_ports(netlists[cell], cell),
                             subckt_ports(netlists[kit], kit)))
    source = kit_folder / "deck" / deck.name
    source.write_text(kit_deck(deck, counterpart, name))
    kit_setup = Setup(setup.name, setup.vdd, setup.header, (*setup.netlists, (name, shell)))
    try:
        theirs = cost.run(cell, kit_setup, kit_folder, params, source)
    except BenchError as error:
        raise BenchError(f"{kit} in the {cell} deck: {error}") from None
    return ours, theirs


def figures(counterpart: Counterpart, ours: cost.Terms, theirs: cost.Terms) -> dict[str, float]:
    cell = counterpart.cell
    out = {}
    for prefix, terms in ((cell, ours), (f"kit_{cell}", theirs)):
        out.update((f"{prefix}_{name}", value) for name, value in cost.figures(terms).items())
    out[f"{cell}_delay_ratio"] = ours.delay / theirs.delay
    out[f"{cell}_energy_ratio"] = ours.energy / theirs.energy
    return out


def c2_pair(setup: Setup, folder: Path, areas: tuple[float, float], tech=None,
            params: dict[str, float] | None = None) -> dict[str, float]:
    """c2_2 beside maj3_2 in the handshake bench, on the load of its drive."""
    tech = tech or load_tech()
    params = params or handshake.parameters(tech) | {"load": cell_load(C2_2.cell, tech)}
    return handshake.run(setup, Path(folder) / C2_2.cell, areas, params=params, pair=handshake.C2_2)


def run(setup: Setup, folder: Path, c2_areas: tuple[float, float], tech=None) -> dict[str, float]:
    tech = tech or load_tech()
    out = {}
    for counterpart in DRIVES:
        params = cost.parameters(counterpart.cell, tech)
        out.update(figures(counterpart, *compare(counterpart, setup, folder, params)))
    out.update(c2_pair(setup, folder, c2_areas, tech))
    return out


# -----------------------------------------------------------------------------
# Areas
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Area:
    """LEF sizes in um of our cell and its kit counterpart, and our template height."""

    counterpart: Counterpart
    width:       float
    height:      float
    kit_width:   float
    kit_height:  float
    site:        float

    @property
    def area(self) -> float:
        return self.width * self.height

    @property
    def kit_area(self) -> float:
        return self.kit_width * self.kit_height

    @property
    def kit_area_in_template(self) -> float:
        """The kit cell's width at our height."""
        return self.kit_width * self.height


def size(lef: Path, cell: str) -> tuple[float, float]:
    path = Path(os.path.expandvars(str(lef)))
    try:
        return lef_size(path, cell)
    except (OSError, ValueError) as error:
        raise BenchError(f"{cell} area: {error}") from None


def areas(lef: str = LEF, kit_lef: str = KIT_LEF, tech=None,
          counterparts: tuple[Counterpart, ...] = COUNTERPARTS) -> list[Area]:
    tech = tech or load_tech()
    site = float(tech["frame"]["site_width"])
    found = []
    for counterpart in counterparts:
        width, height = size(Path(lef.format(cell=counterpart.cell)), counterpart.cell)
        kit_width, kit_height = size(Path(kit_lef), counterpart.kit)
        found.append(Area(counterpart, width, height, kit_width, kit_height, site))
    return found


def area_table(rows: list[Area]) -> str:
    """Markdown table of our areas beside the kit's, at its height and at ours."""
    if not rows:
        raise BenchError("area table: no cells")
    kit_height = {row.kit_height for row in rows}
    height = {row.height for row in rows}
    if len(kit_height) != 1 or len(height) != 1:
        raise BenchError(f"area table: cells of more than one height (ours {sorted(height)}, "
                         f"kit {sorted(kit_height)})")
    low, high = f"{kit_height.pop():g} um", f"{height.pop():g} um"
    lines = [f"| Cell | Sites | Area (um²) | Kit cell | Kit sites | Kit area at {low} (um²) "
             f"| Kit area at {high} (um²) | Ratio at {low} | Ratio at {high} |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.counterpart.cell} | {row.width / row.site:g} | {row.area:.4f} "
                     f"| {row.counterpart.kit} | {row.kit_width / row.site:g} | {row.kit_area:.4f} "
                     f"| {row.kit_area_in_template:.4f} | {row.area / row.kit_area:.3f} "
                     f"| {row.area / row.kit_area_in_template:.3f} |")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.drive",
                                     description="drive cells and c2_2 beside their kit counterparts")
    parser.add_argument("--lef", default=LEF, help="LEF of each of our cells, with {cell}")
    parser.add_argument("--kit-lef", default=KIT_LEF, help="LEF of the kit's cells")
    parser.add_argument("--areas", action="store_true",
                        help="print the area table and simulate nothing")
    args = parser.parse_args(argv)

    if args.areas:
        try:
            print(area_table(areas(args.lef, args.kit_lef)), end="")
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    def measured():
        setup, folder = signoff_setup(list(CELLS), WHAT)
        c2_areas = (cell_area(Path(args.lef.format(cell=C2_2.cell)), C2_2.cell),
                    cell_area(Path(args.kit_lef), C2_2.kit))
        return run(setup, folder, c2_areas)

    return report(measured)


if __name__ == "__main__":
    sys.exit(main())
