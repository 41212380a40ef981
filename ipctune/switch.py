# =============================================================================
# switch.py  switch-level evaluation of CDL cells
# =============================================================================

from __future__ import annotations

from dataclasses import dataclass
from itertools import product
from typing import Callable, Iterator, Mapping

from ipctune.cdl import Cell

SUPPLIES = {"VPWR": 1, "VGND": 0}


class SwitchError(Exception):
    """Contention, oscillation or an undetermined gate in a switch-level run."""


@dataclass(frozen=True)
class Settled:
    values: dict[str, int | None]
    driven: frozenset[str]


# -----------------------------------------------------------------------------
# Reference functions
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Function:
    """Reference behaviour of one cell.

    next_state maps the inputs and the previous outputs (and any internal nets
    listed in held) to the new outputs. A cell with next_state None carries no
    logic and must contain no devices. With driven set, every output must be
    driven through a conducting path in every input and state. Where defined
    is given, the reference holds only in the inputs and previous states for
    which it returns true.
    """

    inputs:     tuple[str, ...]
    outputs:    tuple[str, ...]
    next_state: Callable[[Mapping[str, int]], dict[str, int]] | None
    held:       tuple[str, ...] = ()
    driven:     bool = True
    defined:    Callable[[Mapping[str, int]], bool] | None = None

    def holds(self, values: Mapping[str, int]) -> bool:
        return self.defined is None or self.defined(values)

    @property
    def state_nets(self) -> tuple[str, ...]:
        return self.outputs + self.held


def _inverter(values: Mapping[str, int]) -> dict[str, int]:
    return {"Y": 1 - values["A"]}


def _buffer(values: Mapping[str, int]) -> dict[str, int]:
    return {"X": values["A"]}


def _tie(values: Mapping[str, int]) -> dict[str, int]:
    return {"HI": 1, "LO": 0}


def _tie_defined(values: Mapping[str, int]) -> bool:
    # With HI low and LO high both devices are off, so no channel decides the
    # outputs. In silicon the leakage of both devices and of both drains pulls
    # the pair back to HI = 1 and LO = 0, which the tie's supply-ramp bench
    # measures from the power-up state instead.
    return not (values["HI"] == 0 and values["LO"] == 1)


def _c_element(values: Mapping[str, int]) -> dict[str, int]:
    a, b, y = values["A"], values["B"], values["Y"]
    return {"Y": a & b | y & (a | b)}


def _mutex(values: Mapping[str, int]) -> dict[str, int]:
    g1b, g2b = values["g1b"], values["g2b"]
    if not (values["R1"] and values["R2"]):
        g1b, g2b = 1 - values["R1"], 1 - values["R2"]
    return {"g1b": g1b, "g2b": g2b, "G1": g2b & (1 - g1b), "G2": g1b & (1 - g2b)}


def _mutex_defined(values: Mapping[str, int]) -> bool:
    # Both requests high with the latch holding no grant (or both) has no
    # defined winner: the latch resolves by its own noise and mismatch.
    return not (values["R1"] and values["R2"] and values["g1b"] == values["g2b"])


NO_LOGIC = Function((), (), None)

FUNCTIONS: dict[str, Function] = {
    "inv_1": Function(("A",),     ("Y",), _inverter),
    "inv_4": Function(("A",),     ("Y",), _inverter),
    "buf_2": Function(("A",),     ("X",), _buffer),
    "tie":   Function((),         ("HI", "LO"), _tie, defined=_tie_defined),
    "c2_1":  Function(("A", "B"), ("Y",), _c_element),
    "c2_2":  Function(("A", "B"), ("Y",), _c_element),
    "mutex_1": Function(("R1", "R2"), ("G1", "G2"), _mutex, held=("g1b", "g2b"), defined=_mutex_defined),
    "tap":   NO_LOGIC,
    "fill":  NO_LOGIC,
}


# -----------------------------------------------------------------------------
# Evaluation
# -----------------------------------------------------------------------------

def _conducts(kind: str, gate: int | None) -> bool:
    if gate is None:
        return False
    return gate == 1 if kind == "nfet" else gate == 0


def _resolve(cell: Cell, drivers: Mapping[str, int], values: Mapping[str, int | None],
             gates: Mapping[str, int]) -> tuple[dict[str, int | None], set[str]]:
    """One pass: the value of every free net from the gates of this pass."""
    parent = {net: net for net in values}

    def root(net: str) -> str:
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # channels that conduct
    attached = []
    for device in cell.devices:
        gate = _gate_level(device.gate, drivers, values, gates)
        if not _conducts(device.kind, gate):
            continue
        drain, source = device.drain, device.source
        if drain in drivers and source in drivers:
            if drivers[drain] != drivers[source]:
                raise SwitchError(f"X{device.name} shorts {drain} to {source}")
        elif drain in drivers:
            attached.append((source, drivers[drain]))
        elif source in drivers:
            attached.append((drain, drivers[source]))
        else:
            parent[root(drain)] = root(source)

    # groups of connected free nets
    members: dict[str, list[str]] = {}
    for net in values:
        members.setdefault(root(net), []).append(net)
    levels: dict[str, set[int]] = {}
    for net, level in attached:
        levels.setdefault(root(net), set()).add(level)

    # drive or hold each group
    resolved, driven = {}, set()
    for group, nets in members.items():
        found = levels.get(group, set())
        if len(found) > 1:
            raise SwitchError(f"fight on {', '.join(sorted(nets))}")
        if found:
            level = found.pop()
            driven.update(nets)
        else:
            # Charge sharing between nets that held different values leaves
            # the group unknown rather than picking one of them.
            stored = {values[net] for net in nets}
            level = stored.pop() if len(stored) == 1 else None
        resolved.update(dict.fromkeys(nets, level))
    return resolved, driven


def _gate_level(net: str, drivers: Mapping[str, int], values: Mapping[str, int | None],
                gates: Mapping[str, int]) -> int | None:
    if net in gates:
        return gates[net]
    return drivers.get(net, values.get(net))


def passes(cell: Cell, inputs: Mapping[str, int],
           previous: Mapping[str, int] | None = None,
           limit: int | None = None,
           gates: Mapping[str, int] | None = None) -> Iterator[Settled]:
    """Yield the nets after each pass, ending with the pass that changes nothing.

    Nets not named in previous start unknown. A net reached through
    conducting channels from neither supply nor an input keeps its value.
    A free net named in gates shows that level to every gate it drives,
    whatever its own channels give it, so a slow node can be held while
    the rest of the cell moves on.
    """
    nets = cell.nets
    drivers = dict(SUPPLIES)
    for net, level in inputs.items():
        if net not in cell.ports or net in SUPPLIES:
            raise SwitchError(f"{net} is not an input of {cell.name}")
        if level not in (0, 1):
            raise SwitchError(f"{net}={level} is not 0 or 1")
        drivers[net] = level

    values: dict[str, int | None] = {net: None for net in nets if net not in drivers}
    held = dict(gates or {})
    for net, level in [*(previous or {}).items(), *held.items()]:
        if net not in values:
            raise SwitchError(f"{net} is not a free net of {cell.name}")
        if level not in (0, 1):
            raise SwitchError(f"{net}={level} is not 0 or 1")
    values.update(previous or {})

    # Each pass updates every net from the values of the pass before, so
    # feedback (Y gating the hold devices) is first seen with the previous Y.
    limit = limit or 4 * len(nets) + 8
    for _ in range(limit):
        resolved, driven = _resolve(cell, drivers, values, held)
        yield Settled({**drivers, **resolved}, frozenset(driven))
        if resolved == values:
            return
        values = resolved
    raise SwitchError(f"no fixed point after {limit} passes (oscillation)")


def settle(cell: Cell, inputs: Mapping[str, int],
           previous: Mapping[str, int] | None = None,
           limit: int | None = None,
           gates: Mapping[str, int] | None = None) -> Settled:
    """Iterate the cell to a fixed point, as the last of its passes."""
    *_, settled = passes(cell, inputs, previous, limit, gates)

    for device in cell.devices:
        if _gate_level(device.gate, {}, settled.values, gates or {}) is None:
            raise SwitchError(f"gate {device.gate} of X{device.name} is undetermined")

    return settled


# -----------------------------------------------------------------------------
# Comparison with the reference
# -----------------------------------------------------------------------------

def check_cell(cell: Cell, functions: Mapping[str, Function] = FUNCTIONS) -> list[str]:
    """Compare the cell with its reference in every input and previous state.

    Returns one line per failure, so an empty list is a pass.
    """
    function = functions.get(cell.name)
    if function is None:
        raise SwitchError(f"no reference function for {cell.name}")

    expected_ports = set(function.inputs) | set(function.outputs) | set(SUPPLIES)
    if set(cell.ports) != expected_ports:
        return [f"{cell.name}: ports {' '.join(cell.ports)}, "
                f"expected {' '.join(sorted(expected_ports))}"]

    if function.next_state is None:
        if cell.devices:
            return [f"{cell.name}: {len(cell.devices)} devices in a cell with no logic"]
        return []
    if not cell.devices:
        return [f"{cell.name}: no devices"]

    failures = []
    for levels in product((0, 1), repeat=len(function.inputs)):
        inputs = dict(zip(function.inputs, levels))
        for stored in product((0, 1), repeat=len(function.state_nets)):
            previous = dict(zip(function.state_nets, stored))
            label = " ".join(f"{net}={level}" for net, level in inputs.items())
            label += ", previous " + " ".join(f"{net}={level}" for net, level in previous.items())
            label = f"{cell.name} {label}"
            if not function.holds({**inputs, **previous}):
                continue
            expected = function.next_state({**inputs, **previous})

            try:
                settled = settle(cell, inputs, previous)
            except SwitchError as error:
                failures.append(f"{label}: {error}")
                continue

            for output in function.outputs:
                if function.driven and output not in settled.driven:
                    failures.append(f"{label}: {output} is not driven")
                elif settled.values[output] != expected[output]:
                    failures.append(f"{label}: {output}={settled.values[output]}, "
                                    f"expected {expected[output]}")
    return failures
