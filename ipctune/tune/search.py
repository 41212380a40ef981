# =============================================================================
# search.py  deterministic pattern search over width groups
# =============================================================================

from __future__ import annotations

from collections.abc import Callable, Sequence
from dataclasses import dataclass, field

# Steps in units of the 0.01 um width grid, halved in turn
STEPS = (8, 4, 2, 1)

# Evaluations allowed for each cell. From the starting sizing, a search on a
# bowl anywhere in two groups' ranges converges in at most 35 evaluations,
# and on the slowest bowl of a 0.03 um grid over four groups in 117, so inv_4
# gets inv_1's 40 and the four-group buf_2 and c2_2 get 120. c2_1 keeps the
# 100 of its first tuning, which walked its stack pfets down from an
# infeasible start and converged after 71.
BUDGETS = {"inv_1": 40, "inv_4": 40, "buf_2": 120, "c2_1": 100, "c2_2": 120, "mutex_1": 50}

Point = tuple[int, ...]


class SearchError(Exception):
    """A search that cannot start: no budget, or a start outside its space."""


@dataclass(frozen=True)
class Space:
    """Width groups on the grid, with their ranges and the nfet-plus-pfet cap."""

    groups: tuple[str, ...]
    kinds:  tuple[str, ...]
    low:    tuple[int, ...]
    high:   tuple[int, ...]
    cap:    int | None = None

    def _widest(self, point: Point, kind: str, leave: int) -> int:
        return max((width for index, width in enumerate(point)
                    if self.kinds[index] == kind and index != leave), default=0)

    def holds(self, point: Point) -> bool:
        if any(not low <= width <= high for width, low, high in zip(point, self.low, self.high)):
            return False
        if self.cap is None:
            return True
        return self._widest(point, "nfet", -1) + self._widest(point, "pfet", -1) <= self.cap

    def move(self, point: Point, index: int, delta: int) -> Point | None:
        """Group `index` moved by `delta`, clipped to its range and the cap; None if it cannot move."""
        target = min(max(point[index] + delta, self.low[index]), self.high[index])
        if self.cap is not None and delta > 0:
            other = "pfet" if self.kinds[index] == "nfet" else "nfet"
            target = min(target, self.cap - self._widest(point, other, index))
        if target == point[index] or (delta > 0) != (target > point[index]):
            return None
        moved = point[:index] + (target,) + point[index + 1:]
        return moved if self.holds(moved) else None


@dataclass(frozen=True)
class Outcome:
    """What the search needs of one evaluation: cost, and the worst excess over a limit."""

    cost:    float
    excess:  float
    failing: str = ""

    @property
    def feasible(self) -> bool:
        return self.excess <= 0


@dataclass
class Result:
    start:     Point
    chosen:    Point
    found:     bool
    converged: bool
    used:      int
    budget:    int
    stopped:   str
    history:   list[tuple[Point, Outcome]] = field(default_factory=list)

    def outcome(self, point: Point) -> Outcome:
        return dict(self.history)[point]


def neighbours(space: Space, point: Point, step: int) -> list[Point]:
    """One step down and up on each group, in group order."""
    found = []
    for index in range(len(point)):
        for delta in (-step, step):
            moved = space.move(point, index, delta)
            if moved is not None and moved not in found:
                found.append(moved)
    return found


def search(space: Space, start: Point, evaluate: Callable[[list[Point]], Sequence[Outcome]],
           budget: int, steps: tuple[int, ...] = STEPS) -> Result:
    """Pattern search from `start` within `budget` evaluations.

    An infeasible point moves to the neighbour of least excess while that
    lowers the excess. A feasible point moves to its cheapest feasible
    neighbour while that is cheaper. Otherwise the step halves, and the
    search ends at the smallest step. Ties go to the lower widths, so the
    order of evaluation never changes a move.
    """
    if budget < 1:
        raise SearchError("the budget allows no evaluation")
    if not space.holds(start):
        raise SearchError(f"the start {start} is outside the ranges or the cap")
    known: dict[Point, Outcome] = {}
    history: list[tuple[Point, Outcome]] = []

    def ask(points: list[Point]) -> bool:
        new = [point for point in points if point not in known]
        taken = new[:budget - len(known)]
        if taken:
            outcomes = list(evaluate(taken))
            if len(outcomes) != len(taken):
                raise SearchError(f"{len(taken)} points evaluated into {len(outcomes)} outcomes")
            for point, outcome in zip(taken, outcomes):
                known[point] = outcome
                history.append((point, outcome))
        return len(taken) == len(new)

    ask([start])
    current, level, converged = start, 0, False
    stopped = ""
    while not stopped:
        step = steps[level]
        around = neighbours(space, current, step)
        if not ask(around):
            stopped = f"budget of {budget} evaluations reached at a step of {step} grid units"
            break
        here = known[current]
        if not here.feasible:
            better = [point for point in around if known[point].excess < here.excess]
            if better:
                current = min(better, key=lambda point: (known[point].excess, point))
                continue
        else:
            cheaper = [point for point in around
                       if known[point].feasible and known[point].cost < here.cost]
            if cheaper:
                current = min(cheaper, key=lambda point: (known[point].cost, point))
                continue
        if level == len(steps) - 1:
            converged = True
            stopped = ("no cheaper feasible neighbour at the smallest step" if here.feasible
                       else "no neighbour lowers the excess at the smallest step")
        level += 1

    first = known[start]
    feasible = [point for point, outcome in known.items()
                if outcome.feasible and outcome.cost <= first.cost]
    chosen = min(feasible, key=lambda point: (known[point].cost, point)) if feasible else start
    return Result(start, chosen, bool(feasible), converged, len(known), budget, stopped, history)
