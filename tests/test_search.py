# =============================================================================
# test_search.py  pattern search on synthetic landscapes
# =============================================================================

import pytest

from ipctune.tune import evaluate, tuner
from ipctune.tune.search import BUDGETS, STEPS, Outcome, SearchError, Space, neighbours, search

# Two groups, one nfet and one pfet, in 0.01 um units
PAIR = Space(("n", "p"), ("nfet", "pfet"), (42, 42), (55, 100))
C2 = Space(("n", "p", "xn", "xp"), ("nfet", "pfet", "nfet", "pfet"), (42, 42, 42, 42),
           (55, 85, 55, 85), cap=127)


class Landscape:
    """A cost and an excess of the widths, counting evaluations."""

    def __init__(self, cost, excess=lambda point: 0.0):
        self.cost, self.excess, self.asked = cost, excess, []

    def __call__(self, points):
        self.asked += list(points)
        return [Outcome(self.cost(point), self.excess(point), "row" if self.excess(point) > 0 else "")
                for point in points]


def bowl(centre):
    return lambda point: 1 + sum((width - middle) ** 2 for width, middle in zip(point, centre)) * 1e-4


# -----------------------------------------------------------------------------
# Moves
# -----------------------------------------------------------------------------

def test_every_neighbour_costlier_returns_the_start():
    landscape = Landscape(bowl((42, 84)))
    result = search(PAIR, (42, 84), landscape, budget=40)
    assert result.chosen == (42, 84)
    assert result.converged and result.found


def test_cheaper_infeasible_neighbour_is_rejected():
    # Every point below p = 84 is cheaper but fails a row.
    landscape = Landscape(lambda point: point[1] / 84, lambda point: 0.1 if point[1] < 84 else -0.1)
    result = search(PAIR, (42, 84), landscape, budget=40)
    assert result.chosen[1] >= 84
    assert result.chosen == (42, 84)


def test_moves_to_the_cheapest_feasible_neighbour():
    landscape = Landscape(bowl((50, 60)))
    result = search(PAIR, (42, 84), landscape, budget=200)
    assert result.chosen == (50, 60)
    assert result.converged


@pytest.mark.parametrize("costs, expected", [
    ({(50, 84): 0.95, (42, 76): 0.97}, (50, 84)),
    ({(50, 84): 0.97, (42, 76): 0.95}, (42, 76)),
])
def test_unequal_neighbours_in_both_orders_give_the_cheaper_move(costs, expected):
    def evaluate(points):
        return [Outcome(1.0 if point == (42, 84) else costs.get(point, 1.1), 0.0) for point in points]

    assert search(PAIR, (42, 84), evaluate, budget=40).chosen == expected


def test_equal_costs_break_ties_to_the_lower_widths():
    def evaluate(points):
        return [Outcome(1.0 if point == (42, 84) else 0.9 if point in ((42, 76), (50, 84)) else 1.2, 0.0)
                for point in points]

    assert search(PAIR, (42, 84), evaluate, budget=40).chosen == (42, 76)
    assert search(PAIR, (42, 84), lambda points: list(reversed(evaluate(list(reversed(points))))),
                  budget=40).chosen == (42, 76)


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------

def test_budget_one_short_of_convergence_returns_best_so_far():
    landscape = Landscape(bowl((50, 60)))
    needed = search(PAIR, (42, 84), landscape, budget=500).used
    short = Landscape(bowl((50, 60)))
    result = search(PAIR, (42, 84), short, budget=needed - 1)
    assert not result.converged
    assert "budget" in result.stopped
    assert result.used == needed - 1
    evaluated = dict(result.history)
    best = min((point for point, outcome in evaluated.items() if outcome.feasible),
               key=lambda point: (evaluated[point].cost, point))
    assert result.chosen == best


def test_exact_budget_converges():
    needed = search(PAIR, (42, 84), Landscape(bowl((50, 60))), budget=500).used
    result = search(PAIR, (42, 84), Landscape(bowl((50, 60))), budget=needed)
    assert result.converged and result.used == needed


def test_no_budget_fails():
    with pytest.raises(SearchError, match="budget"):
        search(PAIR, (42, 84), Landscape(bowl((50, 60))), budget=0)


def test_start_outside_the_cap_fails():
    with pytest.raises(SearchError, match="outside"):
        search(C2, (50, 84, 42, 84), Landscape(bowl((42, 84, 42, 84))), budget=10)


def test_garbled_evaluation_count_fails():
    with pytest.raises(SearchError, match="outcomes"):
        search(PAIR, (42, 84), lambda points: [], budget=10)


# -----------------------------------------------------------------------------
# Feasibility phase
# -----------------------------------------------------------------------------

def test_infeasible_start_with_no_feasible_cheaper_point_returns_the_start():
    # Feasible only where p is at least 92, and there the cost is above 1.
    landscape = Landscape(lambda point: point[1] / 84, lambda point: (92 - point[1]) / 100)
    result = search(PAIR, (42, 84), landscape, budget=60)
    assert result.chosen == (42, 84)
    assert not result.found


def test_feasible_region_three_steps_away_is_reached():
    # The stack pfets of a C-element: feasible from p = 60 down, three 0.08 um
    # steps below the start, and cheaper there; no single step reaches it.
    def excess(point):
        return (point[1] - 60) / 100

    def cost(point):
        return 1 - (84 - point[1]) * 0.001 + (point[0] - 42) * 0.001 + (point[3] - 84) * 0.0005

    landscape = Landscape(cost, excess)
    result = search(C2, (42, 84, 42, 84), landscape, budget=120)
    assert result.found
    chosen = result.outcome(result.chosen)
    assert chosen.feasible and chosen.cost < 1
    assert result.chosen[1] <= 60
    assert result.converged


# -----------------------------------------------------------------------------
# Space
# -----------------------------------------------------------------------------

def test_moves_are_clipped_to_range_and_cap():
    assert C2.move((42, 84, 42, 84), 0, 8) == (43, 84, 42, 84)
    assert C2.move((43, 84, 42, 84), 0, 8) is None
    assert C2.move((42, 84, 42, 84), 1, 8) == (42, 85, 42, 84)
    assert C2.move((42, 42, 42, 42), 0, -8) is None
    assert PAIR.move((42, 96), 1, 8) == (42, 100)


def test_cap_counts_the_widest_of_each_kind():
    assert C2.holds((42, 85, 42, 42))
    assert not C2.holds((43, 85, 42, 42))
    assert not C2.holds((42, 42, 43, 85))


# -----------------------------------------------------------------------------
# Budgets
# -----------------------------------------------------------------------------

def test_every_tunable_cell_has_a_budget():
    assert set(BUDGETS) == set(evaluate.BINDING)


def start_of(cell, space):
    widths = evaluate.group_widths(cell, evaluate.ROOT / evaluate.START / f"{cell}.cdl")
    return tuple(tuner.units(widths[name]) for name in space.groups)


def groups_of(count):
    return [cell for cell in ("inv_4", "buf_2", "c2_2") if len(tuner.space_of(cell).groups) == count]


@pytest.mark.parametrize("cell", groups_of(2))
def test_two_group_budget_reaches_a_bowl_anywhere_in_the_ranges(cell):
    space = tuner.space_of(cell)
    start = start_of(cell, space)
    for n in range(space.low[0], space.high[0] + 1):
        for p in range(space.low[1], space.high[1] + 1):
            result = search(space, start, Landscape(bowl((n, p))), BUDGETS[cell])
            assert result.converged and result.chosen == (n, p)


# The slowest bowl of a search over centres three grid units apart, and the
# point that c2_1's own search chose
@pytest.mark.parametrize("cell", groups_of(4))
@pytest.mark.parametrize("centre, used", [((47, 63, 47, 45), 117), ((42, 57, 46, 72), 64)])
def test_four_group_budget_reaches_the_slowest_bowl(cell, centre, used):
    space = tuner.space_of(cell)
    result = search(space, start_of(cell, space), Landscape(bowl(centre)), BUDGETS[cell])
    assert result.converged and result.chosen == centre
    assert result.used == used
