# =============================================================================
# handshake.py  c2_1 against maj3_1 over four-phase handshakes
# =============================================================================

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ipctune import measure
from ipctune.benches.deck import (DECKS, KIT_LEF, BenchError, Setup, cell_area, check_netlists,
                                  read_waves, report, require_sources, signoff_setup, simulate,
                                  stimulus)

DECK = DECKS / "handshake.sp"
CELL = "c2_1"
KIT = "sky130_fd_sc_hd__maj3_1"
DRIVER = "sky130_fd_sc_hd__inv_1"
WHAT = f"{CELL} and {KIT} handshake"

# The first edge waits for the operating point to settle, and each phase
# leaves half a period after its edge before the next one. A largest step of
# 5 ps moved the extracted cells' delays and energies by under 0.05% against
# 1 ps.
T0       = 2e-9
PERIOD   = 2.5e-9
STEP     = 5e-12
RAIL_PCT = 2.0


@dataclass(frozen=True)
class Side:
    cell:     str
    output:   str
    supplies: tuple[str, str]


SIDES = (Side(CELL, "c2_y", ("vc2", "vc2drv")),
         Side(KIT, "maj_x", ("vmaj", "vmajdrv")))

# Each order names the input whose edge completes the rise and the fall.
ORDERS = (("a_first", "b"), ("b_first", "a"))

# Output level before each of the four edges of an order, and at its end
LEVELS = (0, 0, 1, 1, 0)


@dataclass(frozen=True)
class Handshake:
    rise:   float
    fall:   float
    energy: float

    @property
    def delay(self) -> float:
        return (self.rise + self.fall) / 2


def parameters(tech=None) -> dict[str, float]:
    return stimulus(tech) | {"t0": T0, "period": PERIOD, "step": STEP}


def edge(order: int, step: int, params: dict[str, float]) -> float:
    """Start of the ramp of edge `step` (0 to 3) of handshake `order`."""
    return params["t0"] + (4 * order + step) * params["period"]


def window(order: int, params: dict[str, float]) -> tuple[float, float]:
    start = edge(order, 0, params) - params["period"] / 2
    return start, start + 4 * params["period"]


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def edge_delay(time, stimulus, response, vdd, in_edge, out_edge, start, stop, what):
    """50% of the stimulus after `start` to 50% of the response, both before `stop`.

    A response that crosses only after the next edge at `stop` is a missing
    crossing, so a cell of the opposite sense fails here.
    """
    level = vdd / 2
    try:
        begin = measure.crossing(time, stimulus, level, in_edge, start)
        end = measure.crossing(time, response, level, out_edge, begin)
    except measure.MeasureError as error:
        raise BenchError(f"{what}: {error}") from None
    if begin >= stop or end >= stop:
        raise BenchError(f"{what}: no {out_edge} of the output before the next edge at {stop:.4g} s")
    return end - begin


def measure_side(time, waves: dict, side: Side, params: dict[str, float], vdd: float) -> list[Handshake]:
    """Delay and energy of each handshake order on one side of the bench."""
    output = waves[f"v({side.output})"]
    supply = -(waves[f"i({side.supplies[0]})"] + waves[f"i({side.supplies[1]})"])
    found = []
    for order, (name, last) in enumerate(ORDERS):
        stimulus = waves[f"v({last}_in)"]
        what = f"{side.cell} delay, {name}"
        # The driver inverts, so the cell input rises as the driver input falls.
        rise = edge_delay(time, stimulus, output, vdd, "fall", "rise",
                      edge(order, 1, params), edge(order, 2, params), what)
        fall = edge_delay(time, stimulus, output, vdd, "rise", "fall",
                      edge(order, 3, params), edge(order, 4, params), what)

        start, stop = window(order, params)
        checks = [edge(order, step, params) for step in range(4)] + [stop]
        for at, level in zip(checks, LEVELS):
            try:
                measure.settled(time, output, level * vdd, at, RAIL_PCT / 100 * vdd)
            except measure.MeasureError as error:
                raise BenchError(f"{side.cell} rail, {name}: {error}") from None
        try:
            energy = vdd * measure.integral(time, supply, start, stop)
        except measure.MeasureError as error:
            raise BenchError(f"{side.cell} energy, {name}: {error}") from None
        found.append(Handshake(rise, fall, energy))
    return found


def mean(values) -> float:
    values = list(values)
    return sum(values) / len(values)


def figures(c2: list[Handshake], kit: list[Handshake], areas: tuple[float, float]) -> dict[str, float]:
    """Printed figures: each order, then the mean over both orders."""
    out = {"c2_area_um2": areas[0], "maj_area_um2": areas[1]}
    rows = [(name, [c2[index]], [kit[index]]) for index, (name, _) in enumerate(ORDERS)]
    rows.append(("", c2, kit))
    for name, own, other in rows:
        tail = f"_{name}" if name else ""
        delays = mean(one.delay for one in own), mean(one.delay for one in other)
        energies = mean(one.energy for one in own), mean(one.energy for one in other)
        if name:
            out[f"c2_rise{tail}_ps"] = own[0].rise * 1e12
            out[f"c2_fall{tail}_ps"] = own[0].fall * 1e12
            out[f"maj_rise{tail}_ps"] = other[0].rise * 1e12
            out[f"maj_fall{tail}_ps"] = other[0].fall * 1e12
        out[f"c2_delay{tail}_ps"] = delays[0] * 1e12
        out[f"maj_delay{tail}_ps"] = delays[1] * 1e12
        out[f"c2_energy{tail}_fj"] = energies[0] * 1e15
        out[f"maj_energy{tail}_fj"] = energies[1] * 1e15
        out[f"c2_delay_ratio{tail}"] = delays[0] / delays[1]
        out[f"c2_energy_ratio{tail}"] = energies[0] / energies[1]
        out[f"c2_ade_ratio{tail}"] = (areas[0] * delays[0] * energies[0]) / (areas[1] * delays[1] * energies[1])
    return out


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def columns() -> list[str]:
    return ["v(a_in)", "v(b_in)", *(f"v({side.output})" for side in SIDES),
            *(f"i({supply})" for side in SIDES for supply in side.supplies)]


def measure_run(path: Path, params: dict[str, float], vdd: float,
                areas: tuple[float, float]) -> dict[str, float]:
    time, waves = read_waves(path, columns(), WHAT)
    measured = [measure_side(time, waves, side, params, vdd) for side in SIDES]
    return figures(measured[0], measured[1], areas)


def run(setup: Setup, folder: Path, areas: tuple[float, float], deck: Path = DECK,
        params: dict[str, float] | None = None) -> dict[str, float]:
    params = params or parameters()
    check_netlists(setup, WHAT)
    for side in SIDES:
        require_sources(deck, side.supplies, f"{side.cell} energy")
    simulate(deck, setup, params, folder, WHAT)
    return measure_run(Path(folder) / "handshake.txt", params, setup.vdd, areas)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.handshake",
                                     description="handshake bench of c2_1 against maj3_1, as signoff runs it")
    parser.add_argument("--lef", default="lef/c2_1.lef", help="LEF of c2_1, for its area")
    parser.add_argument("--kit-lef", default=KIT_LEF, help="LEF of the kit's cells")
    args = parser.parse_args(argv)

    def figures():
        setup, folder = signoff_setup([CELL, KIT, DRIVER], WHAT)
        areas = cell_area(Path(args.lef), CELL), cell_area(Path(args.kit_lef), KIT)
        return run(setup, folder, areas)

    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
