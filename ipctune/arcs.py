# =============================================================================
# arcs.py  timing arcs and states from a cell's function
# =============================================================================

from __future__ import annotations

from collections import deque
from dataclasses import dataclass
from itertools import product

from ipctune.switch import Function


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    """Input vector and the settled state nets of a cell."""

    inputs: tuple[tuple[str, int], ...]
    state:  tuple[tuple[str, int], ...]

    @property
    def values(self) -> dict[str, int]:
        return dict(self.inputs + self.state)


@dataclass(frozen=True)
class Arc:
    pin:      str
    in_edge:  str
    output:   str
    out_edge: str
    side:     tuple[tuple[str, int], ...]
    path:     tuple[Node, ...]

    @property
    def when(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def name(self) -> str:
        side = "".join(f"_{name}{level}" for name, level in self.side)
        return f"{self.pin}{self.in_edge[0]}_{self.output}{self.out_edge[0]}{side}"


# -----------------------------------------------------------------------------
# State graph
# -----------------------------------------------------------------------------

def defined(function: Function, inputs: dict[str, int], state: dict[str, int]) -> bool:
    return function.holds({**inputs, **state})


def previous_states(function: Function, inputs: dict[str, int]):
    """Every previous state of the state nets in which the reference holds."""
    for start in product((0, 1), repeat=len(function.state_nets)):
        state = dict(zip(function.state_nets, start))
        if defined(function, inputs, state):
            yield state


def settle(function: Function, inputs: dict[str, int], state: dict[str, int]) -> dict[str, int]:
    if not defined(function, inputs, state):
        raise ArcError(f"no defined next state from {inputs} {state}")
    nets = function.state_nets
    for _ in range(4 * len(nets) + 4):
        new = function.next_state({**inputs, **state})
        new = {net: new.get(net, state[net]) for net in nets}
        if new == state:
            return state
        state = new
    raise ArcError(f"no fixed point from {inputs} {state}")


def _node(function: Function, inputs: dict[str, int], state: dict[str, int]) -> Node:
    return Node(tuple((name, inputs[name]) for name in function.inputs),
                tuple((name, state[name]) for name in function.state_nets))


def start_nodes(function: Function) -> list[Node]:
    """Input vectors whose state is the same from every previous state."""
    nodes = []
    for levels in product((0, 1), repeat=len(function.inputs)):
        inputs = dict(zip(function.inputs, levels))
        settled = {tuple(settle(function, inputs, state).items())
                   for state in previous_states(function, inputs)}
        if len(settled) == 1:
            nodes.append(_node(function, inputs, dict(settled.pop())))
    if not nodes:
        raise ArcError("no input vector sets the state")
    return nodes


def flip(function: Function, node: Node, pin: str) -> Node | None:
    """The node after one input change, or None where the reference is undefined."""
    inputs = dict(node.inputs)
    inputs[pin] = 1 - inputs[pin]
    if not defined(function, inputs, dict(node.state)):
        return None
    return _node(function, inputs, settle(function, inputs, dict(node.state)))


def reachable(function: Function) -> dict[Node, tuple[Node, ...]]:
    """Every node reached by single input changes, with the shortest path to it."""
    paths = {node: (node,) for node in start_nodes(function)}
    queue = deque(paths)
    while queue:
        node = queue.popleft()
        for pin in function.inputs:
            after = flip(function, node, pin)
            if after is not None and after not in paths:
                paths[after] = paths[node] + (after,)
                queue.append(after)
    return paths


# -----------------------------------------------------------------------------
# Arcs
# -----------------------------------------------------------------------------

def find_arcs(function: Function) -> list[Arc]:
    """One arc for each input edge and side state that moves an output."""
    arcs: dict[tuple, Arc] = {}
    for node, path in reachable(function).items():
        before = node.values
        for pin in function.inputs:
            after = flip(function, node, pin)
            if after is None:
                continue
            after = after.values
            side = tuple((name, level) for name, level in node.inputs if name != pin)
            in_edge = "rise" if after[pin] else "fall"
            for output in function.outputs:
                if after[output] == before[output]:
                    continue
                out_edge = "rise" if after[output] else "fall"
                key = (pin, in_edge, output, side)
                arc = Arc(pin, in_edge, output, out_edge, side, path)
                if key in arcs and arcs[key].out_edge != out_edge:
                    raise ArcError(f"{pin} {in_edge} moves {output} both ways under {side}")
                if key not in arcs or len(path) < len(arcs[key].path):
                    arcs[key] = arc
    return sorted(arcs.values(), key=lambda arc: (arc.output, arc.pin, arc.in_edge, arc.side))


def other_outputs(function: Function, arc: Arc) -> tuple[tuple[str, int, int], ...]:
    """Every output but the arc's own, with its level before and after the arc's edge."""
    before = arc.path[-1].values
    after = flip(function, arc.path[-1], arc.pin)
    if after is None:
        raise ArcError(f"{arc.name}: no defined state after the edge")
    return tuple((output, before[output], after.values[output])
                 for output in function.outputs if output != arc.output)


def unate(arcs: list[Arc], pin: str, output: str) -> str:
    senses = {arc.in_edge == arc.out_edge for arc in arcs
              if arc.pin == pin and arc.output == output}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


# -----------------------------------------------------------------------------
# Liberty function and statetable
# -----------------------------------------------------------------------------

def function_text(function: Function, output: str) -> str:
    """Sum of minterms of a combinational output, in Liberty syntax."""
    terms = []
    for levels in product((0, 1), repeat=len(function.inputs)):
        inputs = dict(zip(function.inputs, levels))
        results = {settle(function, inputs, state)[output]
                   for state in previous_states(function, inputs)}
        if not results:
            raise ArcError(f"no defined state under {inputs}")
        if len(results) != 1:
            raise ArcError(f"{output} holds state, so it needs a statetable")
        if results.pop():
            terms.append("&".join(name if level else f"!{name}" for name, level in inputs.items()))
    if not terms:
        return "0"
    if len(terms) == 2 ** len(function.inputs):
        return "1"
    return " | ".join(f"({term})" for term in terms)


def is_sequential(function: Function) -> bool:
    try:
        for output in function.outputs:
            function_text(function, output)
    except ArcError:
        return True
    return False


def statetable(function: Function, output: str) -> tuple[str, str]:
    """Inputs and rows of a one-node Liberty statetable for `output`."""
    rows = []
    for levels in product((0, 1), repeat=len(function.inputs)):
        inputs = dict(zip(function.inputs, levels))
        states = list(previous_states(function, inputs))
        if not states:
            raise ArcError(f"no defined state under {inputs}")
        results = [settle(function, inputs, state)[output] for state in states]
        held = [state[output] for state in states]
        letters = " ".join("H" if level else "L" for level in levels)
        if len(set(results)) == 1:
            rows.append(f"{letters} : - : {'H' if results[0] else 'L'}")
        elif results == held:
            rows.append(f"{letters} : - : N")
        else:
            raise ArcError(f"{output} under {inputs} is neither set nor held")
    return " ".join(function.inputs), ", ".join(rows)


def _letters(levels) -> str:
    return " ".join("H" if level else "L" for level in levels)


def statetable_nodes(function: Function) -> list[str]:
    """Rows of a Liberty statetable with one node for each output, in output order.

    The current states are the outputs of the reachable nodes. A next state
    that the reference leaves undefined is written X on every node, so that
    the row names no output as the one that wins.
    """
    nodes = reachable(function)
    rows = []
    for levels in product((0, 1), repeat=len(function.inputs)):
        inputs = dict(zip(function.inputs, levels))
        outcomes: dict[tuple[int, ...], tuple[int, ...] | None] = {}
        for node in nodes:
            state = dict(node.state)
            current = tuple(state[output] for output in function.outputs)
            result = None
            if defined(function, inputs, state):
                after = settle(function, inputs, state)
                result = tuple(after[output] for output in function.outputs)
            if outcomes.setdefault(current, result) != result:
                raise ArcError(f"outputs {_letters(current)} under {inputs} lead to more than "
                               f"one next state, so the outputs do not hold the state")

        letters = _letters(levels)
        anything = " ".join("-" for _ in function.outputs)
        results = set(outcomes.values())
        if len(results) == 1 and None not in results:
            rows.append(f"{letters} : {anything} : {_letters(results.pop())}")
        elif all(result == current for current, result in outcomes.items()):
            rows.append(f"{letters} : {anything} : {' '.join('N' for _ in function.outputs)}")
        else:
            for current, result in sorted(outcomes.items()):
                if result is None:
                    after = " ".join("X" for _ in function.outputs)
                elif result == current:
                    after = " ".join("N" for _ in function.outputs)
                else:
                    after = _letters(result)
                rows.append(f"{letters} : {_letters(current)} : {after}")
    return rows
