# =============================================================================
# keeper.py  c2_1 overwritten from both held states
# =============================================================================

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipctune import measure
from ipctune.benches.deck import (DECKS, BenchError, Setup, check_netlists, read_waves, report,
                                  require_sources, signoff_setup, simulate, stimulus)

DECK = DECKS / "keeper.sp"
CELL = "c2_1"
DRIVER = "sky130_fd_sc_hd__inv_1"
FIGURE = f"{CELL} flips"
OUTPUT = "keeper.txt"
SUPPLIES = ("vc2", "vdrv")
INPUTS = ("a_in", "b_in")

# The first edge waits for the operating point to settle. Y must reach its
# new rail within WINDOW of the later driver input's 50% point, then stay in
# the band until the next edge.
T0       = 2e-9
PERIOD   = 5e-9
WINDOW   = 2e-9
BAND_PCT = 10.0

# The extracted cells gave the same delays, to 0.01 ps, at a largest step of
# 5 ps and of 2 ps. Ideal switches need a finer one.
STEP = 5e-12


@dataclass(frozen=True)
class Direction:
    name:    str
    step:    int
    in_edge: str
    rail:    int


# The driver inverts, so Y rises as the driver inputs fall.
DIRECTIONS = (Direction("rise", 0, "fall", 1),
              Direction("fall", 1, "rise", 0))


@dataclass(frozen=True)
class Overwrite:
    reached: bool
    held:    bool
    delay:   float | None

    @property
    def flipped(self) -> bool:
        return self.reached and self.held and self.delay is not None


@dataclass(frozen=True)
class Keeper:
    rise: Overwrite
    fall: Overwrite

    @property
    def flips(self) -> int:
        return int(self.rise.flipped and self.fall.flipped)


def parameters(tech=None) -> dict[str, float]:
    return stimulus(tech) | {"t0": T0, "period": PERIOD, "step": STEP}


def edge(step: int, params: dict[str, float]) -> float:
    """Start of the ramp of edge `step`; step 2 is the end of the run."""
    return params["t0"] + step * params["period"]


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def stays_within(time, value, target, start, stop, tolerance) -> bool:
    """Whether `value` lies within `tolerance` of `target` from `start` to `stop`."""
    time = np.asarray(time, dtype=float)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, np.asarray(value, dtype=float))
    return bool(np.all(np.abs(samples - target) <= tolerance))


def first_crossing(time, value, level, edge_name, after) -> float | None:
    try:
        return measure.crossing(time, value, level, edge_name, after)
    except measure.MeasureError:
        return None


def overwrite(time, waves: dict, direction: Direction, params: dict[str, float],
              vdd: float) -> Overwrite:
    output = waves["v(y)"]
    band = BAND_PCT / 100 * vdd
    start, stop = edge(direction.step, params), edge(direction.step + 1, params)

    # Inputs move together, so the later driver input sets the time origin.
    try:
        begin = max(measure.crossing(time, waves[f"v({name})"], vdd / 2, direction.in_edge, start)
                    for name in INPUTS)
    except measure.MeasureError as error:
        raise BenchError(f"{CELL} overwrite delay, {direction.name}: driver input: {error}") from None
    limit = begin + WINDOW
    if limit >= stop:
        raise BenchError(f"{FIGURE}: the {WINDOW * 1e9:g} ns window of the {direction.name} "
                         f"runs past the next edge at {stop:.4g} s")

    middle = first_crossing(time, output, vdd / 2, direction.name, begin)
    delay = middle - begin if middle is not None and middle < stop else None

    target = direction.rail * vdd
    threshold = target - band if direction.rail else target + band
    reach = first_crossing(time, output, threshold, direction.name, begin)
    reached = reach is not None and reach <= limit
    held = stays_within(time, output, target, limit, stop, band)
    return Overwrite(reached, held, delay)


def measure_keeper(time, waves: dict, params: dict[str, float], vdd: float) -> Keeper:
    """Both overwrites of one run, from the waveforms of the deck."""
    band = BAND_PCT / 100 * vdd

    # Held low at the start, and a run that reaches its end
    try:
        start = measure.level_at(time, waves["v(y)"], edge(0, params))
        measure.level_at(time, waves["v(y)"], edge(2, params))
    except measure.MeasureError as error:
        raise BenchError(f"{FIGURE}: {error}") from None
    if abs(start) > band:
        raise BenchError(f"{FIGURE}: Y is {start:.4g} V before the first edge, "
                         f"expected within {band:.4g} V of 0")
    found = {direction.name: overwrite(time, waves, direction, params, vdd)
             for direction in DIRECTIONS}
    return Keeper(**found)


def figures(keeper: Keeper) -> dict[str, float]:
    """Printed figures; a delay whose 50% crossing is missing is left out."""
    out = {f"{CELL}_flips": keeper.flips}
    for direction in DIRECTIONS:
        delay = getattr(keeper, direction.name).delay
        if delay is not None:
            out[f"{CELL}_overwrite_{direction.name}_ps"] = delay * 1e12
    return out


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def columns() -> list[str]:
    return [*(f"v({name})" for name in INPUTS), "v(y)"]


def measure_run(path: Path, params: dict[str, float], vdd: float) -> dict[str, float]:
    time, waves = read_waves(path, columns(), FIGURE)
    return figures(measure_keeper(time, waves, params, vdd))


def run(setup: Setup, folder: Path, deck: Path = DECK,
        params: dict[str, float] | None = None) -> dict[str, float]:
    params = params or parameters()
    check_netlists(setup, FIGURE)
    require_sources(deck, SUPPLIES, FIGURE)
    simulate(deck, setup, params, folder, FIGURE)
    return measure_run(Path(folder) / OUTPUT, params, setup.vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.keeper",
                                     description="keeper bench of c2_1, as signoff runs it")
    parser.parse_args(argv)

    def figures():
        setup, folder = signoff_setup([CELL, DRIVER], FIGURE)
        return run(setup, folder)

    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
