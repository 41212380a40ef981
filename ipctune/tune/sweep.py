# =============================================================================
# sweep.py  width sweep of each group around the chosen sizing
# =============================================================================

from __future__ import annotations

import math
from collections.abc import Callable, Mapping, Sequence
from dataclasses import dataclass

# Sweep step and the grid, in um
STEP = 0.02
GRID = 0.01

# The chosen cost may exceed the sweep's lowest feasible cost by a tenth of
# the gain from the start to that lowest cost, and by 2% of the start.
GAIN_SHARE = 0.10
START_SHARE = 0.02


class SweepError(Exception):
    """A sweep that cannot be planned or judged."""


@dataclass(frozen=True)
class Group:
    name:  str
    kind:  str
    low:   float
    high:  float


@dataclass(frozen=True)
class Line:
    """The points of one group's sweep, and where the cap cut its range."""

    group:   str
    widths:  tuple[float, ...]
    clipped: float | None = None

    def describe(self, cap: float | None) -> str:
        if self.clipped is None:
            return ""
        return f"{self.group} clipped to {self.clipped:.2f} um by the {cap:g} um nfet-plus-pfet cap"


def _units(value: float) -> int:
    units = value / GRID
    if abs(units - round(units)) > 1e-6:
        raise SweepError(f"{value:g} um is off the {GRID:g} um grid")
    return round(units)


def lines(groups: Sequence[Group], chosen: Mapping[str, float], cap: float | None) -> list[Line]:
    """For each group: its range in steps of STEP and both bounds, the others held.

    The top of the range is clipped so that the widest nfet plus the widest
    pfet stays within the cap, and a clipped top is a bound of its own.
    """
    absent = [group.name for group in groups if group.name not in chosen]
    if absent:
        raise SweepError(f"no chosen width of group {', '.join(absent)}")
    found = []
    for group in groups:
        top = _units(group.high)
        clipped = None
        if cap is not None:
            other = "pfet" if group.kind == "nfet" else "nfet"
            held = max((chosen[each.name] for each in groups
                        if each.kind == other and each.name != group.name), default=0.0)
            room = math.floor((cap - held) / GRID + 1e-6)
            if room < top:
                top, clipped = room, room * GRID
        bottom = _units(group.low)
        if top < bottom:
            raise SweepError(f"the cap leaves group {group.name} {top * GRID:.2f} um, "
                             f"under its range from {group.low:.2f} um")
        units = list(range(bottom, top + 1, _units(STEP)))
        if units[-1] != top:
            units.append(top)
        found.append(Line(group.name, tuple(round(unit * GRID, 2) for unit in units),
                          None if clipped is None else round(clipped, 2)))
    return found


def points(groups: Sequence[Group], chosen: Mapping[str, float], cap: float | None) -> list[dict[str, float]]:
    """Every sweep point once, the chosen point first."""
    found = [dict(chosen)]
    for line in lines(groups, chosen, cap):
        for width in line.widths:
            point = dict(chosen) | {line.group: width}
            if point not in found:
                found.append(point)
    return found


@dataclass(frozen=True)
class Gap:
    start:   float
    chosen:  float
    lowest:  float

    @property
    def gain(self) -> float:
        return self.start - self.lowest

    @property
    def excess(self) -> float:
        return self.chosen - self.lowest

    @property
    def allowed(self) -> float:
        return min(GAIN_SHARE * self.gain, START_SHARE * self.start)

    @property
    def within(self) -> bool:
        return self.excess <= self.allowed + 1e-12


def judge(start: float, chosen: float, costs: Sequence[tuple[float, bool]]) -> Gap:
    """The gap between the chosen cost and the lowest feasible cost of the sweep.

    costs holds (cost, feasible) of every sweep point. A sweep with no
    feasible point cannot be judged.
    """
    feasible = [cost for cost, ok in costs if ok]
    if not feasible:
        raise SweepError("no point of the sweep passes its binding rows")
    if any(not math.isfinite(cost) or cost <= 0 for cost in [start, chosen, *feasible]):
        raise SweepError("a cost is not a positive number")
    return Gap(start, chosen, min(feasible))


@dataclass(frozen=True)
class Result:
    lines:   tuple[Line, ...]
    points:  tuple[tuple[dict[str, float], float, bool], ...]
    gap:     Gap | None
    unjudged: str = ""

    @property
    def within(self) -> bool:
        return self.gap is not None and self.gap.within


def sweep(groups: Sequence[Group], chosen: Mapping[str, float], cap: float | None, start: float,
          evaluate: Callable[[list[dict[str, float]]], Sequence[tuple[float, bool]]]) -> Result:
    """Evaluate every sweep point and judge the chosen point's gap."""
    planned = points(groups, chosen, cap)
    results = list(evaluate(planned))
    if len(results) != len(planned):
        raise SweepError(f"{len(planned)} points evaluated into {len(results)} results")
    found = tuple((point, cost, feasible) for point, (cost, feasible) in zip(planned, results))
    try:
        gap, unjudged = judge(start, results[0][0], results), ""
    except SweepError as error:
        gap, unjudged = None, str(error)
    return Result(tuple(lines(groups, chosen, cap)), found, gap, unjudged)
