# =============================================================================
# test_sweep.py  width sweep points, cap clips and gap tolerances
# =============================================================================

import pytest

from ipctune.tune import tuner
from ipctune.tune.sweep import Gap, Group, SweepError, judge, lines, points, sweep

C2_START = {"n": 0.42, "p": 0.84, "xn": 0.42, "xp": 0.84}


def c2_groups():
    return tuner.sweep_groups("c2_1")


# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------

def test_c2_1_start_sweeps_n_at_two_widths_and_names_the_cap():
    found = {line.group: line for line in lines(c2_groups(), C2_START, 1.275)}
    assert found["n"].widths == (0.42, 0.43)
    assert found["n"].clipped == 0.43
    assert "1.275 um nfet-plus-pfet cap" in found["n"].describe(1.275)
    assert found["p"].widths[0] == 0.42 and found["p"].widths[-1] == 0.85
    assert found["p"].clipped is None


def test_c2_2_start_is_clipped_by_its_cap_as_c2_1_is():
    groups = tuner.sweep_groups("c2_2")
    assert [(group.name, group.kind) for group in groups] == [
        ("n", "nfet"), ("p", "pfet"), ("xn", "nfet"), ("xp", "pfet")]
    found = {line.group: line for line in lines(groups, C2_START, 1.275)}
    assert found["n"].widths == (0.42, 0.43) and found["n"].clipped == 0.43
    assert found["xn"].clipped == 0.43
    assert found["p"].clipped is None and found["xp"].clipped is None


@pytest.mark.parametrize("cell", ["inv_4", "buf_2"])
def test_drive_cell_sweeps_every_range_whole_without_a_cap(cell):
    groups = tuner.sweep_groups(cell)
    start = {group.name: 0.42 if group.kind == "nfet" else 0.84 for group in groups}
    for group, line in zip(groups, lines(groups, start, None)):
        assert line.widths[0] == group.low and line.widths[-1] == group.high
        assert line.clipped is None
        steps = [round(high - low, 2) for low, high in zip(line.widths, line.widths[1:])]
        assert set(steps[:-1]) == {0.02} and 0 < steps[-1] <= 0.02
    assert len(points(groups, start, None)) == 1 + sum(
        len(line.widths) - (start[line.group] in line.widths) for line in lines(groups, start, None))


def test_sweep_steps_and_both_bounds():
    line, = lines([Group("n", "nfet", 0.42, 0.55)], {"n": 0.48}, None)
    assert line.widths == (0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.55)


def test_points_hold_the_other_groups():
    planned = points(c2_groups(), C2_START, 1.275)
    assert planned[0] == C2_START
    for point in planned[1:]:
        assert sum(point[group] != C2_START[group] for group in point) == 1
        assert max(point["n"], point["xn"]) + max(point["p"], point["xp"]) <= 1.275 + 1e-9
    assert len(planned) == len({tuple(sorted(point.items())) for point in planned})


def test_cap_below_the_range_fails():
    groups = [Group("n", "nfet", 0.42, 0.55), Group("p", "pfet", 0.42, 0.85)]
    with pytest.raises(SweepError, match="group n"):
        lines(groups, {"n": 0.42, "p": 0.85}, 1.25)


def test_missing_chosen_width_fails():
    with pytest.raises(SweepError, match="group xp"):
        lines(c2_groups(), {"n": 0.42, "p": 0.84, "xn": 0.42}, 1.275)


# -----------------------------------------------------------------------------
# Gap
# -----------------------------------------------------------------------------

# A gain of 0.05 allows 0.005 (a tenth of it), under 2% of the start.
@pytest.mark.parametrize("chosen, within", [(0.9549, True), (0.9551, False)])
def test_gap_against_a_tenth_of_the_gain(chosen, within):
    gap = judge(1.0, chosen, [(0.95, True), (1.0, True)])
    assert gap.allowed == pytest.approx(0.005)
    assert gap.within is within


# A gain of 0.5 would allow 0.05, so 2% of the start binds.
@pytest.mark.parametrize("chosen, within", [(0.5199, True), (0.5201, False)])
def test_gap_against_two_percent_of_the_start(chosen, within):
    gap = judge(1.0, chosen, [(0.5, True)])
    assert gap.allowed == pytest.approx(0.02)
    assert gap.within is within


def test_gap_takes_the_lowest_feasible_cost_in_either_order():
    first = judge(1.0, 0.96, [(0.95, True), (0.90, False), (0.97, True)])
    second = judge(1.0, 0.96, [(0.97, True), (0.90, False), (0.95, True)])
    assert first.lowest == second.lowest == 0.95


def test_start_and_halfway_point_fail_the_gap():
    # The case of the design review: the whole gain is 1.6%, so a fixed 2%
    # alone would pass the start itself.
    assert not judge(1.0, 1.0, [(0.984, True)]).within
    assert not judge(1.0, 0.992, [(0.984, True)]).within
    assert judge(1.0, 0.9841, [(0.984, True)]).within


def test_sweep_with_no_feasible_point_is_not_judged():
    with pytest.raises(SweepError, match="no point"):
        judge(1.0, 1.0, [(0.9, False)])


def test_garbled_cost_fails():
    with pytest.raises(SweepError, match="positive"):
        judge(1.0, float("nan"), [(0.9, True)])


def test_sweep_reports_a_miss_without_feasible_points():
    result = sweep([Group("n", "nfet", 0.42, 0.44)], {"n": 0.42}, None, 1.0,
                   lambda planned: [(1.0, False) for _ in planned])
    assert result.gap is None and not result.within
    assert "no point" in result.unjudged


def test_sweep_counts_every_point_once():
    asked = []

    def evaluate(planned):
        asked.extend(planned)
        return [(1.0 - 0.01 * index, True) for index, _ in enumerate(planned)]

    result = sweep([Group("n", "nfet", 0.42, 0.46)], {"n": 0.44}, None, 1.0, evaluate)
    assert [point["n"] for point in asked] == [0.44, 0.42, 0.46]
    assert result.gap == Gap(1.0, 1.0, 0.98)
