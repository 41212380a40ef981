# =============================================================================
# mutex_arcs.py  mutex_1 handover arcs against its Liberty
# =============================================================================

from __future__ import annotations

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ipctune import measure, ngspice
from ipctune.benches.deck import (DECKS, BenchError, Setup, check_netlists, compose, read_waves,
                                  report, signoff_setup)
from ipctune.characterise import CharacteriseError, corners, grid
from ipctune.liberty import Group, LibertyError, number, read_liberty, table, template, units
from ipctune.tech import ROOT, load_tech

CELL    = "mutex_1"
WHAT    = "mutex_1 handover arcs"
DECK    = DECKS / "mutex_arcs.sp"
LIBERTY = ROOT / "lib"
COLUMNS = ["v(r1)", "v(r2)", "v(g1)", "v(g2)"]

# Table points: first, middle and last slew by first, middle and last load
POINTS = (0, 3, 6)

# Each phase of a run waits as long as the characteriser lets a mutex grant
# settle on the load, so the holder's grant is high and the other low when
# the measured edge starts.
START      = 0.5e-9
SETUP_RAMP = 50e-12
PHASE_BASE = 2e-9
SETTLED    = 0.02

# The tolerances are tighter than the characteriser's, and the step is held
# short through the whole run, so the bench is a second simulation of the
# table and not a copy of its run.
OPTIONS  = ".options reltol=1e-5 abstol=1e-15 vntol=1e-7"
PRINT    = 1e-12
MAX_STEP = 5e-12

# Thresholds of the measurement, which the Liberty must state
DELAY_AT = 50
LOWER    = 20
UPPER    = 80

# Allowance of a table entry against ngspice, the larger of the two
ALLOWED_PCT = 5.0
ALLOWED_S   = 2e-12


# -----------------------------------------------------------------------------
# Arcs of a handover
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    """One Liberty arc of mutex_1: output pin, related pin, when and output edge."""

    pin:     str
    related: str
    when:    str
    edge:    str

    @property
    def name(self) -> str:
        return f"{self.related}f_{self.pin}{self.edge[0]}_{self.when}"


def handover_arcs(holder: int) -> tuple[Arc, Arc]:
    """The release and the acquire arc when client `holder` lets go while the other asks."""
    other = 3 - holder
    release = Arc(f"G{holder}", f"R{holder}", f"R{other}", "fall")
    acquire = Arc(f"G{other}", f"R{holder}", f"R{other}", "rise")
    return release, acquire


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

def liberty_path(corner: str, folder: Path = LIBERTY) -> Path:
    found = [entry for entry in corners() if entry.name == corner]
    if not found:
        raise BenchError(f"{WHAT}: corner {corner} is not in the limits")
    return Path(folder) / f"{found[0].library}.lib"


def check_thresholds(library: Group) -> None:
    """The Liberty must measure as this bench does, or its tables mean another thing."""
    wanted = {"input_threshold_pct": DELAY_AT, "output_threshold_pct": DELAY_AT,
              "slew_lower_threshold_pct": LOWER, "slew_upper_threshold_pct": UPPER}
    for key, value in wanted.items():
        for edge in ("rise", "fall"):
            stated = library.attributes.get(f"{key}_{edge}")
            if number(stated) != value:
                raise BenchError(f"{WHAT}: {library.source} gives {key}_{edge} {stated}, "
                                 f"the bench measures at {value}")
    derate = library.attributes.get("slew_derate_from_library", "1")
    if number(derate) != 1:
        raise BenchError(f"{WHAT}: {library.source} gives slew_derate_from_library {derate}, "
                         f"the bench measures 20% to 80% as it is")


def arc_tables(library: Group, arc: Arc) -> dict[str, tuple[list[float], list[float], list]]:
    """Delay and transition tables of `arc` in seconds and farads: {kind: (slews, loads, values)}."""
    cell = library.find("cell", CELL)
    if cell is None:
        raise BenchError(f"{WHAT}: no cell {CELL} in {library.source}")
    pin = cell.find("pin", arc.pin)
    if pin is None:
        raise BenchError(f"{WHAT}: no pin {arc.pin} of {CELL} in {library.source}")
    matches = [timing for timing in pin.find_all("timing")
               if timing.attributes.get("related_pin") == arc.related
               and timing.attributes.get("when", "").replace(" ", "") == arc.when
               and timing.find(f"cell_{arc.edge}") is not None]
    if len(matches) != 1:
        raise BenchError(f"{WHAT}: {len(matches)} timing groups of {CELL} pin {arc.pin} give "
                         f"cell_{arc.edge} from {arc.related} when {arc.when} in "
                         f"{library.source}, expected 1")
    try:
        time, load = units(library)
    except LibertyError as error:
        raise BenchError(f"{WHAT}: {error}") from None
    tables = {}
    wanted = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}
    for kind, group_kind in (("delay", f"cell_{arc.edge}"), ("transition", f"{arc.edge}_transition")):
        group = matches[0].find(group_kind)
        if group is None:
            raise BenchError(f"{WHAT}: {CELL} pin {arc.pin} from {arc.related} when {arc.when} "
                             f"has no {group_kind} in {library.source}")
        try:
            slews, loads, values = table(group)
        except LibertyError as error:
            raise BenchError(f"{WHAT}: {error}") from None
        if loads is None:
            raise BenchError(f"{WHAT}: {group_kind} of {CELL} pin {arc.pin} has one index")
        lookup = template(group)
        order = {key: lookup.attributes.get(key) for key in wanted} if lookup else {}
        if order != wanted:
            raise BenchError(f"{WHAT}: {group_kind} of {CELL} pin {arc.pin} is indexed by "
                             f"{order or 'no template'}, the bench reads slew by load")
        tables[kind] = ([slew * time * 1e-9 for slew in slews],
                        [value * load * 1e-12 for value in loads],
                        [[value * time * 1e-9 for value in row] for row in values])
    return tables


def entry(tables: dict, kind: str, slew: float, load: float) -> float:
    """The table entry at a grid point, which must be one of the table's own."""
    slews, loads, values = tables[kind]
    for index, value, name in ((slews, slew, "slew"), (loads, load, "load")):
        if not any(abs(stated - value) <= 1e-6 * value for stated in index):
            raise BenchError(f"{WHAT}: the {kind} table has no {name} of {value:.6g}")
    row = min(range(len(slews)), key=lambda at: abs(slews[at] - slew))
    column = min(range(len(loads)), key=lambda at: abs(loads[at] - load))
    return values[row][column]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def phase(load: float, tech=None) -> float:
    tech = tech or load_tech()
    try:
        settle = float(tech["characterisation"]["settle_kohm"][CELL]) * 1e3
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{WHAT}: no characterisation.settle_kohm of {CELL} in the "
                         f"technology file") from None
    if not settle > 0:
        raise BenchError(f"{WHAT}: characterisation.settle_kohm of {CELL} is {settle / 1e3:g}, "
                         f"not a positive number")
    return PHASE_BASE + settle * load


def run_parameters(holder: int, slew: float, load: float, tech=None) -> dict[str, float]:
    """Client `holder` is granted, the other asks, then `holder` lets go in the table's slew.

    Both grants carry the table's load. The other client's request stays
    high to the end of the run.
    """
    wait = phase(load, tech)
    ramp = slew / (UPPER - LOWER) * 100
    other = 3 - holder
    release = START + 2 * wait
    stop = release + ramp + wait
    return {"setup": SETUP_RAMP, "ramp": ramp, "load1": load, "load2": load,
            f"rise{holder}": START, f"rise{other}": START + wait,
            f"fall{holder}": release, f"fall{other}": 2 * stop, "edge": release, "stop": stop}


@dataclass(frozen=True)
class Comparison:
    arc:    Arc
    kind:   str
    slew:   float
    load:   float
    table:  float
    spice:  float

    @property
    def allowed(self) -> float:
        return max(ALLOWED_PCT / 100 * abs(self.spice), ALLOWED_S)

    @property
    def share(self) -> float:
        return abs(self.table - self.spice) / self.allowed

    @property
    def error_pct(self) -> float:
        return (self.table - self.spice) / self.spice * 100


def measure_run(time, waves: dict, holder: int, edge: float, vdd: float) -> dict[Arc, dict]:
    """Delay and transition of both arcs of one handover, in seconds."""
    other = 3 - holder
    request = waves[f"v(r{holder})"]
    released, granted = waves[f"v(g{holder})"], waves[f"v(g{other})"]
    tolerance = SETTLED * vdd
    release, acquire = handover_arcs(holder)
    try:
        measure.settled(time, released, vdd, edge, tolerance)
        measure.settled(time, granted, 0.0, edge, tolerance)
        measure.settled(time, released, 0.0, time[-1], tolerance)
        measure.settled(time, granted, vdd, time[-1], tolerance)
        found = {}
        for arc, wave in ((release, released), (acquire, granted)):
            found[arc] = {
                "delay": measure.delay(time, request, wave, vdd, "fall", arc.edge, edge,
                                       DELAY_AT / 100),
                "transition": measure.transition(time, wave, vdd, arc.edge, edge,
                                                 LOWER / 100, UPPER / 100)}
    except measure.MeasureError as error:
        raise BenchError(f"{WHAT}: handover from client {holder}: {error}") from None
    return found


def client_runs(setup: Setup, folder: Path, holder: int, tech=None) -> list[tuple]:
    """Every handover from client `holder` in one ngspice session: (holder, slew, load, figures)."""
    tech = tech or load_tech()
    try:
        table = grid(tech)
    except CharacteriseError as error:
        raise BenchError(f"{WHAT}: {error}") from None
    points = [(table.slews[row] * 1e-9, table.loads[column] * 1e-12)
              for row in POINTS for column in POINTS]
    first = run_parameters(holder, *points[0], tech)
    text = compose(DECK, setup, {name: value for name, value in first.items()
                                 if name not in ("edge", "stop")})
    text = text.replace("\n.end\n", f"\n{OPTIONS}\n.end\n")
    folder = Path(folder) / f"client_{holder}"
    results = []
    try:
        with ngspice.Session(text, folder, DECK.stem) as session:
            session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=15")
            for count, (slew, load) in enumerate(points):
                params = run_parameters(holder, slew, load, tech)
                output = f"run_{count}.txt"
                changes = [f"alterparam {name}={value:.17g}" for name, value in params.items()
                           if name not in ("edge", "stop")]
                session.command(*changes, "reset",
                                f"tran {PRINT:.6g} {params['stop']:.17g} 0 {MAX_STEP:.6g}",
                                f"wrdata {output} {' '.join(COLUMNS)}", "destroy all")
                time, waves = read_waves(folder / output, COLUMNS, WHAT)
                found = measure_run(time, waves, holder, params["edge"], setup.vdd)
                results.append((holder, slew, load, found))
                (folder / output).unlink()
    except ngspice.SimulationError as error:
        raise BenchError(f"{WHAT} at {setup.name}, client {holder}: {error}") from None
    return results


def simulate(setup: Setup, folder: Path, tech=None) -> list[tuple]:
    """The runs of both clients, each in its own session and folder."""
    check_netlists(setup, WHAT)
    workers = max(1, min(2, len(os.sched_getaffinity(0))))
    if workers == 1:
        return [found for holder in (1, 2) for found in client_runs(setup, folder, holder, tech)]
    with ProcessPoolExecutor(max_workers=workers) as executor:
        jobs = [executor.submit(client_runs, setup, folder, holder, tech) for holder in (1, 2)]
        return [found for job in jobs for found in job.result()]


def compare(results, library: Group) -> list[Comparison]:
    check_thresholds(library)
    compared = []
    for holder, slew, load, found in results:
        for arc, figures in found.items():
            tables = arc_tables(library, arc)
            for kind, value in figures.items():
                if not value > 0:
                    raise BenchError(f"{WHAT}: handover from client {holder} gives {arc.name} "
                                     f"{kind} {value:.6g} s, not a positive time")
                compared.append(Comparison(arc, kind, slew, load,
                                           entry(tables, kind, slew, load), value))
    return compared


def figures(compared: list[Comparison]) -> dict[str, float]:
    """The comparison furthest outside its allowance, as a share and as an error."""
    if not compared:
        raise BenchError(f"{WHAT}: nothing compared")
    worst = max(compared, key=lambda item: item.share)
    return {"worst_share": worst.share,
            "worst_error_pct": worst.error_pct,
            "worst_error_ps": (worst.table - worst.spice) * 1e12,
            "compared": len(compared)}


def write_table(compared: list[Comparison], path: Path) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "kind", "slew_ns", "load_pf", "liberty_ns", "ngspice_ns",
                         "error_pct", "share"])
        for item in compared:
            writer.writerow([item.arc.name, item.kind, f"{item.slew * 1e9:.6g}",
                             f"{item.load * 1e12:.6g}", f"{item.table * 1e9:.6g}",
                             f"{item.spice * 1e9:.6g}", f"{item.error_pct:.3f}",
                             f"{item.share:.3f}"])


def run(setup: Setup, folder: Path, liberty: Path, tech=None) -> dict[str, float]:
    if not Path(liberty).is_file():
        raise BenchError(f"{WHAT}: Liberty {liberty} not found")
    try:
        library = read_liberty(liberty)
    except LibertyError as error:
        raise BenchError(f"{WHAT}: {error}") from None
    compared = compare(simulate(setup, folder, tech), library)
    write_table(compared, Path(folder) / "mutex_arcs.csv")
    return figures(compared)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.mutex_arcs",
                                     description="mutex_1 handover arcs against the Liberty, "
                                                 "as signoff runs it")
    parser.parse_args(argv)

    def bench():
        setup, folder = signoff_setup([CELL], WHAT)
        try:
            liberty = liberty_path(os.environ["SIGNOFF_CORNER"])
        except CharacteriseError as error:
            raise BenchError(f"{WHAT}: {error}") from None
        return run(setup, folder, liberty)

    return report(bench)


if __name__ == "__main__":
    sys.exit(main())
