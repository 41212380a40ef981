# =============================================================================
# resolution.py  latch balance search and resolution time constant
# =============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np


class EstimatorError(Exception):
    """A search, sweep or waveform from which no time constant can be taken."""


# Request edges closer than about 5e-19 s abort ngspice at the sources'
# corner points, so the balance is bracketed to 1e-17 s and no finer, and
# every separation is rounded to 1e-18 s. The sweep keeps its smallest
# offset 100 brackets away, where the bracket's error moves the offset by 1%
# at most.
BRACKET      = 1e-17
GRID         = 1e-18
WIDE         = 1e-15
MARGIN       = 100
SLOPE_SPREAD = 0.10
MIN_POINTS   = 3


@dataclass(frozen=True)
class Run:
    """One run of a latch at one request separation.

    separation is R2's edge less R1's, so a positive one favours client 1.
    diffs holds the latch's differential voltage at each of the search's
    fixed times, positive where client 1 is ahead. resolution runs from the
    first request edge to the winner's decision, and glitch is the losing
    grant's largest excursion in volts.
    """

    separation: float
    diffs:      tuple[float, ...]
    winner:     int
    resolution: float
    glitch:     float
    both:       bool = False


# -----------------------------------------------------------------------------
# Balance search
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Balance:
    low:  Run
    high: Run
    runs: tuple[Run, ...]

    @property
    def separation(self) -> float:
        return (self.low.separation + self.high.separation) / 2

    @property
    def bracket(self) -> float:
        return self.high.separation - self.low.separation

    @property
    def nearest(self) -> Run:
        """The run of the search that took longest to resolve."""
        return max(self.runs, key=lambda run: run.resolution)


class Search:
    """Runs of one search, with the closest pair of opposite winners."""

    def __init__(self, evaluate: Callable[[float], Run], budget: int, bracket: float):
        self.evaluate = evaluate
        self.budget = budget
        self.bracket = bracket
        self.runs: list[Run] = []
        self.low: Run | None = None
        self.high: Run | None = None

    def known(self, separation: float) -> Run | None:
        separation = on_grid(separation)
        for done in self.runs:
            if abs(done.separation - separation) <= GRID * 1e-3:
                return done
        return None

    def run(self, separation: float) -> Run:
        separation = on_grid(separation)
        done = self.known(separation)
        if done:
            return done
        if len(self.runs) >= self.budget:
            raise EstimatorError(f"no bracket of {self.bracket:g} s within the budget of "
                                 f"{self.budget} runs ({self.describe()})")
        run = self.evaluate(separation)
        if run.winner not in (1, 2):
            raise EstimatorError(f"run at {separation:.6g} s has no winner")
        self.runs.append(run)
        if run.winner == 2 and (self.low is None or run.separation > self.low.separation):
            self.low = run
        if run.winner == 1 and (self.high is None or run.separation < self.high.separation):
            self.high = run
        if self.low and self.high and self.low.separation >= self.high.separation:
            raise EstimatorError(f"client 2 wins at {self.low.separation:.6g} s but client 1 at "
                                 f"{self.high.separation:.6g} s, below it")
        return run

    def bracketed(self, width: float) -> bool:
        return (self.low is not None and self.high is not None
                and self.high.separation - self.low.separation <= width * (1 + 1e-9))

    def inside(self, separation: float) -> bool:
        low = self.low.separation if self.low else -math.inf
        high = self.high.separation if self.high else math.inf
        return low < separation < high

    def describe(self) -> str:
        low = f"{self.low.separation:.6g}" if self.low else "none"
        high = f"{self.high.separation:.6g}" if self.high else "none"
        return f"client 2 last wins at {low} s, client 1 first at {high} s"


def on_grid(separation: float) -> float:
    """`separation` rounded to GRID, so two request edges are never closer than GRID but apart."""
    return round(separation / GRID) * GRID


def balance(evaluate: Callable[[float], Run], start: tuple[float, float], budget: int,
            linear: float, bracket: float = BRACKET) -> Balance:
    """Separation at which neither client wins, bracketed to `bracket`.

    A secant search finds the zero of the differential voltage at each of
    the runs' fixed times in turn. After the first, it draws only on runs
    whose voltage at that time is within `linear` of zero, where it is still
    linear in the separation, and a stage with one such run first steps one
    bracket from it. A stage with none steps by false position between the
    closest runs won by opposite clients while they are more than WIDE
    apart. A stage ends where its zero lies outside those two runs, because
    the part of its voltage that does not regenerate is then larger than
    their gap.

    Runs one bracket apart around the last zero then confirm it. Where both
    are won by one client, runs step away from the zero by doubling
    distances until the other client wins, and bisection closes the gap.
    Every run counts against `budget`.
    """
    search = Search(evaluate, budget, bracket)
    search.run(start[0])
    guess = search.run(start[1]).separation

    # Secant steps at each fixed time
    for stage in range(len(search.runs[-1].diffs)):
        probed = False
        while True:
            usable = sorted((run for run in search.runs
                             if stage == 0 or abs(run.diffs[stage]) <= linear),
                            key=lambda run: abs(run.diffs[stage]))
            step = None
            if len(usable) >= 2:
                step = secant(usable[0], usable[1], stage)
                if step is not None and abs(step - usable[0].separation) <= bracket / 2:
                    guess = step
                    break
            elif len(usable) == 1 and not probed:
                step = usable[0].separation - math.copysign(bracket, usable[0].diffs[stage])
                probed = True
            elif search.low and search.high and \
                    search.high.separation - search.low.separation > WIDE:
                step = false_position(search.low, search.high, stage)
            if step is None:
                break
            if not search.inside(step):
                if search.low is None or search.high is None:
                    raise EstimatorError(f"the secant left the runs' range at {step:.6g} s "
                                         f"({search.describe()})")
                break
            if search.known(step):
                guess = step
                break
            guess = step
            search.run(step)
            if search.bracketed(bracket):
                return Balance(search.low, search.high, tuple(search.runs))

    # Confirming pair, then doubling steps and bisection
    centre = guess
    if search.low and search.high:
        centre = min(max(centre, search.low.separation + bracket / 2),
                     search.high.separation - bracket / 2)
    search.run(centre - bracket / 2)
    search.run(centre + bracket / 2)
    distance = bracket
    while not search.bracketed(bracket):
        low, high = search.low, search.high
        if low is None:
            step = high.separation - distance
        elif high is None:
            step = low.separation + distance
        elif high.separation - low.separation <= 2 * distance:
            step = (low.separation + high.separation) / 2
        elif abs(high.separation - centre) <= abs(low.separation - centre):
            step = high.separation - distance
        else:
            step = low.separation + distance
        distance *= 2
        search.run(step)
    return Balance(search.low, search.high, tuple(search.runs))


def false_position(low: Run, high: Run, stage: int) -> float:
    """Zero of the line through the closest runs won by opposite clients.

    Where their voltages do not straddle zero, the midpoint.
    """
    below, above = low.diffs[stage], high.diffs[stage]
    if below < 0 < above:
        return low.separation - below * (high.separation - low.separation) / (above - below)
    return (low.separation + high.separation) / 2


def secant(first: Run, second: Run, stage: int) -> float | None:
    """Zero of the line through two runs' differential voltages at one fixed time."""
    rise = second.diffs[stage] - first.diffs[stage]
    if rise == 0:
        return None
    step = second.separation - second.diffs[stage] * (second.separation - first.separation) / rise
    return step if math.isfinite(step) else None


# -----------------------------------------------------------------------------
# Sweep and fit
# -----------------------------------------------------------------------------

def sweep_offsets(top: float = 1e-12, bottom: float = 1e-15) -> list[float]:
    """Whole decades from `top` down to `bottom`, on both sides of balance."""
    count = round(math.log10(top / bottom))
    if count < 1 or not math.isclose(top / 10 ** count, bottom, rel_tol=1e-9):
        raise EstimatorError(f"{top:g} s to {bottom:g} s is not a whole number of decades")
    decades = [top / 10 ** index for index in range(count + 1)]
    return [*decades, *(-offset for offset in decades)]


@dataclass(frozen=True)
class Fit:
    tau:       float
    intercept: float
    slopes:    dict[int, tuple[float, ...]]


def side_slopes(offsets, times) -> tuple[float, ...]:
    """Resolution time gained per unit of -ln(offset), decade by decade downwards."""
    order = np.argsort(-np.abs(offsets))
    offsets, times = np.abs(np.asarray(offsets))[order], np.asarray(times)[order]
    return tuple(float((times[index + 1] - times[index]) / math.log(offsets[index] / offsets[index + 1]))
                 for index in range(len(offsets) - 1))


def fit(offsets, times, bracket: float = BRACKET) -> Fit:
    """Least-squares fit of resolution time against ln of the offset.

    offsets are signed distances from the balance point, positive on client
    1's side. The sweep is refused when a side holds fewer than three
    offsets, when its smallest offset is under 100 brackets, or when the
    slopes of its decades differ by more than 10%, as at a flat top decade
    or a floor.
    """
    offsets = np.asarray(offsets, dtype=float)
    times = np.asarray(times, dtype=float)
    if offsets.shape != times.shape or offsets.ndim != 1:
        raise EstimatorError("offsets and resolution times differ in length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(times))):
        raise EstimatorError("an offset or resolution time is not finite")

    slopes = {}
    for side, name in ((1, "client 1"), (-1, "client 2")):
        chosen = np.sign(offsets) == side
        if np.count_nonzero(chosen) < MIN_POINTS:
            raise EstimatorError(f"{name}'s side holds {np.count_nonzero(chosen)} offsets, "
                                 f"too few to fit (at least {MIN_POINTS})")
        smallest = float(np.min(np.abs(offsets[chosen])))
        if smallest < MARGIN * bracket * (1 - 1e-9):
            raise EstimatorError(f"{name}'s smallest offset {smallest:.3g} s is under {MARGIN} "
                                 f"brackets of {bracket:.3g} s")
        found = side_slopes(offsets[chosen], times[chosen])
        if min(found) <= 0:
            raise EstimatorError(f"{name}'s resolution time stops growing as the offset shrinks "
                                 f"(slopes {format_slopes(found)})")
        spread = max(found) / min(found) - 1
        if spread > SLOPE_SPREAD:
            raise EstimatorError(f"{name}'s decade slopes differ by {spread * 100:.1f}%, over "
                                 f"{SLOPE_SPREAD * 100:g}% (slopes {format_slopes(found)})")
        slopes[side] = found

    design = np.column_stack([np.ones_like(offsets), np.log(np.abs(offsets))])
    (intercept, slope), *_ = np.linalg.lstsq(design, times, rcond=None)
    return Fit(float(-slope), float(intercept), slopes)


def sweep_points(runs, balance: float) -> tuple[list[float], list[float]]:
    """Offsets from `balance` and resolution times of the sweep's runs.

    Every run must be won by the client on its side of the balance point.
    """
    offsets, times = [], []
    for run in runs:
        offset = run.separation - balance
        side = 1 if offset > 0 else 2
        if offset == 0 or run.winner != side:
            raise EstimatorError(f"the run at {offset:+.3g} s from balance is won by client "
                                 f"{run.winner}, expected client {side}")
        offsets.append(offset)
        times.append(run.resolution)
    return offsets, times


def format_slopes(slopes) -> str:
    return " ".join(f"{slope * 1e12:.2f}" for slope in slopes) + " ps"


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def regeneration(time, diff, low: float, high: float, after: float) -> float:
    """Time constant from the growth of |diff| between two levels.

    The latch's differential voltage grows as exp(t / tau) while both nodes
    are near their switching point, so tau is the time from `low` to `high`
    over ln(high / low).
    """
    if not 0 < low < high:
        raise EstimatorError(f"levels {low:g} V and {high:g} V must rise from above zero")
    time = np.asarray(time, dtype=float)
    size = np.abs(np.asarray(diff, dtype=float))
    start = int(np.searchsorted(time, after))
    times = []
    for level in (low, high):
        above = np.nonzero(size[start:] >= level)[0]
        if len(above) == 0:
            raise EstimatorError(f"the differential voltage never reaches {level:g} V")
        index = start + int(above[0])
        if index == start:
            raise EstimatorError(f"the differential voltage is already {size[index]:.4g} V at "
                                 f"{time[index]:.4g} s, above {level:g} V")
        t0, t1 = time[index - 1], time[index]
        v0, v1 = math.log(size[index - 1]) if size[index - 1] > 0 else -math.inf, math.log(size[index])
        times.append(t1 if not math.isfinite(v0) else t0 + (math.log(level) - v0) * (t1 - t0) / (v1 - v0))
    return (times[1] - times[0]) / math.log(high / low)


def largest_glitch(runs) -> float:
    """The largest excursion of a losing grant over `runs`."""
    runs = list(runs)
    if not runs:
        raise EstimatorError("no runs to take a glitch from")
    return max(run.glitch for run in runs)
