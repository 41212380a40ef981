# =============================================================================
# cdl.py  CDL reader and device size checks
# =============================================================================

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from ipctune.errors import SourceError
from ipctune.tech import TECH_FILE as TECH
from ipctune.tech import TechError, load_tech

KIT_MODELS = Path("libs.tech") / "combined" / "continuous" / "models_fet.spice"

# The bins give lmin, lmax, wmin and wmax in metres, while models_global.spice
# sets ".option scale=1.0u", so instance sizes are in um. ngspice takes a bin
# as min <= size < max (w=1010 fails and w=1009.99 passes on the top bin).
BIN_SCALE = 1e-6
DIGITS    = 9

PARAMETER = re.compile(r"\s*=\s*")
BIN_LIMIT = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*([-+.\w]+)", re.IGNORECASE)


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------

class CdlError(SourceError):
    """A CDL, technology or model file that cannot be read or breaks a rule."""


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    kind:   str
    w:      float
    l:      float
    line:   int


@dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple[str, ...]
    devices: tuple[Device, ...]
    path:    Path

    @property
    def nets(self) -> list[str]:
        nets = dict.fromkeys(self.ports)
        for device in self.devices:
            nets.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        return list(nets)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w: float, l: float) -> bool:
        w, l = round(w, DIGITS), round(l, DIGITS)
        return self.lmin <= l < self.lmax and self.wmin <= w < self.wmax


# -----------------------------------------------------------------------------
# Card reader
# -----------------------------------------------------------------------------

def _read_text(path: Path, what: str) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise CdlError(f"cannot read {what} ({error.strerror or error})", path) from None
    except UnicodeDecodeError:
        raise CdlError(f"{what} is not a text file", path) from None


def _cards(text: str, path: Path):
    """Yield (line number, card) with '+' continuations joined and comments dropped."""
    number, card = 0, None
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if card is None:
                raise CdlError("continuation line with no card above it", path, index)
            card += " " + line[1:]
            continue
        if card is not None:
            yield number, card
        number, card = index, line
    if card is not None:
        yield number, card


# -----------------------------------------------------------------------------
# Technology and model bins
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def _tech(path: str) -> dict:
    try:
        tech = load_tech(path)
        frame = tech["frame"]
        return {
            "kit":        str(tech["kit"]),
            "grid":       float(tech["grid"]),
            "devices":    {str(model).lower(): kind for kind, model in frame["devices"].items()},
            "min_width":  float(frame["min_width"]),
            "min_length": float(frame["min_length"]),
        }
    except TechError as error:
        raise CdlError(str(error)) from None
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise CdlError(f"technology file lacks the frame device rules ({error})", path) from None


def kit_models(tech: str | os.PathLike = TECH) -> Path:
    """Default model file, $PDK_ROOT/<kit>/libs.tech/combined/continuous/models_fet.spice."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CdlError("PDK_ROOT is not set, so the kit model file cannot be found")
    return Path(root) / _tech(str(tech))["kit"] / KIT_MODELS


@lru_cache(maxsize=None)
def _bins(path: str, model: str) -> tuple[Bin, ...]:
    models = Path(path)
    text = _read_text(models, "model file")

    # subckt block of the model
    inside, base, cards = False, None, []
    for number, card in _cards(text, models):
        words = card.split()
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".subckt" and len(words) > 1 and words[1].lower() == model
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("m") and base is None and len(words) > 5:
            base = words[5].lower()
        if keyword == ".model":
            cards.append((number, card))
    else:
        if not inside:
            raise CdlError(f"no .subckt {model}", models)
        raise CdlError(f".subckt {model} has no .ends", models)
    if base is None:
        raise CdlError(f".subckt {model} holds no transistor card", models)

    # bins of the base model
    bins = []
    for number, card in cards:
        name = card.split()[1].lower()
        if name != base and not name.startswith(base + "."):
            continue
        limits = {}
        for key, value in BIN_LIMIT.findall(card):
            try:
                limits[key.lower()] = round(float(value) / BIN_SCALE, DIGITS)
            except ValueError:
                raise CdlError(f"{key} of {name} is not a number ({value})", models, number) from None
        missing = {"lmin", "lmax", "wmin", "wmax"} - set(limits)
        if missing:
            raise CdlError(f"{name} lacks {', '.join(sorted(missing))}", models, number)
        bins.append(Bin(name, **limits))
    if not bins:
        raise CdlError(f"no .model bins of {base} for {model}", models)
    return tuple(bins)


def model_bins(model: str, models: str | os.PathLike | None = None) -> tuple[Bin, ...]:
    """Bins of one model, with limits in um."""
    path = kit_models() if models is None else Path(models)
    return _bins(str(path), model.lower())


def fitting_bin(model: str, w: float, l: float,
                models: str | os.PathLike | None = None) -> Bin | None:
    """The bin that takes w and l (um), or None."""
    for candidate in model_bins(model, models):
        if candidate.holds(w, l):
            return candidate
    return None


def check_size(model: str, w: float, l: float,
               models: str | os.PathLike | None = None) -> Bin:
    """Return the bin that takes w and l (um), or raise CdlError."""
    found = fitting_bin(model, w, l, models)
    if found is None:
        path = kit_models() if models is None else Path(models)
        raise CdlError(f"{model} w={w:g} l={l:g} lies in no model bin", path)
    return found


# -----------------------------------------------------------------------------
# CDL reader
# -----------------------------------------------------------------------------

def _number(text: str, key: str, path: Path, line: int) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CdlError(f"{key}={text} is not a number", path, line) from None
    if not math.isfinite(value) or value <= 0:
        raise CdlError(f"{key}={text} is not a positive size", path, line)
    return value


def _instance(words: list[str], path: Path, line: int, rules: dict) -> Device:
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if words[:len(positional)] != positional:
        raise CdlError("node or model after a parameter", path, line)
    nodes = positional[1:-1]
    if len(nodes) != 4:
        raise CdlError(f"{words[0]} has {len(nodes)} nodes, expected 4 (d g s b)", path, line)

    model = positional[-1]
    kind = rules["devices"].get(model.lower())
    if kind is None:
        allowed = ", ".join(rules["devices"])
        raise CdlError(f"model {model} is not a library device ({allowed})", path, line)

    sizes = {}
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        key = key.lower()
        if key not in ("w", "l"):
            raise CdlError(f"unknown parameter {parameter}", path, line)
        if key in sizes:
            raise CdlError(f"{key} given twice", path, line)
        sizes[key] = _number(value, key, path, line)
    for key in ("w", "l"):
        if key not in sizes:
            raise CdlError(f"{words[0]} has no {key}", path, line)
    w, l = sizes["w"], sizes["l"]

    # frame rules
    if round(w, DIGITS) < rules["min_width"]:
        raise CdlError(f"w={w:g} is under the minimum width {rules['min_width']:g}", path, line)
    if round(l, DIGITS) < rules["min_length"]:
        raise CdlError(f"l={l:g} is under the minimum length {rules['min_length']:g}", path, line)
    for key, value in sizes.items():
        steps = value / rules["grid"]
        if abs(steps - round(steps)) > 1e-6:
            raise CdlError(f"{key}={value:g} is off the {rules['grid']:g} um grid", path, line)

    drain, gate, source, bulk = nodes
    return Device(words[0][1:], drain, gate, source, bulk, model.lower(), kind, w, l, line)


def read_cdl(path: str | os.PathLike, tech: str | os.PathLike = TECH,
             models: str | os.PathLike | None = None) -> Cell:
    """Read a CDL holding one .SUBCKT and check every device against the
    frame rules and the model bins. models defaults to the kit model file."""
    path = Path(path)
    rules = _tech(str(tech))
    text = _read_text(path, "CDL")

    name, ports, devices = None, (), []
    state = "before"
    for line, card in _cards(text, path):
        words = PARAMETER.sub("=", card).split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if state != "before":
                raise CdlError("second .SUBCKT, one cell per file", path, line)
            if len(words) < 2 or any("=" in word for word in words):
                raise CdlError(".SUBCKT needs a name and plain ports", path, line)
            name, ports = words[1], tuple(words[2:])
            if len({port.lower() for port in ports}) != len(ports):
                raise CdlError(f"{name} repeats a port", path, line)
            state = "inside"
        elif keyword == ".ends":
            if state != "inside":
                raise CdlError(".ENDS with no open .SUBCKT", path, line)
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != name.lower()):
                raise CdlError(f".ENDS does not close {name}", path, line)
            state = "after"
        elif keyword == ".end" and len(words) == 1 and state == "after":
            break
        elif keyword.startswith("x") and len(keyword) > 1:
            if state != "inside":
                raise CdlError("instance outside the .SUBCKT", path, line)
            device = _instance(words, path, line, rules)
            if any(other.name.lower() == device.name.lower() for other in devices):
                raise CdlError(f"device {device.name} appears twice", path, line)
            devices.append(device)
        else:
            raise CdlError(f"unknown card {words[0]}", path, line)

    if state == "before":
        raise CdlError("no .SUBCKT", path)
    if state == "inside":
        raise CdlError(f"no .ENDS for {name}", path)

    # model bins
    # Both library models are loaded even for a cell without devices, so a
    # missing or broken model file fails every CDL.
    models = kit_models(tech) if models is None else Path(models)
    for model in rules["devices"]:
        model_bins(model, models)
    for device in devices:
        if fitting_bin(device.model, device.w, device.l, models) is None:
            raise CdlError(f"X{device.name} w={device.w:g} l={device.l:g} lies in no "
                           f"{device.model} bin of {models}", path, device.line)

    return Cell(name, ports, tuple(devices), path)


def widths(cdl: Cell | str | os.PathLike) -> dict[str, float]:
    """Width of every device by name (without the leading X), in um."""
    cell = cdl if isinstance(cdl, Cell) else read_cdl(cdl)
    return {device.name: device.w for device in cell.devices}
