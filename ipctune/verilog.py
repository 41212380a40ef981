# =============================================================================
# verilog.py  behavioural Verilog of each cell, written from the tt Liberty
# =============================================================================

from __future__ import annotations

import os
import re
import textwrap
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

from ipctune.liberty import Group, LibertyError, read_liberty, table, template
from ipctune.liberty import units as library_units

GENERATOR  = "python -m ipctune verilog"
UDP_PREFIX = "ipc12t_udp_"
SIZE       = 7   # the table point is defined on 7 slews by 7 loads
POINT      = 3   # the 4th of 7


class VerilogError(Exception):
    """A cell whose Liberty cannot be written as Verilog."""


def _fail(group: Group, message: str) -> VerilogError:
    return VerilogError(f"{group.source}:{group.line}: {message}")


# -----------------------------------------------------------------------------
# Liberty functions
# -----------------------------------------------------------------------------

_FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")
_NO_OPERAND = {"|", "+", "^", "&", "*", "'", ")"}


class _Function:
    """Liberty function to Verilog: inversion first, then ^, then & * and
    juxtaposition, then | +, each left to right. Every operation comes out
    in parentheses, so that Verilog's own precedence plays no part."""

    def __init__(self, text: str, names: set[str], rename: dict[str, str]):
        self.tokens, at = [], 0
        text = text.strip()
        while at < len(text):
            match = _FUNCTION_TOKEN.match(text, at)
            if match is None:
                raise ValueError(f"unexpected {text[at:].strip()[0]!r}")
            name, constant, operator = match.groups()
            if name is not None and name not in names:
                raise ValueError(f"{name} is not an input pin or a state of the cell")
            self.tokens.append(rename.get(name, name) or operator or f"1'b{constant}")
            at = match.end()
        self.at = 0

    def peek(self) -> str | None:
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def parse(self) -> str:
        result = self.binary(0)
        if self.peek() is not None:
            raise ValueError(f"unexpected {self.peek()!r}")
        return result

    LEVELS = (({"|", "+"}, " | "), ({"&", "*"}, " & "), ({"^"}, " ^ "))

    def binary(self, level: int) -> str:
        if level == len(self.LEVELS):
            return self.unary()
        operators, verilog = self.LEVELS[level]
        parts = [self.binary(level + 1)]
        while True:
            token = self.peek()
            if token is not None and token in operators:
                self.at += 1
            elif not (" & " == verilog and token is not None and token not in _NO_OPERAND):
                break
            parts.append(self.binary(level + 1))
        return parts[0] if len(parts) == 1 else "(" + verilog.join(parts) + ")"

    def unary(self) -> str:
        token = self.peek()
        self.at += 1
        if token == "!":
            return "~" + self.unary()
        if token == "(":
            result = self.binary(0)
            if self.peek() != ")":
                raise ValueError("unbalanced parentheses")
            self.at += 1
        elif token is None or token in _NO_OPERAND:
            raise ValueError("an operand is missing" if token is None else f"unexpected {token!r}")
        else:
            result = token
        while self.peek() == "'":
            self.at += 1
            result = "~" + result
        return result


def verilog_expression(function: str, names: set[str],
                       rename: dict[str, str] | None = None) -> str:
    """The Verilog expression of a Liberty function, whose names may be renamed;
    ValueError if it does not parse."""
    return _Function(function, names, rename or {}).parse()


# -----------------------------------------------------------------------------
# State tables
# -----------------------------------------------------------------------------

INPUT_SYMBOLS = {"L": "0", "H": "1", "-": "?", "L/H": "b", "H/L": "b", "R": "r", "F": "f"}
STATE_SYMBOLS = {"L": "0", "H": "1", "-": "?", "L/H": "b", "H/L": "b"}
NEXT_SYMBOLS  = {"L": "0", "H": "1", "N": "-", "X": "x"}


def _udp(cell: Group, statetable: Group) -> tuple[str, str, list[str], str]:
    """The sequential UDP of a statetable: its name, text, inputs and state node."""
    where = f"cell {cell.names[0]} statetable"
    if len(statetable.names) != 2 or len(statetable.names[1].split()) != 1:
        raise _fail(statetable, f"{where}: need (\"INPUTS\", \"NODE\") with one node")
    inputs, node = statetable.names[0].split(), statetable.names[1].strip()
    pins = {pin.names[0] for pin in cell.find_all("pin")}
    if not set(inputs) <= pins:
        raise _fail(statetable, f"{where}: inputs {' '.join(sorted(set(inputs) - pins))} "
                                f"are not pins of the cell")
    rows = []
    for entry in statetable.attributes.get("table", "").split(","):
        fields = [part.split() for part in entry.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or \
                len(fields[1]) != 1 or len(fields[2]) != 1:
            raise _fail(statetable, f"{where}: entry {entry.strip()!r} is not "
                                    f"'{len(inputs)} inputs : state : next state'")
        try:
            row = [INPUT_SYMBOLS[symbol] for symbol in fields[0]]
            row += [":", STATE_SYMBOLS[fields[1][0]], ":", NEXT_SYMBOLS[fields[2][0]]]
        except KeyError as error:
            raise _fail(statetable, f"{where}: entry {entry.strip()!r} holds {error}, "
                                    f"which is not translated") from None
        if sum(symbol in ("r", "f") for symbol in row) > 1:
            raise _fail(statetable, f"{where}: entry {entry.strip()!r} has two edges")
        rows.append("        " + " ".join(row) + " ;")
    name = UDP_PREFIX + cell.names[0]
    text = "\n".join([
        f"primitive {name} ({node}, {', '.join(inputs)});",
        f"    output {node};",
        f"    input  {', '.join(inputs)};",
        f"    reg    {node};",
        "    table",
        f"    //  {' '.join(inputs)} : {node} : {node}+",
        *rows,
        "    endtable",
        "endprimitive",
    ])
    return name, text, inputs, node


def _grant(requests: tuple[int, ...], grants: tuple[int, ...]) -> tuple[int, ...]:
    """The arbiter's next grants: release first, then grant in client order."""
    grants = [grant & request for grant, request in zip(grants, requests)]
    for client, request in enumerate(requests):
        if request and not any(grants[:client] + grants[client + 1:]):
            grants[client] = 1
    return tuple(grants)


def _expand(symbols: list[str]) -> list[tuple[int, ...]]:
    choices = [(0, 1) if symbol == "-" else ((1,) if symbol == "H" else (0,))
               for symbol in symbols]
    return list(product(*choices))


def _arbiter(cell: Group, statetable: Group) -> tuple[list[str], list[str], list[str]]:
    """Inputs, nodes and the always block of a statetable of several nodes.

    Client k is the k-th input and the k-th node. Every row must agree with
    the arbiter, and an X leaves the choice to it.
    """
    where = f"cell {cell.names[0]} statetable"
    inputs, nodes = statetable.names[0].split(), statetable.names[1].split()
    pins = {pin.names[0] for pin in cell.find_all("pin")}
    if not set(inputs) <= pins:
        raise _fail(statetable, f"{where}: inputs {' '.join(sorted(set(inputs) - pins))} "
                                f"are not pins of the cell")
    if len(inputs) != len(nodes):
        raise _fail(statetable, f"{where}: {len(inputs)} inputs and {len(nodes)} nodes, "
                                f"but an arbiter has one node for each client")

    for entry in statetable.attributes.get("table", "").split(","):
        fields = [part.split() for part in entry.split(":")]
        if len(fields) != 3 or any(len(field) != len(nodes) for field in fields):
            raise _fail(statetable, f"{where}: entry {entry.strip()!r} is not "
                                    f"'{len(inputs)} inputs : {len(nodes)} states : "
                                    f"{len(nodes)} next states'")
        allowed = ({"L", "H", "-"}, {"L", "H", "-"}, {"L", "H", "N", "X"})
        for field, symbols in zip(fields, allowed):
            for symbol in field:
                if symbol not in symbols:
                    raise _fail(statetable, f"{where}: entry {entry.strip()!r} holds "
                                            f"{symbol!r}, which is not translated")
        for requests in _expand(fields[0]):
            for grants in _expand(fields[1]):
                result = _grant(requests, grants)
                for node, symbol, current, level in zip(nodes, fields[2], grants, result):
                    wanted = {"L": 0, "H": 1, "N": current, "X": level}[symbol]
                    if level != wanted:
                        raise _fail(statetable, f"{where}: entry {entry.strip()!r} gives "
                                                f"{node} {wanted}, the arbiter gives {level}")

    block = [f"    always @({' or '.join(inputs)}) begin"]
    block += [f"        if (!{request}) {node} = 1'b0;" for request, node in zip(inputs, nodes)]
    for client, (request, node) in enumerate(zip(inputs, nodes)):
        others = "".join(f" && !{other}" for other in nodes[:client] + nodes[client + 1:])
        block.append(f"        if ({request}{others}) {node} = 1'b1;")
    block.append("    end")
    return inputs, nodes, block


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def _point(delay: Group, where: str, units: tuple[float, float]) -> tuple[float, float, float]:
    """Delay in ns, slew in ns and load in pF at the 4th slew and 4th load."""
    index_1, index_2, values = table(delay)
    shape = f"{len(index_1)}x{len(index_2)}" if index_2 else f"{len(index_1)}x1"
    if index_2 is None or len(index_1) != SIZE or len(index_2) != SIZE:
        raise _fail(delay, f"{where}: {delay.kind} table is {shape}, "
                           f"the table point is defined on {SIZE}x{SIZE}")
    slew, load = index_1[POINT], index_2[POINT]
    lookup = template(delay)
    if lookup is not None and lookup.attributes.get("variable_1") == \
            "total_output_net_capacitance":
        slew, load = load, slew
    return values[POINT][POINT] * units[0], slew * units[0], load * units[1]


def _arcs(cell: Group, pin: Group, units) -> tuple[list[tuple[str, float, float]], list]:
    """One (related pin, rise, fall) for each related pin, and the table points."""
    rises: dict[str, list[float]] = {}
    falls: dict[str, list[float]] = {}
    points = []
    for timing in pin.find_all("timing"):
        delays = [group for group in timing.groups if group.kind in ("cell_rise", "cell_fall")]
        if not delays:
            continue
        related = timing.attributes.get("related_pin", "").split()
        where = f"cell {cell.names[0]} pin {pin.names[0]}"
        if not related:
            raise _fail(timing, f"{where}: timing group without related_pin")
        for delay in delays:
            value, slew, load = _point(delay, f"{where} related pin {related[0]}", units)
            points.append((slew, load))
            for name in related:
                rises.setdefault(name, [])
                falls.setdefault(name, [])
                (rises if delay.kind == "cell_rise" else falls)[name].append(value)
    arcs = []
    for name in rises:
        if not rises[name] or not falls[name]:
            missing = "cell_rise" if not rises[name] else "cell_fall"
            raise _fail(pin, f"cell {cell.names[0]} pin {pin.names[0]} related pin {name}: "
                             f"no timing group gives {missing}")
        arcs.append((name, max(rises[name]), max(falls[name])))
    return arcs, points


EDGES = {("positive_unate", "cell_rise"): "posedge", ("positive_unate", "cell_fall"): "negedge",
         ("negative_unate", "cell_rise"): "negedge", ("negative_unate", "cell_fall"): "posedge"}


@dataclass(frozen=True)
class _Path:
    output:    str
    related:   str
    edge:      str | None
    kind:      str
    when:      str
    condition: str
    value:     float
    group:     Group

    @property
    def text(self) -> str:
        if self.edge is None:
            return f"({self.related} => {self.output}) = {self.value:.4f};"
        edge = f"{self.edge} {self.related} => ({self.output} : {self.related})"
        return f"({edge}) = {self.value:.4f};"


def _paths(cell: Group, pin: Group, units, names: set[str]) -> tuple[list[_Path], list]:
    """One specify path for each delay table, with its edge and its when condition.

    The condition is left out where the edge reaches the output under no
    other one. Icarus read a condition on an input that moves in the same
    time step before or after the move, by the order of events, so a tie
    would otherwise pick its path by that order.
    """
    found, points = [], []
    output = pin.names[0]
    for timing in pin.find_all("timing"):
        related = timing.attributes.get("related_pin", "").split()
        where = f"cell {cell.names[0]} pin {output}"
        if not related:
            raise _fail(timing, f"{where}: timing group without related_pin")
        when = timing.attributes.get("when", "")
        condition = ""
        if when:
            try:
                condition = f"if ({verilog_expression(when, names)})"
            except ValueError as error:
                raise _fail(timing, f"{where}: when {when!r} does not parse: {error}") from None
        sense = timing.attributes.get("timing_sense", "non_unate")
        for delay in timing.groups:
            if delay.kind not in ("cell_rise", "cell_fall"):
                continue
            value, slew, load = _point(delay, f"{where} related pin {related[0]}", units)
            points.append((slew, load))
            edge = EDGES.get((sense, delay.kind))
            for name in related:
                found.append(_Path(output, name, edge, delay.kind, when, condition, value, delay))
    keys = [(path.edge, path.related) for path in found]
    return [path if keys.count((path.edge, path.related)) > 1 else
            replace(path, condition="") for path in found], points


def _handovers(cell: Group, paths: list[_Path]) -> None:
    """A grant that rises on an edge must rise after the grant that the same
    edge releases has fallen, or the model shows both grants high."""
    for rise in paths:
        for fall in paths:
            if rise.kind != "cell_rise" or fall.kind != "cell_fall" or \
                    rise.output == fall.output or rise.edge is None or \
                    (rise.edge, rise.related, rise.when) != (fall.edge, fall.related, fall.when):
                continue
            if not rise.value > fall.value:
                raise _fail(rise.group, f"cell {cell.names[0]} pin {rise.output}: {rise.edge} "
                                        f"{rise.related} when {rise.when} raises {rise.output} "
                                        f"after {rise.value:.4f} ns, not after {fall.output} "
                                        f"falls at {fall.value:.4f} ns")


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def _supplies(cell: Group) -> list[tuple[str, str]]:
    pins = []
    for pg in cell.find_all("pg_pin"):
        kind = pg.attributes.get("pg_type", "")
        ground = "ground" in kind or kind == "pwell" or \
            (not kind and pg.names[0] in ("VGND", "VSS", "VNB"))
        pins.append((pg.names[0], "supply0" if ground else "supply1", kind))
    # The kit's order: primary power, primary ground, then the bias pins.
    pins.sort(key=lambda pin: (not pin[2].startswith("primary"), pin[1] == "supply0"))
    return [pin[:2] for pin in pins] or [("VPWR", "supply1"), ("VGND", "supply0")]


def _comment(text: str) -> list[str]:
    """Comment lines of at most 80 characters; a number keeps its unit."""
    text = re.sub(r"(\d) (ns|pF)", "\\1\u00a0\\2", text)
    return [line.replace("\u00a0", " ") for line in
            textwrap.wrap(text, 77, initial_indent="// ", subsequent_indent="// ")]


def _number(value: float) -> str:
    return f"{value:g}"


def write_verilog(liberty: Group, cell: str, generator_line: str = GENERATOR) -> str:
    """The Verilog of one cell; generator_line is the command that writes it."""
    group = liberty.find("cell", cell)
    if group is None:
        raise VerilogError(f"{liberty.source}: cell {cell} is not in the Liberty "
                           f"library {' '.join(liberty.names)}")
    try:
        units = library_units(liberty)
    except LibertyError as error:
        raise VerilogError(str(error)) from None
    pins = [pin for pin in group.find_all("pin")
            if pin.attributes.get("direction") in ("input", "output", "inout")]
    outputs = [pin for pin in pins if pin.attributes["direction"] == "output"]
    others = [pin for pin in pins if pin.attributes["direction"] != "output"]
    supplies = _supplies(group)

    udp, arbiter, state_names, driven_pin, rename = None, None, set(), None, {}
    statetable = group.find("statetable")
    if statetable is not None and len(statetable.names) == 2 and \
            len(statetable.names[1].split()) > 1:
        arbiter = _arbiter(group, statetable)
        state_names = set(arbiter[1])
    elif statetable is not None:
        udp = _udp(group, statetable)
        state_names = {udp[3]}
    inputs = {pin.names[0] for pin in others}

    body, specify, points, paths = [], [], [], []
    if arbiter is not None:
        body += [f"    reg {', '.join(arbiter[1])};", "", *arbiter[2], ""]
    if udp is not None:
        name, _, udp_inputs, node = udp
        direct = [pin for pin in outputs if pin.attributes.get("function", "").strip() == node]
        driven_pin = direct[0] if direct else None
        if driven_pin is None:
            body.append(f"    wire {node};")
        driven = node if driven_pin is None else driven_pin.names[0]
        rename = {node: driven}
        body.append(f"    {name} state0 ({driven}, {', '.join(udp_inputs)});")
    for pin in outputs:
        where = f"cell {cell} pin {pin.names[0]}"
        function = pin.attributes.get("function")
        if function is None:
            raise _fail(pin, f"{where}: output without a function")
        if pin is not driven_pin:
            try:
                expression = verilog_expression(function, inputs | state_names, rename)
            except ValueError as error:
                raise _fail(pin, f"{where}: function {function!r} does not parse: {error}") \
                    from None
            body.append(f"    assign {pin.names[0]} = {expression};")
        if arbiter is not None:
            pin_paths, pin_points = _paths(group, pin, units, {p.names[0] for p in pins})
            paths += pin_paths
            points += pin_points
            continue
        arcs, pin_points = _arcs(group, pin, units)
        points += pin_points
        for related, rise, fall in arcs:
            specify.append(f"        ({related} => {pin.names[0]}) = ({rise:.4f}, {fall:.4f});")

    _handovers(group, paths)
    width = max([len(path.condition) for path in paths] + [0])
    for path in paths:
        specify.append(f"        {path.condition:<{width}} {path.text}" if width else
                       f"        {path.text}")

    library_name = " ".join(liberty.names)
    rule = "// " + "=" * 77
    if points:
        slews = " or ".join(dict.fromkeys(_number(slew) for slew, _ in points))
        loads = " or ".join(dict.fromkeys(_number(load) for _, load in points))
        sentence = (f"Every specify delay is the cell_rise or cell_fall value of its table "
                    f"at the 4th of 7 input slews ({slews} ns) and the 4th of 7 loads "
                    f"({loads} pF).")
    else:
        sentence = f"{cell} has no timing arc, so it has no specify delay."
    signals = [pin.names[0] for pin in outputs + others]
    ports = [f"    {name}," for name in signals]
    if ports:
        ports[-1] = ports[-1][:-1]
        power = [f"    , {name}" for name, _ in supplies]
    else:
        power = [f"    {name}," for name, _ in supplies]
        power[-1] = power[-1][:-1]
    width = max([len(name) for name in signals] + [1])
    banner = f"{cell}.v  generated by {generator_line} from the tt Liberty {library_name}"
    lines = [rule, *_comment(banner), rule, *_comment(sentence)]
    if arbiter is not None:
        requests = arbiter[0]
        waiting = "client 2 waits" if len(requests) == 2 else "the other clients wait"
        tie = (f"On an exact tie, when the model sees {' and '.join(requests)} rise in one "
               f"evaluation, client 1 ({requests[0]}) is granted and {waiting}. The "
               f"transistor cell has no defined winner there. A path without a condition is "
               f"the only one of its edge to its output, so a grant on a tie takes the "
               f"delay of its request rising alone.")
        lines += ["//", *_comment(tie)]
    lines += ["", "`timescale 1ns / 1ps", "`default_nettype none", ""]
    if udp is not None:
        lines += ["// Yosys reads no user-defined primitive, so it skips this one.",
                  "`ifndef YOSYS", udp[1], "`endif", ""]
    lines += [
        "`celldefine",
        f"module {cell} (",
        *ports,
        "`ifdef USE_POWER_PINS",
        *power,
        "`endif",
        ");",
        "",
    ]
    for pin in outputs + others:
        direction = pin.attributes["direction"]
        lines.append(f"    {direction:<6} {pin.names[0]:<{width}};")
    if signals:
        lines.append("")
    lines += ["`ifdef USE_POWER_PINS"]
    lines += [f"    inout   {name};" for name, _ in supplies]
    lines += ["`else"]
    lines += [f"    {kind} {name};" for name, kind in supplies]
    lines += ["`endif", ""]
    if body:
        lines += body + [""]
    if specify:
        lines += ["    specify", *specify, "    endspecify", ""]
    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def write_all(liberty_path: str | os.PathLike, cells, out_dir: str | os.PathLike) -> list[Path]:
    """Write out_dir/CELL.v for each cell (every cell of the library if none)."""
    liberty = read_liberty(liberty_path)
    names = list(cells or []) or [cell.names[0] for cell in liberty.find_all("cell")]
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in names:
        text = write_verilog(liberty, name, GENERATOR)
        path = out / f"{name}.v"
        path.write_text(text)
        paths.append(path)
    return paths


__all__ = ["GENERATOR", "LibertyError", "VerilogError", "verilog_expression",
           "write_all", "write_verilog"]
