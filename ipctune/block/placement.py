# =============================================================================
# placement.py  figures and tap distances of a placed block
# =============================================================================

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ipctune.block import BlockError
from ipctune.views import lef_size

TAP  = "tap"
FILL = "fill"

# signoff's tap distance for sky130, from a cell's centre to a tap on each
# of its two wells
TAP_DISTANCE_UM = 15.0

POINT = re.compile(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)")


@dataclass
class Row:
    name:   str
    x:      float
    y:      float
    orient: str
    count:  int
    step:   float


@dataclass
class Component:
    name:   str
    master: str
    x:      float
    y:      float
    orient: str


@dataclass
class Placement:
    die:        tuple[float, float, float, float]
    rows:       list[Row] = field(default_factory=list)
    components: list[Component] = field(default_factory=list)
    wire_um:    dict[str, float] = field(default_factory=dict)


# -----------------------------------------------------------------------------
# DEF
# -----------------------------------------------------------------------------

def sections(text: str, path: Path) -> dict[str, list[str]]:
    """Statements of COMPONENTS and NETS, and the header lines."""
    found: dict[str, list[str]] = {"header": []}
    current = "header"
    statement = ""
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("COMPONENTS", "NETS", "SPECIALNETS", "PINS", "VIAS", "BLOCKAGES"):
            current = words[0]
            found[current] = []
            continue
        if words[0] == "END" and len(words) == 2 and words[1] == current:
            if statement.strip():
                raise BlockError(f"{path}: {current} ends inside a statement")
            current = "header"
            continue
        if current == "header":
            found[current].append(line.strip())
            continue
        statement += " " + line.strip()
        if statement.rstrip().endswith(";"):
            found[current].append(statement.strip())
            statement = ""
    return found


def read_def(path: Path) -> Placement:
    if not path.is_file():
        raise BlockError(f"{path}: DEF is missing")
    parts = sections(path.read_text(), path)
    for name in ("COMPONENTS", "NETS"):
        if name not in parts:
            raise BlockError(f"{path}: no {name} section")

    units = None
    die = None
    rows = []
    for line in parts["header"]:
        words = line.rstrip(";").split()
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            units = float(words[3])
        elif words[:1] == ["DIEAREA"]:
            numbers = [float(word) for word in words if re.fullmatch(r"-?\d+", word)]
            if len(numbers) != 4:
                raise BlockError(f"{path}: DIEAREA is not a rectangle: {line}")
            die = tuple(numbers)
        elif words[:1] == ["ROW"]:
            if len(words) < 11 or words[6] != "DO" or words[8] != "BY":
                raise BlockError(f"{path}: unparsed ROW: {line}")
            rows.append(Row(words[1], float(words[3]), float(words[4]), words[5],
                            int(words[7]), float(words[11]) if len(words) > 11 else 0.0))
    if units is None or die is None or not rows:
        raise BlockError(f"{path}: UNITS, DIEAREA or ROW is missing")

    scale = 1.0 / units
    placement = Placement(die=tuple(value * scale for value in die))
    placement.rows = [Row(row.name, row.x * scale, row.y * scale, row.orient, row.count,
                          row.step * scale) for row in rows]

    component = re.compile(r"- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;")
    for statement in parts["COMPONENTS"]:
        match = component.fullmatch(statement)
        if not match:
            raise BlockError(f"{path}: unplaced or unparsed component: {statement}")
        name, master, x, y, orient = match.groups()
        placement.components.append(Component(name, master, float(x) * scale,
                                              float(y) * scale, orient))

    for statement in parts["NETS"]:
        for layer, length in wires(statement, path):
            placement.wire_um[layer] = placement.wire_um.get(layer, 0.0) + length * scale
    return placement


def wires(statement: str, path: Path) -> list[tuple[str, float]]:
    """Layer and length of each routed segment of one net."""
    found = []
    for part in re.split(r"\+ ROUTED|\bNEW\b", statement)[1:]:
        words = part.split()
        if not words:
            raise BlockError(f"{path}: empty route in: {statement}")
        layer = words[0]
        points = []
        x = y = None
        for match in POINT.finditer(part):
            x = x if match.group(1) == "*" else float(match.group(1))
            y = y if match.group(2) == "*" else float(match.group(2))
            if x is None or y is None:
                raise BlockError(f"{path}: route starts with '*': {statement}")
            points.append((x, y))
        if not points:
            raise BlockError(f"{path}: route without a point: {statement}")
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            found.append((layer, abs(x2 - x1) + abs(y2 - y1)))
    return found


# -----------------------------------------------------------------------------
# LEF
# -----------------------------------------------------------------------------

def macro_sizes(lefs: dict[str, Path]) -> dict[str, tuple[float, float]]:
    """Width and height of each cell, from its LEF."""
    sizes = {}
    for cell, path in lefs.items():
        if not path.is_file():
            raise BlockError(f"{path}: LEF is missing")
        try:
            sizes[cell] = lef_size(path, cell)
        except ValueError as error:
            raise BlockError(str(error)) from error
    return sizes


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(placement: Placement, sizes: dict[str, tuple[float, float]]) -> dict:
    missing = sorted({part.master for part in placement.components} - set(sizes))
    if missing:
        raise BlockError(f"no LEF size for {', '.join(missing)}")
    height = {sizes[part.master][1] for part in placement.components}
    if len(height) != 1:
        raise BlockError(f"cells of more than one height: {sorted(height)}")
    row_height = height.pop()

    area = lambda part: sizes[part.master][0] * sizes[part.master][1]
    logic = [part for part in placement.components if part.master not in (TAP, FILL)]
    taps = [part for part in placement.components if part.master == TAP]
    core = sum(row.count * row.step * row_height for row in placement.rows)
    x1, y1, x2, y2 = placement.die
    return {
        "die_area_um2":    (x2 - x1) * (y2 - y1),
        "core_area_um2":   core,
        "cells":           dict(sorted(Counter(part.master for part in placement.components).items())),
        "cell_area_um2":   sum(area(part) for part in logic),
        "utilisation_pct": 100.0 * sum(area(part) for part in logic + taps) / core,
        "wire_um":         sum(placement.wire_um.values()),
        "wire_um_by_layer": dict(sorted(placement.wire_um.items())),
    }


def wells(row: Row, height: float) -> dict[str, float]:
    """Height of the rail that each well of a row lies on."""
    top, bottom = round(row.y + height, 6), round(row.y, 6)
    if row.orient in ("N", "FN"):
        return {"nwell": top, "pwell": bottom}
    if row.orient in ("S", "FS"):
        return {"nwell": bottom, "pwell": top}
    raise BlockError(f"row {row.name}: orientation {row.orient} is not a standard-cell row")


def tap_distances(placement: Placement, sizes: dict[str, tuple[float, float]]) -> list[tuple[str, str, float]]:
    """Distance from each cell's centre to the nearest tap on each of its wells.

    Rows alternate in orientation, so a well is shared by the two rows on
    either side of its rail, and a tap in either row reaches it.
    """
    rows = {row.y: row for row in placement.rows}
    height = sizes[TAP][1]

    def cell_wells(part: Component) -> dict[str, float]:
        if part.y not in rows:
            raise BlockError(f"{part.name} is not on a row")
        return wells(rows[part.y], height)

    centre = lambda part: part.x + sizes[part.master][0] / 2
    taps = [part for part in placement.components if part.master == TAP]
    found = []
    for part in placement.components:
        if part.master in (TAP, FILL):
            continue
        for well, rail in cell_wells(part).items():
            reach = [abs(centre(part) - centre(tap)) for tap in taps
                     if cell_wells(tap)[well] == rail]
            found.append((part.name, well, min(reach) if reach else float("inf")))
    return found


def check_taps(distances: list[tuple[str, str, float]], limit: float = TAP_DISTANCE_UM) -> tuple[str, str, float]:
    """The worst distance; raises where it is over the limit."""
    if not distances:
        raise BlockError("no placed cell to judge for taps")
    worst = max(distances, key=lambda item: item[2])
    over = [item for item in distances if item[2] > limit + 1e-9]
    if over:
        listed = ", ".join(f"{name} {well} {distance:.3f} um" for name, well, distance in over)
        raise BlockError(f"cells beyond {limit:g} um of a tap: {listed}")
    return worst
