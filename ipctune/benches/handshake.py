# =============================================================================
# handshake.py  C-elements against maj3 over four-phase handshakes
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


@dataclass(frozen=True)
class Pair:
    """Our C-element and its kit maj3 in one deck, and their figure prefixes."""

    sides:  tuple[Side, Side]
    names:  tuple[str, str]
    deck:   Path
    output: str

    @property
    def what(self) -> str:
        return f"{self.sides[0].cell} and {self.sides[1].cell} handshake"


SIDES = (Side(CELL, "c2_y", ("vc2", "vc2drv")),
         Side(KIT, "maj_x", ("vmaj", "vmajdrv")))

# c2_2 runs in a deck of its own, so adding it leaves every time step of the
# c2_1 run, and so its figures, as they were.
C2_1 = Pair(SIDES, ("c2", "maj"), DECK, "handshake.txt")
C2_2 = Pair((Side("c2_2", "c2_y", ("vc2", "vc2drv")),
             Side("sky130_fd_sc_hd__maj3_2", "maj_x", ("vmaj", "vmajdrv"))),
            ("c2_2", "maj3_2"), DECKS / "handshake_c2_2.sp", "handshake_c2_2.txt")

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


def figures(c2: list[Handshake], kit: list[Handshake], areas: tuple[float, float],
            names: tuple[str, str] = C2_1.names) -> dict[str, float]:
    """Printed figures: each order, then the mean over both orders."""
    prefix, kit_prefix = names
    out = {f"{prefix}_area_um2": areas[0], f"{kit_prefix}_area_um2": areas[1]}
    rows = [(name, [c2[index]], [kit[index]]) for index, (name, _) in enumerate(ORDERS)]
    rows.append(("", c2, kit))
    for name, ours, other in rows:
        tail = f"_{name}" if name else ""
        delays = mean(one.delay for one in ours), mean(one.delay for one in other)
        energies = mean(one.energy for one in ours), mean(one.energy for one in other)
        if name:
            out[f"{prefix}_rise{tail}_ps"] = ours[0].rise * 1e12
            out[f"{prefix}_fall{tail}_ps"] = ours[0].fall * 1e12
            out[f"{kit_prefix}_rise{tail}_ps"] = other[0].rise * 1e12
            out[f"{kit_prefix}_fall{tail}_ps"] = other[0].fall * 1e12
        out[f"{prefix}_delay{tail}_ps"] = delays[0] * 1e12
        out[f"{kit_prefix}_delay{tail}_ps"] = delays[1] * 1e12
        out[f"{prefix}_energy{tail}_fj"] = energies[0] * 1e15
        out[f"{kit_prefix}_energy{tail}_fj"] = energies[1] * 1e15
        out[f"{prefix}_delay_ratio{tail}"] = delays[0] / delays[1]
        out[f"{prefix}_energy_ratio{tail}"] = energies[0] / energies[1]
        out[f"{prefix}_ade_ratio{tail}"] = (areas[0] * delays[0] * energies[0]) / (areas[1] * delays[1] * energies[1])
    return out


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def columns(pair: Pair = C2_1) -> list[str]:
    return ["v(a_in)", "v(b_in)", *(f"v({side.output})" for side in pair.sides),
            *(f"i({supply})" for side in pair.sides for supply in side.supplies)]


def measure_run(path: Path, params: dict[str, float], vdd: float,
                areas: tuple[float, float], pair: Pair = C2_1) -> dict[str, float]:
    time, waves = read_waves(path, columns(pair), pair.what)
    measured = [measure_side(time, waves, side, params, vdd) for side in pair.sides]
    return figures(measured[0], measured[1], areas, pair.names)


def run(setup: Setup, folder: Path, areas: tuple[float, float], deck: Path | None = None,
        params: dict[str, float] | None = None, pair: Pair = C2_1) -> dict[str, float]:
    deck = Path(deck) if deck else pair.deck
    params = params or parameters()
    named = {name for name, _ in setup.netlists}
    for side in pair.sides:
        if side.cell not in named:
            raise BenchError(f"{pair.what}: no {side.cell} netlist in the run {setup.name}")
    check_netlists(setup, pair.what)
    for side in pair.sides:
        require_sources(deck, side.supplies, f"{side.cell} energy")

    # Waveforms of an earlier run would otherwise be measured if the deck
    # wrote none.
    output = Path(folder) / pair.output
    output.unlink(missing_ok=True)
    simulate(deck, setup, params, folder, pair.what)
    return measure_run(output, params, setup.vdd, areas, pair)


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
