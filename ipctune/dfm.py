# =============================================================================
# dfm.py  yield rule and double-cut check of cell layouts
# =============================================================================

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping

import klayout.db as kdb
import yaml

from ipctune import sizes
from ipctune.frame import FrameError, read_gds
from ipctune.tech import TECH_FILE, TechError, load_tech

LAYERS = ("poly", "diff", "tap", "li1", "met1")
TARGET_KEYS = ("min_width", "width", "min_space", "space")
CUT_KEYS = ("size", "space", "below", "above")
SHAPE_KEYS = ("enclosure", "one_direction", "keep_off")
DBU = 0.001
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

# A pending row's reason opens with the count and the worst value.
ROW_FORM = re.compile(r"^(?P<count>\d+) findings?, worst (?P<worst>\d+(?:\.\d+)?) (?P<unit>um|cuts?); (?P<reason>\S.*)$")
ROW_KEY = re.compile(r"^dfm:(?P<cell>[A-Za-z0-9_]+):(?P<rule>[a-z0-9_]+)$")


class DfmError(Exception):
    """Input that the yield check cannot read."""


# -----------------------------------------------------------------------------
# Rule table
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    layer:     str
    min_width: float
    width:     float
    min_space: float
    space:     float


@dataclass(frozen=True)
class Landing:
    layer:         str
    enclosure:     float
    one_direction: float
    keep_off:      tuple[tuple[str, float], ...]


@dataclass(frozen=True)
class CutRule:
    layer: str
    size:  float
    space: float
    below: tuple[Landing, ...]
    above: Landing


@dataclass(frozen=True)
class Rules:
    targets: tuple[Target, ...]
    cuts:    tuple[CutRule, ...]
    endcap:  float


def _number(value, where: str, source) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DfmError(f"{source}: {where} is not a number: {value!r}")
    if value < 0:
        raise DfmError(f"{source}: {where} is negative: {value}")
    return float(value)


def _mapping(value, where: str, source) -> Mapping:
    if not isinstance(value, Mapping):
        raise DfmError(f"{source}: {where} is not a mapping")
    return value


def _keys(entry: Mapping, allowed: Iterable[str], where: str, source) -> None:
    unknown = sorted(set(entry) - set(allowed))
    if unknown:
        raise DfmError(f"{source}: unknown rule {', '.join(unknown)} in {where}")


def _landing(layer: str, entry, where: str, known: set[str], source) -> Landing:
    entry = _mapping(entry, where, source)
    _keys(entry, SHAPE_KEYS, where, source)
    for key in ("enclosure", "one_direction"):
        if key not in entry:
            raise DfmError(f"{source}: {where} lacks {key}")
    if layer not in known:
        raise DfmError(f"{source}: {where} names layer {layer}, which the table has no GDS layer for")
    keep = _mapping(entry.get("keep_off", {}), f"{where}.keep_off", source)
    for other in keep:
        if other not in known:
            raise DfmError(f"{source}: {where}.keep_off names layer {other}, which the table has no GDS layer for")
    enclosure = _number(entry["enclosure"], f"{where}.enclosure", source)
    one_direction = _number(entry["one_direction"], f"{where}.one_direction", source)
    if one_direction < enclosure:
        raise DfmError(f"{source}: {where}.one_direction {one_direction} is under its enclosure {enclosure}")
    return Landing(layer, enclosure, one_direction,
                   tuple((other, _number(value, f"{where}.keep_off.{other}", source))
                         for other, value in sorted(keep.items())))


def load_rules(tech: Mapping | None = None, source: str | Path = TECH_FILE) -> Rules:
    """Targets and cut rules of the technology file."""
    if tech is None:
        try:
            tech = load_tech(source)
        except (TechError, yaml.YAMLError, KeyError, TypeError) as error:
            raise DfmError(f"{source}: {error}") from error
    tech = _mapping(tech, "the technology file", source)
    known = set(_mapping(tech.get("layers"), "layers", source))

    # width and space targets
    table = _mapping(tech.get("yield_rules"), "yield_rules", source)
    _keys(table, LAYERS, "yield_rules", source)
    targets = []
    for layer in LAYERS:
        if layer not in table:
            raise DfmError(f"{source}: yield_rules lacks layer {layer}")
        if layer not in known:
            raise DfmError(f"{source}: yield_rules names layer {layer}, which the table has no GDS layer for")
        entry = _mapping(table[layer], f"yield_rules.{layer}", source)
        _keys(entry, TARGET_KEYS, f"yield_rules.{layer}", source)
        values = {}
        for key in TARGET_KEYS:
            if key not in entry:
                raise DfmError(f"{source}: yield_rules.{layer} lacks {key}")
            values[key] = _number(entry[key], f"yield_rules.{layer}.{key}", source)
        for kit, drawn in (("min_width", "width"), ("min_space", "space")):
            if values[drawn] < values[kit] or values[kit] == 0:
                raise DfmError(f"{source}: yield_rules.{layer} sets {drawn} {values[drawn]} "
                               f"against {kit} {values[kit]}")
        targets.append(Target(layer, **values))

    # cuts
    section = _mapping(tech.get("cuts"), "cuts", source)
    if not section:
        raise DfmError(f"{source}: cuts holds no cut layer")
    cuts = []
    for layer, entry in section.items():
        where = f"cuts.{layer}"
        if layer not in known:
            raise DfmError(f"{source}: {where} names layer {layer}, which the table has no GDS layer for")
        entry = _mapping(entry, where, source)
        _keys(entry, CUT_KEYS, where, source)
        for key in CUT_KEYS:
            if key not in entry:
                raise DfmError(f"{source}: {where} lacks {key}")
        below = _mapping(entry["below"], f"{where}.below", source)
        above = _mapping(entry["above"], f"{where}.above", source)
        if not below or len(above) != 1:
            raise DfmError(f"{source}: {where} needs layers below and exactly one layer above")
        size = _number(entry["size"], f"{where}.size", source)
        if size == 0:
            raise DfmError(f"{source}: {where}.size is zero")
        (top, top_entry), = above.items()
        cuts.append(CutRule(
            layer, size, _number(entry["space"], f"{where}.space", source),
            tuple(_landing(name, value, f"{where}.below.{name}", known, source) for name, value in below.items()),
            _landing(top, top_entry, f"{where}.above.{top}", known, source)))
    frame = _mapping(tech.get("frame"), "frame", source)
    if "endcap" not in frame:
        raise DfmError(f"{source}: frame lacks endcap")
    return Rules(tuple(targets), tuple(cuts), _number(frame["endcap"], "frame.endcap", source))


# -----------------------------------------------------------------------------
# Findings
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Finding:
    cell:   str
    rule:   str
    value:  float
    target: float
    unit:   str
    x:      float
    y:      float

    def __str__(self) -> str:
        if self.unit == "um":
            measure = f"{self.value:.3f} um, target {self.target:.3f}"
        elif self.unit == "cut":
            measure = f"{self.value:g} cut, room for {self.target:g}"
        else:
            measure = "cut not inside one shape of each layer it joins"
        return f"{self.cell}: {self.rule:<18} {measure} at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Report:
    cell:     str
    findings: list[Finding]
    singles:  Mapping[str, int]

    def worst(self) -> dict[str, tuple[int, Finding]]:
        """Count and least value of each rule's findings."""
        found = {}
        for finding in self.findings:
            count, worst = found.get(finding.rule, (0, finding))
            found[finding.rule] = count + 1, min(worst, finding, key=lambda f: f.value)
        return found

    def summary(self) -> str:
        rules = ", ".join(f"{rule} {count} worst {_value(worst)}"
                          for rule, (count, worst) in sorted(self.worst().items()))
        singles = sum(self.singles.values())
        kinds = ", ".join(f"{layer} {count}" for layer, count in sorted(self.singles.items()) if count)
        found = f"{len(self.findings)} finding{'s' * (len(self.findings) != 1)}"
        return (f"{self.cell}: {found}{f' ({rules})' if rules else ''}, "
                f"{singles} single-cut connection{'s' * (singles != 1)} with no room for two"
                f"{f' ({kinds})' if kinds else ''}")


def _value(finding: Finding) -> str:
    return f"{finding.value:.3f} um" if finding.unit == "um" else f"{finding.value:g} {finding.unit}"


def _um(value: int) -> float:
    return round(value * DBU, 4)


def _region(rects: Iterable[tuple], layer: str) -> kdb.Region:
    region = kdb.Region()
    for name, x0, y0, x1, y1 in rects:
        if name == layer:
            region.insert(kdb.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    return region.merged()


def _places(pairs: kdb.EdgePairs, drop: kdb.Region | None = None) -> list[tuple[kdb.Polygon, int]]:
    """Marker pieces of edge pairs with the least distance inside each.

    Each pair marks the material or the gap between its edges. A piece of
    marker that lies within `drop` is left out.
    """
    places = []
    for facing in (_across_x, _across_y, _corner):
        chosen = [pair for pair in pairs.each() if facing(pair)]
        marks = kdb.Region()
        for pair in chosen:
            marks.insert(pair.bbox().enlarged(1, 1) if facing is _corner else pair.polygon(1))
        marks.merge()
        if drop is not None:
            marks -= drop.sized(1, 1, 2)
        for piece in marks.each():
            inside = [pair.distance() for pair in chosen
                      if kdb.Region(pair.polygon(1)).interacting(kdb.Region(piece)).count()]
            places.append((piece, min(inside)))
    return places


def _overlap(a0: int, a1: int, b0: int, b1: int) -> bool:
    return min(max(a0, a1), max(b0, b1)) > max(min(a0, a1), min(b0, b1))


def _across_x(pair: kdb.EdgePair) -> bool:
    first, second = pair.first, pair.second
    return (first.dx() == 0 and second.dx() == 0
            and _overlap(first.p1.y, first.p2.y, second.p1.y, second.p2.y))


def _across_y(pair: kdb.EdgePair) -> bool:
    first, second = pair.first, pair.second
    return (first.dy() == 0 and second.dy() == 0
            and _overlap(first.p1.x, first.p2.x, second.p1.x, second.p2.x))


def _corner(pair: kdb.EdgePair) -> bool:
    return not _across_x(pair) and not _across_y(pair)


def _gate_exemption(poly: kdb.Region, diff: kdb.Region, endcap: int) -> kdb.Region:
    """Channels and their endcaps, where the gate length is the device's L."""
    zone = kdb.Region()
    for gate in (poly & diff).each():
        box = gate.bbox()
        above = kdb.Region(kdb.Box(box.left, box.top, box.right, box.top + 1))
        right = kdb.Region(kdb.Box(box.right, box.bottom, box.right + 1, box.top))
        vertical = not (poly & above).is_empty()
        horizontal = not (poly & right).is_empty()
        grow_x = endcap if horizontal and not vertical else 0
        grow_y = endcap if vertical or not horizontal else 0
        zone.insert(box.enlarged(grow_x, grow_y))
    return (zone & poly).merged()


def _widths_and_spaces(cell: str, rects: list[tuple], rules: Rules, endcap: int) -> list[Finding]:
    findings = []
    poly = _region(rects, "poly")
    diff = _region(rects, "diff")
    exempt = _gate_exemption(poly, diff, endcap)
    for target in rules.targets:
        shapes = _region(rects, target.layer)
        width = round(target.width / DBU)
        space = round(target.space / DBU)
        drop = exempt if target.layer == "poly" else None
        # A width is taken across facing edges, so a step from the gate
        # length to a wider line is not read as a narrow neck.
        width_pairs = shapes.width_check(width, False, kdb.Metrics.Projection)
        space_pairs = shapes.space_check(space)
        for kind, pairs, limit, skip in (("width", width_pairs, target.width, drop),
                                         ("space", space_pairs, target.space, None)):
            for piece, distance in _places(pairs, drop=skip):
                centre = piece.bbox().center()
                findings.append(Finding(cell, f"{target.layer}_{kind}", _um(distance), limit, "um",
                                        _um(centre.x), _um(centre.y)))
    return findings


# -----------------------------------------------------------------------------
# Cuts
# -----------------------------------------------------------------------------

def _room(shape: kdb.Region, landing: Landing, across: int, along: int) -> kdb.Region:
    """Centres at which an across by along block of cuts sits in `shape`
    with the landing's enclosure, 1 nm given to exact fits."""
    all_sides = round(landing.enclosure / DBU)
    one_way = round(landing.one_direction / DBU)
    room = kdb.Region()
    for grow_x, grow_y in ((one_way, all_sides), (all_sides, one_way)):
        room += shape.sized(-(across // 2 + grow_x) + 1, -(along // 2 + grow_y) + 1, 2)
    return room.merged()


def _holds_two(rule: CutRule, landings: list[tuple[Landing, kdb.Region]], node: kdb.Region,
               layers: Mapping[str, kdb.Region]) -> bool:
    size = round(rule.size / DBU)
    pair = 2 * size + round(rule.space / DBU)
    for across, along in ((pair, size), (size, pair)):
        room = node.dup()
        for landing, shape in landings:
            room &= _room(shape, landing, across, along)
            for other, distance in landing.keep_off:
                gap = round(distance / DBU)
                room -= layers.get(other, kdb.Region()).sized(across // 2 + gap - 1, along // 2 + gap - 1, 2)
        if not room.is_empty():
            return True
    return False


def _polygon_at(region: kdb.Region, box: kdb.Box) -> kdb.Region | None:
    found = [piece for piece in region.each() if kdb.Region(piece).covering(kdb.Region(box)).count()]
    return kdb.Region(found[0]) if len(found) == 1 else None


def _cuts(cell: str, rects: list[tuple], rules: Rules) -> tuple[list[Finding], dict[str, int]]:
    findings = []
    singles = {}
    layers = {name: _region(rects, name) for name in {r[0] for r in rects}}
    empty = kdb.Region()
    for rule in rules.cuts:
        groups = defaultdict(list)
        top = layers.get(rule.above.layer, empty)
        top_pieces = list(top.each())
        for cut in layers.get(rule.layer, empty).each():
            box = cut.bbox()
            place = (_um(box.center().x), _um(box.center().y))
            upper = _polygon_at(top, box)
            landed = None
            for landing in rule.below:
                shape = _polygon_at(layers.get(landing.layer, empty), box)
                if shape is not None:
                    landed = landing, shape
                    break
            if upper is None or landed is None:
                findings.append(Finding(cell, f"{rule.layer}_landing", 0, 1, "landing", *place))
                continue
            landing, shape = landed

            # Source and drain nodes end at the gates.
            node = shape
            if landing.keep_off:
                node = _polygon_at(shape - sum((layers.get(o, empty) for o, _ in landing.keep_off), kdb.Region()),
                                   box)
                if node is None:
                    findings.append(Finding(cell, f"{rule.layer}_landing", 0, 1, "landing", *place))
                    continue
            key = (landing.layer, str(node), top_pieces.index(next(iter(upper.each()))))
            groups[key].append((box, landing, shape, node, upper))

        single = 0
        for members in groups.values():
            if len(members) > 1:
                continue
            box, landing, shape, node, upper = members[0]
            if _holds_two(rule, [(landing, shape), (rule.above, upper)], node, layers):
                centre = box.center()
                findings.append(Finding(cell, f"{rule.layer}_single", 1, 2, "cut", _um(centre.x), _um(centre.y)))
            else:
                single += 1
        singles[rule.layer] = single
    return findings, singles


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def check_shapes(cell: str, rects: list[tuple], rules: Rules) -> Report:
    """Findings of shapes given as (layer, x0, y0, x1, y1) in um."""
    if not rects:
        raise DfmError(f"{cell}: the cell holds no shapes")
    findings = _widths_and_spaces(cell, rects, rules, round(rules.endcap / DBU))
    cut_findings, singles = _cuts(cell, rects, rules)
    findings += cut_findings
    findings.sort(key=lambda f: (f.rule, f.x, f.y))
    return Report(cell, findings, singles)


def check_gds(path: str | Path, tech: Mapping | None = None, rules: Rules | None = None,
              cell_name: str | None = None) -> Report:
    path = Path(path)
    if rules is None:
        rules = load_rules(tech, TECH_FILE if tech is None else "the technology data given")
    tech = load_tech() if tech is None else tech
    name = cell_name or path.stem
    try:
        rects, _ = read_gds(path, name, tech)
    except FrameError as error:
        message = str(error)
        raise DfmError(message if str(path) in message else f"{path}: {message}") from error
    if not rects:
        raise DfmError(f"{path}: cell {name} holds no shapes")
    return check_shapes(name, rects, rules)


# -----------------------------------------------------------------------------
# Open rows
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    cell:   str
    rule:   str
    count:  int
    worst:  float
    reason: str


def read_rows(path: str | Path) -> dict[tuple[str, str], Row]:
    """The dfm: rows of a pending list. Other rows belong to other checks."""
    path = Path(path)
    if not path.is_file():
        raise DfmError(f"no pending list {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip().lower().startswith("dfm:"):
            continue
        parts = line.split(None, 1)
        key = ROW_KEY.match(parts[0]) if line.startswith("dfm:") else None
        form = ROW_FORM.match(parts[1].strip()) if len(parts) == 2 else None
        if key is None or form is None:
            raise DfmError(f"{path}:{number}: dfm row is not 'dfm:CELL:RULE  N findings, worst V um; reason'")
        cell, rule = key.group("cell"), key.group("rule")
        unit = "um" if rule.endswith(("_width", "_space")) else "cut" if rule.endswith("_single") else None
        if unit is None:
            raise DfmError(f"{path}:{number}: dfm:{cell}:{rule} is not a rule that a row can hold open")
        if form.group("unit").rstrip("s") != unit:
            raise DfmError(f"{path}:{number}: dfm:{cell}:{rule} gives its worst value in "
                           f"{form.group('unit')}, not {unit}")
        if (cell, rule) in rows:
            raise DfmError(f"{path}:{number}: second row for dfm:{cell}:{rule}")
        rows[cell, rule] = Row(cell, rule, int(form.group("count")), float(form.group("worst")),
                               form.group("reason"))
    return rows


def corner_cells(names: Iterable[str], tech: Mapping) -> dict[str, str]:
    """The cell of each range corner among names, from the corner's group suffix."""
    try:
        tunable = {cell: list(sizes.ranges(cell, tech).groups) for cell in sizes.cells(tech)}
    except sizes.SizeError as error:
        raise DfmError(f"sizing section: {error}") from error
    found = {}
    for name in names:
        for cell, groups in tunable.items():
            suffix = "".join(rf"_{re.escape(key)}\d{{3}}" for key in groups)
            if re.fullmatch(re.escape(cell) + suffix, name):
                found[name] = cell
    return found


def judge(reports: list[Report], rows: Mapping[tuple[str, str], Row],
          base: Mapping[str, str]) -> tuple[str, list[str]]:
    """Verdict and the reasons for it. base maps a range corner to its cell."""
    problems = []
    covered = set()
    judged = {base.get(report.cell, report.cell) for report in reports}
    for report in reports:
        owner = base.get(report.cell, report.cell)
        for rule, (count, least) in sorted(report.worst().items()):
            row = rows.get((owner, rule))
            if row is None:
                problems.append(f"{report.cell}: {count} {rule} finding{'s' * (count != 1)} "
                                f"with no row dfm:{owner}:{rule}")
                continue
            covered.add((owner, rule))
            if count > row.count:
                problems.append(f"{report.cell}: {count} {rule} findings, row dfm:{owner}:{rule} lists {row.count}")
            if least.value < row.worst - 1e-6:
                problems.append(f"{report.cell}: {rule} worst {least.value:g}, "
                                f"row dfm:{owner}:{rule} lists {row.worst:g}")
    for key, row in sorted(rows.items()):
        if row.cell not in judged:
            problems.append(f"row dfm:{row.cell}:{row.rule} names a cell that was not checked")
        elif key not in covered:
            problems.append(f"row dfm:{row.cell}:{row.rule} has no finding under it")
    if problems:
        return "FAIL", problems
    if any(report.findings for report in reports):
        return "OPEN", []
    return "PASS", []


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ipctune.dfm",
                                     description="Check cell layouts against the yield rule table.")
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS, top cell named after the file")
    parser.add_argument("--tech", type=Path, default=TECH_FILE, help="technology file")
    parser.add_argument("--pending", type=Path, default=PENDING, help="pending list with the dfm: rows")
    args = parser.parse_args(argv)

    try:
        try:
            tech = load_tech(args.tech)
        except (TechError, yaml.YAMLError, KeyError, TypeError) as error:
            raise DfmError(f"{args.tech}: {error}") from error
        rules = load_rules(tech, args.tech)
        rows = read_rows(args.pending)
        reports = [check_gds(path, tech, rules) for path in args.gds]
        base = corner_cells([report.cell for report in reports], tech)
    except DfmError as error:
        print(f"error: {error}", file=sys.stderr)
        print("DFM FAIL")
        return 2

    for report in reports:
        for finding in report.findings:
            print(finding)
        print(report.summary())
    verdict, problems = judge(reports, rows, base)
    for problem in problems:
        print(f"fail: {problem}")
    print(f"DFM {verdict}")
    return 1 if verdict == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
