# =============================================================================
# characterise.py  NLDM characterisation of extracted cells
# =============================================================================

from __future__ import annotations

import math
import os
import re
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ipctune import arcs as arclib
from ipctune import measure, ngspice
from ipctune.switch import FUNCTIONS, Function
from ipctune.tech import ROOT, load_tech

LIMITS = ROOT / "signoff" / "ipc.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

# Setup edges move only the side inputs, so they are short and the state has
# settled long before the measured edge. The window after the measured edge
# grows with the load, to well past the output's last 2% at the slow corner.
SETUP_RAMP  = 50e-12
SETUP_STEP  = 1e-9
SETTLE_BASE = 2e-9
SETTLE_OHMS = 60e3
SAMPLES     = 1000
SETTLED_PCT = 2.0


class CharacteriseError(Exception):
    pass


# -----------------------------------------------------------------------------
# Corners and grid
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def library(self) -> str:
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"ipc12t_{self.process}_{int(round(self.temp)):03d}C_{volts}"


def corners(path=LIMITS) -> list[Corner]:
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: limits file not found")
    data = tomllib.loads(path.read_text())
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in data.get("corner", [])]
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return found


@dataclass(frozen=True)
class Grid:
    slews:  tuple[float, ...]
    loads:  tuple[float, ...]
    settle: tuple[tuple[str, float], ...] = ()

    @property
    def middle(self) -> tuple[int, int]:
        return len(self.slews) // 2, len(self.loads) // 2

    def settle_ohms(self, cell: str) -> float:
        return dict(self.settle).get(cell, SETTLE_OHMS)


def grid(tech=None) -> Grid:
    tech = tech or load_tech()
    entry = tech.get("characterisation")
    if not entry:
        raise CharacteriseError("technology file has no characterisation grid")
    slews = tuple(float(value) for value in entry["slews_ns"])
    loads = tuple(float(value) for value in entry["loads_pf"])
    for name, values in (("slews_ns", slews), ("loads_pf", loads)):
        if len(values) != 7 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise CharacteriseError(f"{name} must be 7 rising positive values")
    settle = entry.get("settle_kohm", {})
    if not isinstance(settle, dict):
        raise CharacteriseError("settle_kohm must map cell names to kohm")
    unknown = sorted(set(settle) - set(FUNCTIONS))
    if unknown:
        raise CharacteriseError(f"settle_kohm names {', '.join(unknown)}, not a cell of the library")
    for cell, value in settle.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise CharacteriseError(f"settle_kohm of {cell} must be a positive number, not {value!r}")
    return Grid(slews, loads, tuple((cell, float(value) * 1e3) for cell, value in sorted(settle.items())))


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def netlist_path(cell: str, folder=EXTRACTED) -> Path:
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{cell}: extracted netlist {path} not found (run make extract)")
    return path


def ports(netlist: Path, cell: str) -> list[str]:
    """Ports of the cell's .subckt, across continuation lines and without parameters."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        match = pattern.match(line)
        if not match:
            continue
        words = match.group(1).split()
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            words += more[1:].split()
        names = [word for word in words if "=" not in word and word.lower() != "params:"]
        if names:
            return names
    raise CharacteriseError(f"{cell}: no .subckt in {netlist}")


def nets(netlist: Path, cell: str) -> set[str]:
    """Lower-case words of the device lines of the cell's .subckt: nets, models and values."""
    start = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)
    lines, inside = [], False
    for line in netlist.read_text().splitlines():
        if not inside:
            inside = bool(start.match(line))
        elif line.strip().lower().startswith(".ends"):
            break
        elif line.strip().startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif line.strip() and not line.strip().startswith("*"):
            lines.append(line)
    return {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}


def _pwl(points: list[tuple[str, str]]) -> str:
    return "PWL(" + " ".join(f"{time} {level}" for time, level in points) + ")"


def _source(pin: str, arc: arclib.Arc, vdd: float, edge_at: float) -> str:
    """PWL of one input along the arc's path, then the measured edge."""
    levels = [dict(node.inputs)[pin] for node in arc.path]
    points = [("0", f"{levels[0] * vdd}")]
    for step, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if before != after:
            start = step * SETUP_STEP
            points += [(f"{start:.6g}", f"{before * vdd}"),
                       (f"{start + SETUP_RAMP:.6g}", f"{after * vdd}")]
    if pin == arc.pin:
        points += [(f"{edge_at:.6g}", f"{levels[-1] * vdd}"),
                   (f"{{{edge_at:.6g}+slew/0.6}}", f"{(1 - levels[-1]) * vdd}")]
    return f"V{pin} {pin} 0 {_pwl(points)}"


def edge_time(arc: arclib.Arc) -> float:
    return len(arc.path) * SETUP_STEP


def columns(arc: arclib.Arc, others: tuple[str, ...] = ()) -> list[str]:
    """Waveforms that an arc's deck writes, in order."""
    return [f"v({arc.pin})", f"v({arc.output})", "i(vvpwr)", f"i(v{arc.pin})",
            *(f"v({output})" for output in others)]


def arc_deck(cell: str, netlist: Path, arc: arclib.Arc, corner: Corner, table: Grid,
             others: tuple[str, ...] = ()) -> str:
    """The deck that runs every table point of one arc.

    Every output in `others` carries the load of the table point beside the
    arc's own. A mutex grant rises only once the other grant has fallen
    through its own load, so a table taken with that load left off is early.
    """
    names = ports(netlist, cell)
    inputs = [name for name, _ in arc.path[0].inputs]
    edge_at = edge_time(arc)
    slews = " ".join(f"{value * 1e-9:.6g}" for value in table.slews)
    loads = " ".join(f"{value * 1e-12:.6g}" for value in table.loads)
    probes = " ".join(columns(arc, others))

    lines = [f"* {cell} {arc.name} at {corner.name}",
             ngspice.header(corner.process, corner.temp, [netlist]),
             f".param vdd={corner.vdd} slew={table.slews[0] * 1e-9:.6g} load={table.loads[0] * 1e-12:.6g}",
             "VVPWR VPWR 0 {vdd}",
             "VVGND VGND 0 0"]
    lines += [_source(pin, arc, corner.vdd, edge_at) for pin in inputs]
    lines += [f"XDUT {' '.join(names)} {cell}",
              f"CLOAD {arc.output} 0 {{load}}",
              *(f"CLOAD_{output} {output} 0 {{load}}" for output in others),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set appendwrite",
              "option numdgt=10",
              f"compose slews values {slews}",
              f"compose loads values {loads}",
              "let i = 0",
              "while i < length(slews)",
              "  let j = 0",
              "  while j < length(loads)",
              "    let s = slews[i]",
              "    let c = loads[j]",
              "    alterparam slew = $&s",
              "    alterparam load = $&c",
              "    reset",
              f"    let stop = {edge_at:.6g} + s/0.6 + {SETTLE_BASE:.6g} + {table.settle_ohms(cell):.6g}*c",
              f"    let step = stop/{SAMPLES}",
              "    echo point $&i $&j",
              "    tran $&step $&stop",
              f"    wrdata points.txt {probes}",
              "    let j = j + 1",
              "  end",
              "  let i = i + 1",
              "end",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def probe(net: str, names: list[str], inner: set[str]) -> str:
    """The deck's name of a state net: a port as it is, an inner net through XDUT.

    ngspice makes up a node for a .nodeset on an inner net that does not
    exist and reads the asked level back from it, so a missing net fails here.
    """
    if net.lower() in {name.lower() for name in names}:
        return net
    if net.lower() not in inner:
        raise CharacteriseError(f"state net {net} is neither a port nor a net of the cell")
    return f"xdut.{net}"


def leakage_deck(cell: str, netlist: Path, states: list[arclib.Node], corner: Corner) -> str:
    """One operating point a state, with the state nets set by .nodeset.

    A transient leaves internal nodes between two off devices charging for
    microseconds, so leakage is taken from the DC solution instead.
    """
    names = ports(netlist, cell)
    inputs = [name for name, _ in states[0].inputs]
    held = [name for name, _ in states[0].state]
    inner = nets(netlist, cell)
    try:
        nodes = {net: probe(net, names, inner) for net in inputs + held}
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell} leakage at {corner.name}: {error} in {netlist}") from None
    lines = [f"* {cell} leakage at {corner.name}",
             ngspice.header(corner.process, corner.temp, [netlist]),
             ".param " + " ".join(f"level_{net}=0" for net in inputs + held),
             ".options abstol=1e-15",
             f"VVPWR VPWR 0 {corner.vdd}",
             "VVGND VGND 0 0"]
    lines += [f"V{pin} {pin} 0 {{level_{pin}}}" for pin in inputs]
    lines += [f"XDUT {' '.join(names)} {cell}"]
    lines += [f".nodeset v({nodes[net]})={{level_{net}}}" for net in held]
    lines += [".control", "set num_threads=1"]
    supplies = ["VVPWR"] + [f"V{pin}" for pin in inputs]
    for index, state in enumerate(states):
        for net, level in state.inputs + state.state:
            lines.append(f"alterparam level_{net}={level * corner.vdd}")
        power = " ".join(f"- v({source[1:]})*i({source})" for source in supplies)
        lines += ["reset",
                  "op",
                  f"let power_{index} = {power}"]
        lines += [f"let level_{index}_{net} = v({nodes[net]})"
                  for net, _ in state.inputs + state.state]
        lines += [f"print power_{index}"]
        lines += [f"print level_{index}_{net}" for net, _ in state.inputs + state.state]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Measurement of one arc
# -----------------------------------------------------------------------------

@dataclass
class ArcTables:
    arc:          arclib.Arc
    delay:        np.ndarray
    transition:   np.ndarray
    energy:       np.ndarray
    capacitance:  float


def split_points(path: Path, columns: list[str], count: int):
    """Read an appended wrdata file as `count` runs, one per table point."""
    if not path.is_file():
        raise ngspice.SimulationError(f"{path.name}: no waveform written")
    blocks, current = [], None
    for line in path.read_text().splitlines():
        if line.strip().lower().startswith("time"):
            current = [line]
            blocks.append(current)
        elif current is not None and line.strip():
            current.append(line)
        elif line.strip():
            raise ngspice.SimulationError(f"{path.name}: data before the first header")
    if len(blocks) != count:
        raise ngspice.SimulationError(f"{path.name}: {len(blocks)} runs, expected {count}")
    return [ngspice.parse_wrdata(block, f"{path.name} run {index}", columns)
            for index, block in enumerate(blocks)]


def measure_point(time, waves, arc: arclib.Arc, vdd: float, load: float, edge_at: float,
                  others: tuple[tuple[str, int, int], ...] = ()):
    """Delay, output transition, internal energy and input charge of one run.

    others holds each other loaded output with its level before and after
    the edge. Each must stand at its level when the edge starts and when the
    run ends, and the C V squared of each output that rises leaves the
    internal energy.
    """
    stimulus = waves[f"v({arc.pin.lower()})"]
    response = waves[f"v({arc.output.lower()})"]
    supply = -waves["i(vvpwr)"]
    driver = -waves[f"i(v{arc.pin.lower()})"]
    stop = float(time[-1])
    tolerance = SETTLED_PCT / 100 * vdd

    before = vdd if arc.out_edge == "fall" else 0.0
    measure.settled(time, response, before, edge_at, tolerance)
    after = vdd - before
    measure.settled(time, response, after, stop, tolerance)
    for output, first, last in others:
        column = f"v({output.lower()})"
        if column not in waves:
            raise measure.MeasureError(f"{output}: no waveform")
        try:
            measure.settled(time, waves[column], first * vdd, edge_at, tolerance)
            measure.settled(time, waves[column], last * vdd, stop, tolerance)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{output}: {error}") from None

    delay = measure.delay(time, stimulus, response, vdd, arc.in_edge, arc.out_edge, edge_at)
    transition = measure.transition(time, response, vdd, arc.out_edge, edge_at)

    quiet = measure.integral(time, supply, edge_at - 0.2e-9, edge_at) / 0.2e-9
    energy = vdd * (measure.integral(time, supply, edge_at, stop) - quiet * (stop - edge_at))
    rising = (arc.out_edge == "rise") + sum(last > first for _, first, last in others)
    energy -= rising * load * vdd * vdd

    charge = measure.integral(time, driver, edge_at, stop)
    capacitance = abs(charge) / vdd
    return delay, transition, energy, capacitance


@dataclass(frozen=True)
class Job:
    cell:    str
    netlist: Path
    corner:  Corner
    table:   Grid
    folder:  Path
    arc:     arclib.Arc | None = None
    states:  tuple = ()
    others:  tuple[tuple[str, int, int], ...] = ()


def run_arc(job: Job) -> ArcTables:
    arc, table, corner = job.arc, job.table, job.corner
    where = f"{job.cell} {arc.name} at {corner.name}"
    others = tuple(output for output, _, _ in job.others)
    deck = arc_deck(job.cell, job.netlist, arc, corner, table, others)
    # The deck appends every table point to points.txt, so a file left by an
    # earlier run in this folder would add its points to these.
    (Path(job.folder) / "points.txt").unlink(missing_ok=True)
    try:
        ngspice.run(deck, job.folder, "arc")
        names = [column.lower() for column in columns(arc, others)]
        runs = split_points(job.folder / "points.txt", names, len(table.slews) * len(table.loads))
    except ngspice.SimulationError as error:
        if error.point is not None:
            row, column = error.point
            where += f", slew {table.slews[row]} ns, load {table.loads[column]} pF"
        raise CharacteriseError(f"{where}: {error}") from None

    shape = (len(table.slews), len(table.loads))
    delay, transition, energy = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    capacitance = None
    edge_at = edge_time(arc)
    for index, (time, waves) in enumerate(runs):
        row, column = divmod(index, len(table.loads))
        load = table.loads[column] * 1e-12
        try:
            values = measure_point(time, waves, arc, corner.vdd, load, edge_at, job.others)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{where}, slew {table.slews[row]} ns, load "
                                    f"{table.loads[column]} pF: {error}") from None
        delay[row, column], transition[row, column], energy[row, column] = values[:3]
        if (row, column) == table.middle:
            capacitance = values[3]
    return ArcTables(arc, delay * 1e9, transition * 1e9, energy * 1e12, capacitance * 1e12)


def run_leakage(job: Job) -> dict[arclib.Node, float]:
    """Static power in nW drawn from every source in each state."""
    where = f"{job.cell} leakage at {job.corner.name}"
    states = list(job.states)
    deck = leakage_deck(job.cell, job.netlist, states, job.corner)
    names = [f"power_{index}" for index in range(len(states))]
    names += [f"level_{index}_{net}" for index, state in enumerate(states)
              for net, _ in state.inputs + state.state]
    try:
        log = ngspice.run(deck, job.folder, "leakage")
        found = ngspice.values(log, [name.lower() for name in names])
    except ngspice.SimulationError as error:
        raise CharacteriseError(f"{where}: {error}") from None

    power = {}
    tolerance = SETTLED_PCT / 100 * job.corner.vdd
    for index, state in enumerate(states):
        for net, level in state.inputs + state.state:
            value = found[f"level_{index}_{net}".lower()]
            if abs(value - level * job.corner.vdd) > tolerance:
                raise CharacteriseError(f"{where}, state {state.values}: {net} settles at "
                                        f"{value:.4g} V")
        power[state] = found[f"power_{index}"] * 1e9
    return power


def _run(job: Job):
    shutil.rmtree(job.folder, ignore_errors=True)
    if job.arc is None:
        return run_leakage(job)
    tables = run_arc(job)
    check_tables(job.cell, tables, job.table)
    return tables


def check_tables(cell: str, tables: ArcTables, table: Grid) -> None:
    """Delay and transition must rise with the load along every row.

    A larger load never speeds an edge, so a fall along a row is a swapped or
    misread entry.
    """
    for kind, values in (("delay", tables.delay), ("transition", tables.transition)):
        for row, line in enumerate(values):
            for column in range(1, len(line)):
                if not line[column] > line[column - 1]:
                    raise CharacteriseError(
                        f"{cell} {tables.arc.name}: {kind} {line[column]:.4g} ns at slew "
                        f"{table.slews[row]} ns, load {table.loads[column]} pF is not above "
                        f"{line[column - 1]:.4g} ns at load {table.loads[column - 1]} pF")


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def cores() -> int:
    """Cores this process may run on, which taskset and CI runners can limit."""
    return len(os.sched_getaffinity(0)) or 1


@dataclass
class CellModel:
    name:      str
    function:  Function
    arcs:      list[ArcTables] = field(default_factory=list)
    leakage:   dict = field(default_factory=dict)


def jobs_for(cell: str, corner: Corner, table: Grid, folder: Path,
             netlists=EXTRACTED, function: Function | None = None) -> list[Job]:
    function = function or FUNCTIONS[cell]
    if function.next_state is None:
        return []
    netlist = netlist_path(cell, netlists)
    base = Path(folder) / corner.name / cell
    jobs = [Job(cell, netlist, corner, table, base / arc.name, arc=arc,
                others=arclib.other_outputs(function, arc))
            for arc in arclib.find_arcs(function)]
    jobs.append(Job(cell, netlist, corner, table, base / "leakage",
                    states=tuple(arclib.reachable(function))))
    return jobs


def characterise(cells: list[str], corner: Corner, table: Grid, folder: Path,
                 workers: int | None = None, netlists=EXTRACTED,
                 functions=FUNCTIONS) -> dict[str, CellModel]:
    """Run every arc and leakage job of `cells` at one corner on a process pool."""
    models = {cell: CellModel(cell, functions[cell]) for cell in cells}
    jobs = [job for cell in cells
            for job in jobs_for(cell, corner, table, folder, netlists, functions[cell])]
    workers = workers or cores()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run, job): job for job in jobs}
        try:
            for future in as_completed(futures):
                job, result = futures[future], future.result()
                if job.arc is None:
                    models[job.cell].leakage = result
                else:
                    models[job.cell].arcs.append(result)
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    for model in models.values():
        model.arcs.sort(key=lambda tables: (tables.arc.output, tables.arc.pin,
                                            tables.arc.in_edge, tables.arc.side))
    return models
