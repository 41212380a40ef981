# =============================================================================
# evaluate.py  one sizing drawn, extracted and measured
# =============================================================================

from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ipctune import sizes
from ipctune.benches import cost, handshake, keeper, mutex
from ipctune.benches.deck import BenchError, Setup, cell_area, own_setup
from ipctune.cdl import CdlError, read_cdl
from ipctune.characterise import CharacteriseError, Corner, corners
from ipctune.layout import GenerateError
from ipctune.tech import ROOT

START   = Path("tune") / "start"
BUILD   = Path("build") / "tune"
CONFIG  = Path("signoff") / "tune.toml"
LIBRARY = Path("signoff") / "ipc.toml"
LIMITS  = Path("signoff") / "ipc.limits.toml"
MODELS  = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

DRIVER = cost.DRIVER
MAJ3   = handshake.KIT
NAND2  = mutex.KIT
KIT    = (DRIVER, MAJ3, NAND2)

# Benches whose rows bind each tunable cell, and the kit cells that each needs
BINDING = {"inv_1": (), "inv_4": (), "buf_2": (), "c2_1": ("handshake", "keeper"),
           "c2_2": ("keeper",), "mutex_1": ("mutex",)}
BENCH_CELLS = {"cost": (DRIVER,), "handshake": (MAJ3, DRIVER), "keeper": (DRIVER,),
               "mutex": (NAND2, DRIVER)}

# The cost bench measures c2_1 through the handshake bench's own functions,
# so in every evaluation the two must agree this closely at tt.
AGREEMENT_PCT = 0.1

# Inputs of an evaluation, besides the candidate and the kit netlists
SOURCES = ("ipctune/**/*.py", "benches/*.sp", "tech/ipc12t.yaml", str(CONFIG), str(LIBRARY),
           str(LIMITS))


class TuneError(Exception):
    """An evaluation that gave no result, with the cell named."""


# -----------------------------------------------------------------------------
# Binding rows
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bound:
    """One binding row of the specification at one corner and supply."""

    row:      str
    bench:    str
    quantity: str
    corner:   str
    vdd:      float
    limit:    float
    sense:    str

    def excess(self, value: float) -> float:
        """How far `value` lies past the limit, relative to it; positive fails."""
        over = value - self.limit if self.sense == "max" else self.limit - value
        return over / abs(self.limit) if self.limit else over

    @property
    def where(self) -> str:
        return f"{self.row} at {self.corner}, {self.vdd:g} V"


@dataclass(frozen=True)
class Check:
    bound: Bound
    value: float

    @property
    def excess(self) -> float:
        return self.bound.excess(self.value)


def bounds(cell: str, root: Path = ROOT, limits: Path | None = None) -> list[Bound]:
    """Binding rows of `cell` from the locked limits, stretch and sample rows left out."""
    path = Path(limits) if limits else Path(root) / LIMITS
    try:
        data = tomllib.loads(path.read_text())
        known = {corner.name: corner for corner in corners(path)}
    except (OSError, tomllib.TOMLDecodeError, CharacteriseError) as error:
        raise TuneError(f"{cell}: cannot read the limits {path}: {error}") from None
    if cell not in BINDING:
        raise TuneError(f"{cell}: not a tunable cell ({', '.join(BINDING)})")

    found = []
    for entry in data.get("spec", []):
        bench, _, quantity = str(entry.get("figure", "")).partition(".")
        if bench not in BINDING[cell] or entry.get("stretch") or entry.get("samples"):
            continue
        if bench == "keeper" and not quantity.startswith(f"{cell}_"):
            continue
        senses = [(sense, entry[sense]) for sense in ("max", "min") if sense in entry]
        names = entry.get("corners") or list(known)
        if not senses or any(name not in known for name in names):
            raise TuneError(f"{cell}: row {entry.get('name')} of {path} has no limit or an unknown corner")
        supplies = entry.get("at", {}).get("vdd")
        for name in names:
            for vdd in (supplies if isinstance(supplies, list) else [supplies]):
                for sense, limit in senses:
                    found.append(Bound(entry["name"], bench, quantity, name,
                                       float(vdd if vdd is not None else known[name].vdd),
                                       float(limit), sense))
    missing = [bench for bench in BINDING[cell] if not any(bound.bench == bench for bound in found)]
    if missing:
        raise TuneError(f"{cell}: no binding row of bench {', '.join(missing)} in {path}")
    return found


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Evaluation:
    cell:      str
    name:      str
    widths:    tuple[tuple[str, float], ...]
    delay:     float
    energy:    float
    sites:     int
    checks:    tuple[Check, ...] = ()
    agreement: float | None = None
    seconds:   float = 0.0
    cached:    bool = False

    @property
    def feasible(self) -> bool:
        return all(check.excess <= 0 for check in self.checks)

    @property
    def worst(self) -> Check | None:
        """The check furthest past its limit; the first in row order on a tie."""
        return max(self.checks, key=lambda check: check.excess, default=None)

    def cost(self, start: "Evaluation") -> float:
        return (self.delay / start.delay) * (self.energy / start.energy) * (self.sites / start.sites)


def to_json(evaluation: Evaluation, key: str) -> str:
    data = asdict(evaluation) | {"key": key}
    data.pop("cached")
    return json.dumps(data, indent=1)


def from_json(text: str, cell: str, key: str, where: Path) -> Evaluation:
    """An Evaluation from a cache entry; anything missing or of the wrong type is an error."""
    def garbled(why):
        return TuneError(f"{cell}: cache entry {where} is garbled: {why}")

    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise garbled(error) from None
    if not isinstance(data, dict) or data.get("key") != key or data.get("cell") != cell:
        raise garbled("its key or cell does not match its name")
    try:
        checks = tuple(Check(_bound(entry["bound"]), _number(entry["value"]))
                       for entry in data["checks"])
        widths = tuple((str(group), _number(width)) for group, width in data["widths"])
        evaluation = Evaluation(cell, str(data["name"]), widths, _number(data["delay"]),
                                _number(data["energy"]), int(data["sites"]), checks,
                                None if data["agreement"] is None else _number(data["agreement"]),
                                _number(data["seconds"]), cached=True)
    except (KeyError, TypeError, ValueError) as error:
        raise garbled(f"{type(error).__name__} {error}") from None
    if evaluation.delay <= 0 or evaluation.energy <= 0 or evaluation.sites <= 0:
        raise garbled("a cost term is not positive")
    return evaluation


def _bound(data: dict) -> Bound:
    if set(data) != set(Bound.__dataclass_fields__) or data["sense"] not in ("max", "min"):
        raise ValueError(f"a bound holds {', '.join(sorted(data))}")
    return Bound(str(data["row"]), str(data["bench"]), str(data["quantity"]), str(data["corner"]),
                 _number(data["vdd"]), _number(data["limit"]), data["sense"])


def _number(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{value!r} is not a number")
    return float(value)


# -----------------------------------------------------------------------------
# Cache key
# -----------------------------------------------------------------------------

def _digest(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def versions() -> dict[str, str]:
    """First version line of signoff, Magic and ngspice."""
    found = {}
    for tool, argument, pattern in (("signoff", "--version", r"signoff\s+\S+"),
                                    ("magic", "--version", r"\d+\.\d+\.\d+"),
                                    ("ngspice", "--version", r"ngspice-\S+")):
        try:
            result = subprocess.run([tool, argument], capture_output=True, text=True)
        except OSError as error:
            raise TuneError(f"cannot ask {tool} for its version: {error}") from None
        match = re.search(pattern, result.stdout + result.stderr)
        if match is None:
            raise TuneError(f"{tool} {argument} printed no version")
        found[tool] = match[0]
    return found


def key_inputs(cdl_text: str, root: Path, kit: dict[str, Path],
               tools: dict[str, str]) -> dict[str, str]:
    """Digest of every input of an evaluation, by name."""
    root = Path(root)
    inputs = {"candidate": _digest(cdl_text.encode())}
    for pattern in SOURCES:
        files = sorted(root.glob(pattern))
        if not files:
            raise TuneError(f"no {pattern} under {root} for the cache key")
        for path in files:
            inputs[path.relative_to(root).as_posix()] = _digest(path.read_bytes())
    for name in KIT:
        path = Path(kit.get(name, ""))
        if not path.is_file():
            raise TuneError(f"kit netlist of {name} not found for the cache key ({path})")
        inputs[f"kit:{name}"] = _digest(path.read_bytes())
    models = Path(os.path.expandvars(MODELS))
    if not models.is_file():
        raise TuneError(f"kit models {models} not found for the cache key")
    inputs["models"] = _digest(models.read_bytes())
    inputs |= {f"version:{tool}": text for tool, text in sorted(tools.items())}
    return inputs


def cache_key(cdl_text: str, root: Path, kit: dict[str, Path], tools: dict[str, str]) -> str:
    inputs = key_inputs(cdl_text, root, kit, tools)
    return _digest(json.dumps(inputs, sort_keys=True).encode())


# -----------------------------------------------------------------------------
# Candidates
# -----------------------------------------------------------------------------

def group_widths(cell: str, path: Path, tech=None) -> dict[str, float]:
    """Width of each group of a cell's CDL; a group whose devices differ is refused."""
    try:
        schematic = read_cdl(path)
        sizing = sizes.ranges(cell, tech)
    except (OSError, CdlError, sizes.SizeError) as error:
        raise TuneError(f"{cell}: {error}") from None
    present = {device.name.lower(): device.w for device in schematic.devices}
    found = {}
    for key, group in sizing.groups.items():
        widths = {round(present[device.lower()], 6) for device in group.devices
                  if device.lower() in present}
        if len(widths) != 1:
            raise TuneError(f"{cell}: group {key} of {path} does not hold one width "
                            f"({', '.join(f'{width:g}' for width in sorted(widths)) or 'no device'})")
        found[key] = widths.pop()
    return found


def device_widths(cell: str, widths: dict[str, float], tech=None) -> dict[str, float]:
    """Every device's width from the group widths; a group move, never one device."""
    try:
        sizing = sizes.ranges(cell, tech)
    except sizes.SizeError as error:
        raise TuneError(f"{cell}: {error}") from None
    if set(widths) != set(sizing.groups):
        raise TuneError(f"{cell}: widths are given for {', '.join(sorted(widths))}, "
                        f"but its groups are {', '.join(sizing.groups)}")
    return {device: widths[key] for key, group in sizing.groups.items() for device in group.devices}


def candidate_name(cell: str, widths: dict[str, float]) -> str:
    try:
        return sizes.corner_name(cell, widths)
    except sizes.SizeError as error:
        raise TuneError(str(error)) from None


def candidate_cdl(cell: str, name: str, widths: dict[str, float], root: Path = ROOT,
                  tech=None) -> str:
    path = Path(root) / START / f"{cell}.cdl"
    try:
        text = path.read_text()
        return sizes.corner_cdl(text, cell, name, device_widths(cell, widths, tech), tech)
    except OSError as error:
        raise TuneError(f"{cell}: no starting sizing ({error})") from None
    except sizes.SizeError as error:
        raise TuneError(f"{cell}: {error}") from None


def parasitics(cell: str, root: Path = ROOT) -> str:
    """Extraction of the cell's own entry in the library configuration."""
    path = Path(root) / LIBRARY
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TuneError(f"{cell}: cannot read {path}: {error}") from None
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    for entry in entries + [data.get("library", {})]:
        if "parasitics" in entry:
            return str(entry["parasitics"])
    return "c"


# -----------------------------------------------------------------------------
# Drawing and extraction
# -----------------------------------------------------------------------------

def _signoff_extract(names: list[str], folder: Path, root: Path, defines: dict[str, str],
                     what: str) -> None:
    command = ["signoff", "extract", str(CONFIG), *names, "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff"), "-j", "1"]
    for name, value in defines.items():
        command += ["-D", f"{name}={value}"]
    shutil.rmtree(folder / "signoff", ignore_errors=True)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise TuneError(f"{what}: cannot run signoff extract: {error}") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-6:]
        raise TuneError(f"{what}: signoff extract failed: {' | '.join(tail)}")


def extract_kit(folder: Path, root: Path = ROOT) -> dict[str, Path]:
    """Extracted netlists of the kit cells that the benches use."""
    folder = Path(folder)
    _signoff_extract(list(KIT), folder, Path(root), {}, "kit cells")
    return {name: folder / "extracted" / f"{name}.spice" for name in KIT}


def renamed(netlist: Path, name: str, cell: str, target: Path) -> Path:
    """The extracted netlist with its subcircuit named as the base cell, as the decks name it."""
    text = netlist.read_text()
    pattern = re.compile(rf"^(\s*\.(?:subckt|ends)\s+){re.escape(name)}\b", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(rf"\g<1>{cell}", text)
    if not count:
        raise TuneError(f"{cell}: no .subckt {name} in {netlist}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


@dataclass(frozen=True)
class Drawn:
    name:    str
    netlist: Path
    lef:     Path


def draw_and_extract(cell: str, name: str, cdl_text: str, folder: Path,
                     root: Path = ROOT) -> Drawn:
    """The candidate's GDS and LEF, and its netlist extracted as sign-off extracts the cell."""
    from ipctune.views import build_cell

    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    cdl = folder / "cdl" / f"{name}.cdl"
    cdl.parent.mkdir(parents=True)
    cdl.write_text(cdl_text)
    try:
        _, lef = build_cell(name, cdl, folder, base=cell)
    except (CdlError, GenerateError) as error:
        raise TuneError(f"{cell}: the generator refused {name}: {error}") from None
    _signoff_extract([name], folder, Path(root),
                     {"cell": name, "folder": str(folder), "parasitics": parasitics(cell, root)},
                     f"{cell} candidate {name}")
    netlist = renamed(folder / "extracted" / f"{name}.spice", name, cell,
                      folder / "netlist" / f"{cell}.spice")
    return Drawn(name, netlist, lef)


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Context:
    """What every evaluation of a session shares: kit netlists, references and versions."""

    root:       Path
    kit:        dict[str, Path]
    tools:      dict[str, str]
    references: dict[tuple[str, float], mutex.Result] = field(default_factory=dict)


def corner_of(name: str, root: Path = ROOT) -> Corner:
    known = {corner.name: corner for corner in corners(Path(root) / LIMITS)}
    if name not in known:
        raise TuneError(f"corner {name} is not in {LIMITS}")
    return known[name]


def setup_for(bench: str, cell: str, netlist: Path, corner: Corner, vdd: float,
              kit: dict[str, Path]) -> Setup:
    netlists = {cell: netlist} | {name: kit[name] for name in BENCH_CELLS[bench]}
    return own_setup(corner, netlists, vdd)


def mutex_references(kit: dict[str, Path], folder: Path, root: Path = ROOT) -> dict:
    """The nand pair's study at every corner and supply of mutex_1's rows."""
    found = {}
    for bound in bounds("mutex_1", root):
        where = (bound.corner, bound.vdd)
        if where in found:
            continue
        setup = own_setup(corner_of(bound.corner, root), {NAND2: kit[NAND2], DRIVER: kit[DRIVER]},
                          bound.vdd)
        try:
            found[where] = mutex.pair_study(setup, Path(folder) / f"{bound.corner}_{bound.vdd:g}")
        except BenchError as error:
            raise TuneError(f"mutex_1 reference: {error}") from None
    return found


def run_bench(bench: str, cell: str, drawn: Drawn, corner: Corner, vdd: float,
              context: Context, folder: Path) -> dict[str, float]:
    setup = setup_for(bench, cell, drawn.netlist, corner, vdd, context.kit)
    if bench == "handshake":
        areas = (cell_area(drawn.lef, drawn.name), cell_area(Path(KIT_LEF), MAJ3))
        return handshake.run(setup, folder, areas)
    if bench == "keeper":
        return keeper.run(cell, setup, folder)
    if bench == "mutex":
        reference = context.references.get((corner.name, vdd))
        if reference is None:
            raise TuneError(f"{cell}: no nand pair reference at {corner.name}, {vdd:g} V")
        return mutex.run(setup, folder, pool=1, reference=reference)
    raise TuneError(f"{cell}: no bench {bench}")


def cost_terms(cell: str, netlist: Path, driver: Path, lef: Path, macro: str, folder: Path,
               header: str | None = None, root: Path = ROOT) -> tuple[cost.Terms, int]:
    """Cost bench terms at tt and the width in sites of one netlist.

    header replaces the project's model cards, for a run inside sign-off.
    """
    typical = corner_of("tt", root)
    setup = own_setup(typical, {cell: Path(netlist), DRIVER: Path(driver)})
    if header is not None:
        setup = Setup(setup.name, setup.vdd, header, setup.netlists)
    try:
        return cost.run(cell, setup, Path(folder)), cost.sites(Path(lef), macro)
    except BenchError as error:
        raise TuneError(f"{cell}: {macro}: {error}") from None


def measure(cell: str, widths: dict[str, float], context: Context, folder: Path) -> Evaluation:
    """Draw, extract and measure one sizing, or take it from the cache."""
    began = time.monotonic()
    root = Path(context.root)
    name = candidate_name(cell, widths)
    text = candidate_cdl(cell, name, widths, root)
    key = cache_key(text, root, context.kit, context.tools)
    entry = root / BUILD / "cache" / f"{key}.json"
    if entry.exists():
        return from_json(entry.read_text(), cell, key, entry)

    folder = Path(folder) / name
    drawn = draw_and_extract(cell, name, text, folder, root)
    terms, sites = cost_terms(cell, drawn.netlist, context.kit[DRIVER], drawn.lef, name,
                              folder / "cost", root=root)
    checks = []
    runs: dict[tuple[str, str, float], dict[str, float]] = {}
    try:
        for bound in bounds(cell, root):
            where = (bound.bench, bound.corner, bound.vdd)
            if where not in runs:
                runs[where] = run_bench(bound.bench, cell, drawn, corner_of(bound.corner, root),
                                        bound.vdd, context,
                                        folder / f"{bound.bench}_{bound.corner}_{bound.vdd:g}")
            figures = runs[where]
            if bound.quantity not in figures:
                raise TuneError(f"{cell}: bench {bound.bench} at {bound.corner}, {bound.vdd:g} V "
                                f"printed no {bound.quantity} for {name}")
            checks.append(Check(bound, float(figures[bound.quantity])))
    except BenchError as error:
        raise TuneError(f"{cell}: {name}: {error}") from None

    agreement = None
    typical = corner_of("tt", root)
    handshakes = runs.get(("handshake", typical.name, typical.vdd))
    if handshakes is not None:
        agreement = max(abs(terms.delay * 1e12 / handshakes["c2_delay_ps"] - 1),
                        abs(terms.energy * 1e15 / handshakes["c2_energy_fj"] - 1)) * 100
        if agreement > AGREEMENT_PCT:
            raise TuneError(f"{cell}: {name}: the cost bench and the handshake bench differ by "
                            f"{agreement:.3f}% at tt, over {AGREEMENT_PCT}%")

    evaluation = Evaluation(cell, name, tuple(widths.items()), terms.delay, terms.energy, sites,
                            tuple(checks), agreement, time.monotonic() - began)
    entry.parent.mkdir(parents=True, exist_ok=True)
    entry.write_text(to_json(evaluation, key))
    return evaluation
