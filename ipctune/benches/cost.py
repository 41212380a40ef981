# =============================================================================
# cost.py  delay, energy and sites of a tuner sizing
# =============================================================================

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from ipctune import measure
from ipctune.benches import handshake
from ipctune.benches.deck import (DECKS, BenchError, Setup, cell_load, check_netlists,
                                  read_waves, require_sources, simulate, stimulus)
from ipctune.tech import load_tech
from ipctune.views import lef_size

DRIVER = "sky130_fd_sc_hd__inv_1"
CELLS: tuple[str, ...] = ("inv_1", "inv_4", "buf_2", "c2_1", "c2_2", "mutex_1")

# Timing of the handshake bench. The first edge waits for the operating
# point, and every edge has a period to settle before the next one. On the
# extracted inv_1 and mutex_1, and the starting inv_4, buf_2 and c2_2, at tt,
# a largest step of 5 ps moved delay and energy by under 0.03% against 1 ps.
T0       = 2e-9
PERIOD   = 2.5e-9
STEP     = 5e-12
RAIL_PCT = handshake.RAIL_PCT


@dataclass(frozen=True)
class Terms:
    """Mean output delay in s, energy per handshake in J, and every measured delay by name."""

    delay:  float
    energy: float
    edges:  tuple[tuple[str, float], ...]


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Client:
    """One input taken high and low again, and the output that follows it.

    quiet names the outputs that must stay low through the handshake.
    """

    name:     str
    stimulus: str
    output:   str
    inverts:  bool
    quiet:    tuple[str, ...] = ()


@dataclass(frozen=True)
class Bench:
    """Supplies and clients of a cost deck, or the handshake side that measures it."""

    supplies: tuple[str, str]
    clients:  tuple[Client, ...]
    side:     handshake.Side | None = None


# c2_1 runs the c2_1 half of the handshake deck and is measured by the
# handshake bench's own functions, so the two benches give the same figures.
# c2_2 has a deck of its own, c2_1's with the cell swapped, measured by the
# same functions through a side of its own, so both C-elements are costed
# over the same two handshakes.
C2_2_SIDE = handshake.Side("c2_2", "c2_y", handshake.SIDES[0].supplies)

BENCHES = {
    "inv_1":   Bench(("vinv", "vdrv"), (Client("y", "a_in", "y", True),)),
    "inv_4":   Bench(("vinv", "vdrv"), (Client("y", "a_in", "y", True),)),
    "buf_2":   Bench(("vbuf", "vdrv"), (Client("x", "a_in", "x", False),)),
    "c2_1":    Bench(handshake.SIDES[0].supplies, (), handshake.SIDES[0]),
    "c2_2":    Bench(C2_2_SIDE.supplies, (), C2_2_SIDE),
    "mutex_1": Bench(("vmutex", "vdrv"), (Client("g1", "r1_in", "g1", False, ("g2",)),
                                          Client("g2", "r2_in", "g2", False, ("g1",)))),
}


def bench(cell: str) -> Bench:
    if cell not in BENCHES:
        raise BenchError(f"{cell} cost: no cost deck, only {' '.join(CELLS)}")
    return BENCHES[cell]


def deck_path(cell: str) -> Path:
    bench(cell)
    return DECKS / f"cost_{cell}.sp"


def output_path(cell: str, folder: Path) -> Path:
    return Path(folder) / f"cost_{cell}.txt"


def parameters(cell: str, tech=None) -> dict[str, float]:
    """Stimulus and timing of a cell's deck, with the load of its drive."""
    found = bench(cell)
    tech = tech or load_tech()
    if found.side:
        timing = handshake.parameters(tech)
    else:
        timing = stimulus(tech) | {"t0": T0, "period": PERIOD, "step": STEP}
    return timing | {"load": cell_load(cell, tech)}


def edge(index: int, step: int, params: dict[str, float]) -> float:
    """Start of the ramp of edge `step` of client `index`. Step 2 is the next client's first edge."""
    return params["t0"] + (2 * index + step) * params["period"]


def window(index: int, params: dict[str, float]) -> tuple[float, float]:
    start = edge(index, 0, params) - params["period"] / 2
    return start, start + 2 * params["period"]


def columns(cell: str) -> list[str]:
    found = bench(cell)
    if found.side:
        nodes = ["a_in", "b_in", found.side.output]
    else:
        nodes = [client.stimulus for client in found.clients]
        nodes += [client.output for client in found.clients]
    return [*(f"v({node})" for node in nodes), *(f"i({supply})" for supply in found.supplies)]


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def mean(values) -> float:
    values = list(values)
    return sum(values) / len(values)


def handshakes(side: handshake.Side, time, waves: dict, params: dict[str, float],
               vdd: float) -> Terms:
    found = handshake.measure_side(time, waves, side, params, vdd)
    edges = []
    for (order, _), one in zip(handshake.ORDERS, found):
        edges += [(f"y_rise_{order}", one.rise), (f"y_fall_{order}", one.fall)]
    return Terms(mean(one.delay for one in found), mean(one.energy for one in found), tuple(edges))


def client_terms(cell: str, index: int, time, waves: dict, params: dict[str, float],
                 vdd: float) -> tuple[list[tuple[str, float]], float]:
    """Both output delays and the energy of one client's handshake."""
    client = bench(cell).clients[index]
    stimulus = waves[f"v({client.stimulus})"]
    output = waves[f"v({client.output})"]
    start, stop = window(index, params)

    # The driver inverts, so the cell input rises as the driver input falls.
    first, second = ("fall", "rise") if client.inverts else ("rise", "fall")
    edges = []
    for step, (in_edge, out_edge) in enumerate((("fall", first), ("rise", second))):
        what = f"{cell} delay, {client.name} {out_edge}"
        delay = handshake.edge_delay(time, stimulus, output, vdd, in_edge, out_edge,
                                     edge(index, step, params), edge(index, step + 1, params), what)
        edges.append((f"{client.name}_{out_edge}", delay))

    # Rails before each edge and at the end of the window
    tolerance = RAIL_PCT / 100 * vdd
    levels = (1, 0, 1) if client.inverts else (0, 1, 0)
    checks = (edge(index, 0, params), edge(index, 1, params), stop)
    for at, level in zip(checks, levels):
        try:
            measure.settled(time, output, level * vdd, at, tolerance)
        except measure.MeasureError as error:
            raise BenchError(f"{cell} rail, {client.name}: {error}") from None
        for other in client.quiet:
            try:
                measure.settled(time, waves[f"v({other})"], 0.0, at, tolerance)
            except measure.MeasureError as error:
                raise BenchError(f"{cell} rail, {other} in the {client.name} handshake: "
                                 f"{error}") from None

    supplies = bench(cell).supplies
    supply = -(waves[f"i({supplies[0]})"] + waves[f"i({supplies[1]})"])
    try:
        energy = vdd * measure.integral(time, supply, start, stop)
    except measure.MeasureError as error:
        raise BenchError(f"{cell} energy, {client.name}: {error}") from None
    return edges, energy


def measure_cell(cell: str, time, waves: dict, params: dict[str, float], vdd: float) -> Terms:
    """Terms of one cell from the waveforms of its cost deck."""
    found = bench(cell)
    if found.side:
        return handshakes(found.side, time, waves, params, vdd)
    edges, energies = [], []
    for index in range(len(found.clients)):
        delays, energy = client_terms(cell, index, time, waves, params, vdd)
        edges += delays
        energies.append(energy)
    return Terms(mean(delay for _, delay in edges), mean(energies), tuple(edges))


def measure_run(cell: str, path: Path, params: dict[str, float], vdd: float) -> Terms:
    time, waves = read_waves(path, columns(cell), f"{cell} cost")
    return measure_cell(cell, time, waves, params, vdd)


def figures(terms: Terms) -> dict[str, float]:
    out = {"delay_ps": terms.delay * 1e12, "energy_fj": terms.energy * 1e15}
    out.update((f"{name}_ps", delay * 1e12) for name, delay in terms.edges)
    return out


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(cell: str, setup: Setup, folder: Path, params: dict[str, float] | None = None,
        deck: Path | None = None) -> Terms:
    what = f"{cell} cost"
    found = bench(cell)
    params = params or parameters(cell)
    deck = Path(deck) if deck else deck_path(cell)
    if not deck.is_file():
        raise BenchError(f"{what}: deck {deck} not found")

    named = {name for name, _ in setup.netlists}
    for needed in (cell, DRIVER):
        if needed not in named:
            raise BenchError(f"{what}: no {needed} netlist in the run {setup.name}")
    check_netlists(setup, what)
    require_sources(deck, found.supplies, f"{cell} energy")

    # Remove an earlier run's waveforms first, so a deck that writes none
    # fails instead of being measured on stale ones.
    output = output_path(cell, folder)
    output.unlink(missing_ok=True)
    simulate(deck, setup, params, folder, what)
    return measure_run(cell, output, params, setup.vdd)


def sites(lef: Path, cell: str, tech=None) -> int:
    """Width of MACRO `cell` in sites. The LEF may name $PDK_ROOT."""
    tech = tech or load_tech()
    site = float(tech["frame"]["site_width"])
    path = Path(os.path.expandvars(str(lef)))
    try:
        width, _ = lef_size(path, cell)
    except (OSError, ValueError) as error:
        raise BenchError(f"{cell} sites: {error}") from None

    # Widths lie on the manufacturing grid, so anything closer to a whole
    # site than half a grid step is rounding in the LEF.
    count = round(width / site)
    if count < 1 or abs(width - count * site) > float(tech["grid"]) / 2:
        raise BenchError(f"{cell} sites: width {width:g} um is not a whole number of "
                         f"{site:g} um sites")
    return count
