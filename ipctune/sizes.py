# =============================================================================
# sizes.py  width ranges and range corners of tunable cells
# =============================================================================

from __future__ import annotations

import itertools
import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from types import MappingProxyType
from typing import NamedTuple

import yaml

from ipctune.tech import TechError, load_tech

TOLERANCE  = 1e-9
NAME_UNIT  = 0.01
CELL_KEYS  = ("arrangement", "nfet_plus_pfet", "groups")
GROUP_KEYS = ("devices", "range")

GROUP_NAME  = re.compile(r"[a-z]+\Z")
SUBCKT      = re.compile(r"^(\s*\.subckt\s+)(\S+)", re.IGNORECASE)
ENDS        = re.compile(r"^(\s*\.ends\s+)(\S+)", re.IGNORECASE)
WIDTH       = re.compile(r"(?<![\w.])(w\s*=\s*)([-+.\w]+)", re.IGNORECASE)
BANNER_RULE = re.compile(r"\*\s*=+\s*$")


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------

class SizeError(Exception):
    """A width outside its range, or a sizing section that cannot be used."""

    def __init__(self, faults: str | list[str]):
        self.faults = [faults] if isinstance(faults, str) else list(faults)
        super().__init__("\n".join(self.faults))


class Group(NamedTuple):
    devices: tuple[str, ...]
    low:     float
    high:    float


@dataclass(frozen=True)
class Sizing:
    cell:        str
    arrangement: str
    cap:         float | None
    groups:      Mapping[str, Group]


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def _um(value: float) -> str:
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def _number(value) -> float | None:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    return float(value) if math.isfinite(value) else None


def _on_step(value: float, step: float) -> bool:
    steps = value / step
    return abs(steps - round(steps)) < 1e-6


def _tech(tech) -> Mapping:
    if isinstance(tech, Mapping):
        return tech
    try:
        return load_tech(tech)
    except TechError as error:
        raise SizeError(str(error)) from None
    except (OSError, yaml.YAMLError) as error:
        raise SizeError(f"cannot read the technology file ({error})") from None


def _setting(tech: Mapping, section: str | None, key: str) -> float:
    where = f"{section}.{key}" if section else key
    try:
        value = _number(tech[section][key] if section else tech[key])
    except (KeyError, TypeError):
        value = None
    if value is None or value <= 0:
        raise SizeError(f"technology file has no positive {where}")
    return value


# -----------------------------------------------------------------------------
# Sizing section
# -----------------------------------------------------------------------------

def _keys(entry, allowed: tuple[str, ...], where: str) -> None:
    if not isinstance(entry, Mapping):
        raise SizeError(f"{where} is not a mapping")
    unknown = [str(key) for key in entry if key not in allowed]
    if unknown:
        raise SizeError(f"{where} has the unknown key {', '.join(unknown)}")


def _group(cell: str, key, entry, step: float, owner: dict[str, str]) -> Group:
    if not isinstance(key, str) or not GROUP_NAME.match(key):
        raise SizeError(f"{cell}: group key {key!r} is not a lower-case name")
    _keys(entry, GROUP_KEYS, f"{cell}: group {key}")

    # devices
    devices = entry.get("devices")
    if not isinstance(devices, list) or not devices:
        raise SizeError(f"{cell}: group {key} has no devices")
    for device in devices:
        if not isinstance(device, str) or not device.strip():
            raise SizeError(f"{cell}: group {key} lists {device!r}, which is not a device name")
        if device.lower() in owner:
            raise SizeError(f"{cell}: {device} is listed in group {owner[device.lower()]} "
                            f"and again in group {key}")
        owner[device.lower()] = key

    # range
    bounds = entry.get("range")
    if (not isinstance(bounds, list) or len(bounds) != 2
            or any(_number(bound) is None for bound in bounds)):
        raise SizeError(f"{cell}: range of group {key} is not two numbers in um ({bounds!r})")
    low, high = (float(bound) for bound in bounds)
    if low <= 0:
        raise SizeError(f"{cell}: range of group {key} starts at {low:g} um, which is not a width")
    if low > high + TOLERANCE:
        raise SizeError(f"{cell}: range of group {key} runs down from {_um(low)} to {_um(high)} um")
    for bound in (low, high):
        if not _on_step(bound, step):
            raise SizeError(f"{cell}: range bound {bound:g} um of group {key} is off the "
                            f"{step:g} um width step")

    return Group(tuple(devices), low, high)


def _cell(cell: str, entry, step: float) -> Sizing:
    _keys(entry, CELL_KEYS, f"{cell}: sizing entry")

    arrangement = entry.get("arrangement")
    if not isinstance(arrangement, str) or not arrangement.strip():
        raise SizeError(f"{cell}: arrangement is missing or not a name")

    cap = None
    if "nfet_plus_pfet" in entry:
        cap = _number(entry["nfet_plus_pfet"])
        if cap is None or cap <= 0:
            raise SizeError(f"{cell}: nfet_plus_pfet {entry['nfet_plus_pfet']!r} "
                            f"is not a positive number of um")

    groups = entry.get("groups")
    if not isinstance(groups, Mapping) or not groups:
        raise SizeError(f"{cell}: groups are missing or not a mapping")
    owner: dict[str, str] = {}
    parsed = {key: _group(cell, key, group, step, owner) for key, group in groups.items()}

    return Sizing(cell, arrangement, cap, MappingProxyType(parsed))


def _section(tech: Mapping) -> dict[str, Sizing]:
    section = tech.get("sizing")
    if section is None:
        raise SizeError("technology file has no sizing section")
    if not isinstance(section, Mapping) or not section:
        raise SizeError("sizing section is not a mapping of cells")
    step = _setting(tech, "tuning", "width_step")
    return {str(cell): _cell(str(cell), entry, step) for cell, entry in section.items()}


def cells(tech=None) -> list[str]:
    """Names of the tunable cells, in the order of the sizing section."""
    return list(_section(_tech(tech)))


def ranges(cell_name: str, tech=None) -> Sizing:
    """Arrangement, nfet_plus_pfet cap and width groups of one cell."""
    section = _section(_tech(tech))
    if cell_name not in section:
        raise SizeError(f"{cell_name}: not in the sizing section ({', '.join(section)})")
    return section[cell_name]


# -----------------------------------------------------------------------------
# Schematic checks
# -----------------------------------------------------------------------------

def _membership(sizing: Sizing, schematic) -> list[str]:
    cell = sizing.cell
    present = {device.name.lower(): device for device in schematic.devices}
    listed = {name.lower() for group in sizing.groups.values() for name in group.devices}
    faults = []

    for key, group in sizing.groups.items():
        for name in group.devices:
            if name.lower() not in present:
                faults.append(f"{cell}: {name} of group {key} is not in the schematic")
    for device in schematic.devices:
        if device.name.lower() not in listed:
            faults.append(f"{cell}: {device.name} of the schematic is in no group")

    for key, group in sizing.groups.items():
        kinds = {present[name.lower()].kind for name in group.devices if name.lower() in present}
        if len(kinds) > 1:
            faults.append(f"{cell}: group {key} holds both nfets and pfets")
    return faults


def check(cell_name: str, schematic, tech=None) -> None:
    """Raise SizeError listing every width of the schematic that breaks the sizing section."""
    sizing = ranges(cell_name, tech)
    faults = _membership(sizing, schematic)
    present = {device.name.lower(): device for device in schematic.devices}

    for key, group in sizing.groups.items():
        devices = [present[name.lower()] for name in group.devices if name.lower() in present]
        span = f"the {key} range {_um(group.low)} to {_um(group.high)} um"

        # range
        for device in devices:
            if device.w > group.high + TOLERANCE:
                faults.append(f"{cell_name}: {device.name} is {_um(device.w)} um, over {span}")
            elif device.w < group.low - TOLERANCE:
                faults.append(f"{cell_name}: {device.name} is {_um(device.w)} um, under {span}")

        # one width
        for device in devices[1:]:
            if abs(device.w - devices[0].w) > TOLERANCE:
                faults.append(f"{cell_name}: {devices[0].name} is {_um(devices[0].w)} um and "
                              f"{device.name} {_um(device.w)} um, but group {key} keeps one width")
                break

    # nfet plus pfet cap
    if sizing.cap is not None:
        nfets = [device.w for device in schematic.devices if device.kind == "nfet"]
        pfets = [device.w for device in schematic.devices if device.kind == "pfet"]
        if not nfets or not pfets:
            faults.append(f"{cell_name}: nfet_plus_pfet is set but the schematic lacks "
                          f"{'an nfet' if not nfets else 'a pfet'}")
        else:
            total = max(nfets) + max(pfets)
            if total > sizing.cap + TOLERANCE:
                faults.append(f"{cell_name}: widest nfet {_um(max(nfets))} um plus widest pfet "
                              f"{_um(max(pfets))} um is {_um(total)} um, over the cell's "
                              f"nfet_plus_pfet of {_um(sizing.cap)} um")

    if faults:
        raise SizeError(faults)


# -----------------------------------------------------------------------------
# Range corners
# -----------------------------------------------------------------------------

def group_kinds(sizing: Sizing, schematic) -> dict[str, str]:
    """nfet or pfet for each width group; a group of both kinds is refused."""
    faults = _membership(sizing, schematic)
    if faults:
        raise SizeError(faults)
    present = {device.name.lower(): device for device in schematic.devices}
    return {key: present[group.devices[0].lower()].kind for key, group in sizing.groups.items()}


def _lower_pfets(sizing: Sizing, kinds: dict[str, str], chosen: dict[str, float],
                 step: float) -> None:
    cell, cap = sizing.cell, sizing.cap
    nfets = [chosen[key] for key in chosen if kinds[key] == "nfet"]
    if not nfets or "pfet" not in kinds.values():
        raise SizeError(f"{cell}: nfet_plus_pfet is set but the groups lack "
                        f"{'an nfet' if not nfets else 'a pfet'}")
    widest = max(nfets)
    room = cap - widest

    # The tuner only reaches multiples of its width step, so the room left
    # for the pfets is rounded down to the step and the cap still holds.
    lowered = round(math.floor(room / step + 1e-6) * step, 9)
    for key, width in chosen.items():
        if kinds[key] != "pfet" or width <= room + TOLERANCE:
            continue
        group = sizing.groups[key]
        if lowered < group.low - TOLERANCE:
            raise SizeError(f"{cell}: nfet_plus_pfet of {_um(cap)} um leaves {_um(lowered)} um "
                            f"for group {key} beside a {_um(widest)} um nfet, under its range "
                            f"{_um(group.low)} to {_um(group.high)} um")
        chosen[key] = lowered


def corner_name(cell: str, chosen: dict[str, float]) -> str:
    name = cell
    for key, width in chosen.items():
        if not _on_step(width, NAME_UNIT) or not 0 < width < 10:
            raise SizeError(f"{cell}: {width:g} um of group {key} cannot be named "
                            f"in units of {NAME_UNIT:g} um")
        name += f"_{key}{round(width / NAME_UNIT):03d}"
    return name


def corners(cell_name: str, schematic, tech=None) -> list[tuple[str, dict[str, float]]]:
    """(name, widths by device in um) for every group at its low or high bound,
    with pfet groups lowered to keep nfet_plus_pfet."""
    tech = _tech(tech)
    sizing = ranges(cell_name, tech)
    step = _setting(tech, "tuning", "width_step")
    kinds = group_kinds(sizing, schematic)

    result, seen = [], set()
    bounds = [(group.low, group.high) for group in sizing.groups.values()]
    for choice in itertools.product(*bounds):
        chosen = dict(zip(sizing.groups, choice))
        if sizing.cap is not None:
            _lower_pfets(sizing, kinds, chosen, step)

        name = corner_name(cell_name, chosen)
        if name in seen:
            continue
        seen.add(name)
        widths = {device: chosen[key]
                  for key, group in sizing.groups.items() for device in group.devices}
        result.append((name, widths))
    return result


def names(cell_name: str, schematic, tech=None) -> list[str]:
    """Corner names of one cell, in the order of corners()."""
    return [name for name, _ in corners(cell_name, schematic, tech)]


# -----------------------------------------------------------------------------
# Corner CDL
# -----------------------------------------------------------------------------

def _cards(lines: list[str]) -> list[list[int]]:
    cards: list[list[int]] = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1].append(index)
        else:
            cards.append([index])
    return cards


def _set_width(lines: list[str], card: list[int], device: str, width: str) -> None:
    hits = []
    for index in card:
        line = lines[index]
        start = 0
        if index == card[0]:
            start = len(line) - len(line.lstrip()) + len(line.split()[0])
        hits += [(index, match) for match in WIDTH.finditer(line, start)]
    if len(hits) != 1:
        raise SizeError(f"X{device} has {len(hits)} w= parameters, expected one")
    index, match = hits[0]
    line = lines[index]
    lines[index] = line[:match.start(2)] + width + line[match.end(2):]


def corner_cdl(text: str, old_name: str, new_name: str, widths: Mapping[str, float],
               tech=None) -> str:
    """CDL of old_name renamed to new_name with the given widths (um)."""
    lines = _resized(text, old_name, new_name, widths, tech)

    # The old banner names the old file, so it is dropped when it is exactly
    # the three ruled lines of the house style.
    if (len(lines) >= 3 and BANNER_RULE.match(lines[0]) and BANNER_RULE.match(lines[2])
            and lines[1].split()[1:2] == [f"{old_name}.cdl"]):
        lines = lines[3:]

    header = f"* {new_name}.cdl written by ipctune.sizes from cells/{old_name}.cdl, widths changed only\n"
    return header + "".join(lines)


def set_widths(text: str, cell: str, widths: Mapping[str, float], tech=None) -> str:
    """The cell's CDL with the given widths (um) and every other character kept."""
    return "".join(_resized(text, cell, cell, widths, tech))


def _resized(text: str, old_name: str, new_name: str, widths: Mapping[str, float],
             tech=None) -> list[str]:
    grid = _setting(_tech(tech), None, "grid")
    wanted = {}
    for device, width in widths.items():
        value = _number(width)
        if (value is None or value <= 0 or not _on_step(value, grid)
                or abs(float(_um(value)) - value) > TOLERANCE):
            raise SizeError(f"{new_name}: width {width!r} of {device} is not a positive "
                            f"number on the {grid:g} um grid")
        wanted[device.lower()] = (device, _um(value))
    lines = text.splitlines(keepends=True)
    found: dict[str, int] = {}
    subckts = 0

    for card in _cards(lines):
        first = lines[card[0]]
        word = first.split()[0]
        keyword = word.lower()

        if keyword == ".subckt":
            subckts += 1
            match = SUBCKT.match(first)
            if subckts > 1 or match is None or match.group(2).lower() != old_name.lower():
                named = match.group(2) if match else "no name"
                raise SizeError(f"{new_name}: .SUBCKT {named} is not the one cell {old_name}")
            lines[card[0]] = first[:match.start(2)] + new_name + first[match.end(2):]
        elif keyword == ".ends":
            match = ENDS.match(first)
            if match is not None:
                if match.group(2).lower() != old_name.lower():
                    raise SizeError(f"{new_name}: .ENDS {match.group(2)} does not close {old_name}")
                lines[card[0]] = first[:match.start(2)] + new_name + first[match.end(2):]
        elif keyword.startswith("x") and keyword[1:] in wanted:
            device, width = wanted[keyword[1:]]
            if keyword[1:] in found:
                raise SizeError(f"{new_name}: {device} appears twice in {old_name}")
            found[keyword[1:]] = card[0]
            try:
                _set_width(lines, card, device, width)
            except SizeError as error:
                raise SizeError(f"{new_name}: {error}") from None

    if subckts == 0:
        raise SizeError(f"{new_name}: no .SUBCKT {old_name} in the text")
    missing = [device for key, (device, _) in wanted.items() if key not in found]
    if missing:
        raise SizeError(f"{new_name}: {', '.join(missing)} not found in {old_name}")
    return lines
