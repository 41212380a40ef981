# =============================================================================
# keeper.py  C-elements overwritten from both held states
# =============================================================================

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipctune import measure
from ipctune.benches.deck import (DECKS, BenchError, Setup, cell_load, check_netlists, read_waves,
                                  report, require_sources, signoff_setup, simulate, stimulus)

CELLS    = ("c2_1", "c2_2")
DRIVER   = "sky130_fd_sc_hd__inv_1"
SUPPLIES = ("vc2", "vdrv")
INPUTS   = ("a_in", "b_in")

# The first edge waits for the operating point to settle. Y must reach its
# new rail within WINDOW of the later driver input's 50% point, then stay in
# the band until the next edge.
T0       = 2e-9
PERIOD   = 5e-9
WINDOW   = 2e-9
BAND_PCT = 10.0

# The extracted c2_1 gave the same delays to 0.01 ps, and the starting c2_2
# to 0.05 ps, at a largest step of 5 ps and of 2 ps. Ideal switches need a
# finer one.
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


def deck_path(cell: str) -> Path:
    if cell not in CELLS:
        raise BenchError(f"{figure(cell)}: no keeper deck, only {' '.join(CELLS)}")
    return DECKS / f"keeper_{cell}.sp"


def figure(cell: str) -> str:
    return f"{cell} flips"


def parameters(cell: str, tech=None) -> dict[str, float]:
    """Stimulus and timing, with the load that the cell's drive is costed on."""
    deck_path(cell)
    return stimulus(tech) | {"t0": T0, "period": PERIOD, "step": STEP, "load": cell_load(cell, tech)}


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


def overwrite(cell: str, time, waves: dict, direction: Direction, params: dict[str, float],
              vdd: float) -> Overwrite:
    output = waves["v(y)"]
    band = BAND_PCT / 100 * vdd
    start, stop = edge(direction.step, params), edge(direction.step + 1, params)

    # Inputs move together, so the later driver input sets the time origin.
    try:
        begin = max(measure.crossing(time, waves[f"v({name})"], vdd / 2, direction.in_edge, start)
                    for name in INPUTS)
    except measure.MeasureError as error:
        raise BenchError(f"{cell} overwrite delay, {direction.name}: driver input: {error}") from None
    limit = begin + WINDOW
    if limit >= stop:
        raise BenchError(f"{figure(cell)}: the {WINDOW * 1e9:g} ns window of the {direction.name} "
                         f"runs past the next edge at {stop:.4g} s")

    middle = first_crossing(time, output, vdd / 2, direction.name, begin)
    delay = middle - begin if middle is not None and middle < stop else None

    target = direction.rail * vdd
    threshold = target - band if direction.rail else target + band
    reach = first_crossing(time, output, threshold, direction.name, begin)
    reached = reach is not None and reach <= limit
    held = stays_within(time, output, target, limit, stop, band)
    return Overwrite(reached, held, delay)


def measure_keeper(cell: str, time, waves: dict, params: dict[str, float], vdd: float) -> Keeper:
    """Both overwrites of one run, from the waveforms of the deck."""
    band = BAND_PCT / 100 * vdd

    # Held low at the start, and a run that reaches its end
    try:
        start = measure.level_at(time, waves["v(y)"], edge(0, params))
        measure.level_at(time, waves["v(y)"], edge(2, params))
    except measure.MeasureError as error:
        raise BenchError(f"{figure(cell)}: {error}") from None
    if abs(start) > band:
        raise BenchError(f"{figure(cell)}: Y is {start:.4g} V before the first edge, "
                         f"expected within {band:.4g} V of 0")
    found = {direction.name: overwrite(cell, time, waves, direction, params, vdd)
             for direction in DIRECTIONS}
    return Keeper(**found)


def figures(cell: str, keeper: Keeper) -> dict[str, float]:
    """Printed figures; a delay whose 50% crossing is missing is left out."""
    out = {f"{cell}_flips": keeper.flips}
    for direction in DIRECTIONS:
        delay = getattr(keeper, direction.name).delay
        if delay is not None:
            out[f"{cell}_overwrite_{direction.name}_ps"] = delay * 1e12
    return out


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def columns() -> list[str]:
    return [*(f"v({name})" for name in INPUTS), "v(y)"]


def output_path(cell: str, folder: Path) -> Path:
    return Path(folder) / f"keeper_{cell}.txt"


def measure_run(cell: str, path: Path, params: dict[str, float], vdd: float) -> dict[str, float]:
    time, waves = read_waves(path, columns(), figure(cell))
    return figures(cell, measure_keeper(cell, time, waves, params, vdd))


def run(cell: str, setup: Setup, folder: Path, deck: Path | None = None,
        params: dict[str, float] | None = None) -> dict[str, float]:
    what = figure(cell)
    deck = Path(deck) if deck else deck_path(cell)
    params = params or parameters(cell)
    named = {name for name, _ in setup.netlists}
    for needed in (cell, DRIVER):
        if needed not in named:
            raise BenchError(f"{what}: no {needed} netlist in the run {setup.name}")
    check_netlists(setup, what)
    require_sources(deck, SUPPLIES, what)

    # Remove an earlier run's waveforms first, so a deck that writes none
    # fails instead of being measured on stale ones.
    output = output_path(cell, folder)
    output.unlink(missing_ok=True)
    simulate(deck, setup, params, folder, what)
    return measure_run(cell, output, params, setup.vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.keeper",
                                     description="keeper bench of the C-elements, as signoff runs it")
    parser.parse_args(argv)

    # One deck a cell, each in its own folder
    def figures():
        found = {}
        for cell in CELLS:
            setup, folder = signoff_setup([cell, DRIVER], figure(cell))
            found |= run(cell, setup, Path(folder) / cell)
        return found

    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
