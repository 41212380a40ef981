# =============================================================================
# test_resolution.py  latch resolution estimator, mutex waves and sessions
# =============================================================================

import math
import subprocess

import numpy as np
import pytest

from ipctune import ngspice
from ipctune.benches import mutex
from ipctune.benches.deck import BenchError, read_waves
from ipctune.benches.resolution import (BRACKET, EstimatorError, Run, balance, fit,
                                        largest_glitch, regeneration, sweep_offsets, sweep_points)

TAU     = 58e-12
LN10    = math.log(10)
VDD     = 1.8
T1      = 0.5e-9
RAMP    = 0.122474e-9 / 0.6
TIME    = np.linspace(0, 2e-9, 2001)

# Synthetic latch, gains in V/s at the fixed times
GAINS   = (2e9, 8e11, 3e14)
OFFSETS = (4e-5, 4e-5, 0.0)
START   = (-1e-12, 1e-12)
BUDGET  = 16
LINEAR  = 0.09


def side(slopes, top_time, top=1e-12):
    """Offsets and times down one side, a decade per slope."""
    offsets = [top / 10 ** index for index in range(len(slopes) + 1)]
    times = [top_time]
    for slope in slopes:
        times.append(times[-1] + slope * LN10)
    return offsets, times


def sides(upper, lower=(TAU, TAU, TAU)):
    upper_offsets, upper_times = side(upper, 0.30e-9)
    lower_offsets, lower_times = side(lower, 0.31e-9)
    return upper_offsets + [-offset for offset in lower_offsets], upper_times + lower_times


def log_times(offsets):
    return [-1.3e-9 - TAU * math.log(abs(offset)) for offset in offsets]


def latch(true_balance, gains=GAINS, offsets=OFFSETS, intercept=-1.3e-9):
    def evaluate(separation):
        distance = separation - true_balance
        diffs = tuple(gain * distance + offset for gain, offset in zip(gains, offsets))
        winner = 1 if separation > true_balance else 2
        resolution = intercept - TAU * math.log(abs(distance)) if distance else 5e-9
        return Run(separation, diffs, winner, resolution, 0.01)
    return evaluate


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_the_time_constant():
    offsets = sweep_offsets()
    assert len(offsets) == 8
    assert min(abs(offset) for offset in offsets) == pytest.approx(1e-15)
    times = [(-1.30e-9 if offset > 0 else -1.31e-9) - TAU * math.log(abs(offset))
             for offset in offsets]

    found = fit(offsets, times)
    assert abs(found.tau / TAU - 1) < 0.01
    assert set(found.slopes) == {1, -1}


@pytest.mark.parametrize("upper, lower, reason", [
    ((0.8 * TAU, TAU, TAU), (TAU, TAU, TAU), "client 1's decade slopes differ by 25.0%"),
    ((TAU, TAU, TAU), (TAU, TAU, 0.0), "client 2's resolution time stops growing"),
    ((TAU,), (TAU,), "client 1's side holds 2 offsets, too few to fit"),
], ids=["flat top decade", "floor", "too short"])
def test_fit_refuses_a_bad_sweep(upper, lower, reason):
    with pytest.raises(EstimatorError, match=reason):
        fit(*sides(upper, lower))


def test_fit_refuses_slopes_just_over_ten_percent_apart():
    with pytest.raises(EstimatorError, match=r"differ by 10\.1%, over 10%"):
        fit(*sides((TAU, TAU, 1.101 * TAU)))


def test_fit_takes_slopes_just_under_ten_percent_apart():
    found = fit(*sides((TAU, TAU, 1.099 * TAU)))
    assert found.slopes[1][2] == pytest.approx(1.099 * TAU)


def test_fit_refuses_a_bottom_under_a_hundred_brackets():
    offsets = sweep_offsets(0.99e-12, 0.99e-15)
    with pytest.raises(EstimatorError, match="smallest offset 9.9e-16 s is under 100 brackets"):
        fit(offsets, log_times(offsets), bracket=1e-17)


def test_fit_takes_a_bottom_of_exactly_a_hundred_brackets():
    offsets = sweep_offsets(1e-12, 100 * BRACKET)
    assert fit(offsets, log_times(offsets), bracket=BRACKET).tau == pytest.approx(TAU)


# -----------------------------------------------------------------------------
# Balance search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("true_balance", [2.1727e-12, -4.4186e-13, 0.0],
                         ids=["positive", "negative", "zero"])
@pytest.mark.parametrize("offsets", [OFFSETS, (0.0, 0.0, 0.0)], ids=["offsets", "linear"])
def test_balance_brackets_the_true_balance(true_balance, offsets):
    found = balance(latch(true_balance, offsets=offsets), START, BUDGET, LINEAR)
    assert (found.low.winner, found.high.winner) == (2, 1)
    assert found.bracket <= BRACKET * (1 + 1e-9)
    assert found.low.separation <= true_balance <= found.high.separation
    assert len(found.runs) <= BUDGET

    # Separations on the 1e-18 s grid
    for run in found.runs:
        assert run.separation / 1e-18 == pytest.approx(round(run.separation / 1e-18), abs=1e-6)


def test_balance_holds_over_a_spread_of_balance_points():
    for true_balance in np.random.default_rng(7).uniform(-0.9e-12, 0.9e-12, 200):
        found = balance(latch(true_balance), START, BUDGET, LINEAR)
        assert found.bracket <= BRACKET * (1 + 1e-9)
        assert found.low.separation <= true_balance <= found.high.separation


def test_balance_fails_past_its_budget():
    with pytest.raises(EstimatorError, match="no bracket of 1e-17 s within the budget of 3 runs"):
        balance(latch(2.1727e-12), START, 3, LINEAR)


def test_balance_fails_where_the_secant_cannot_move():
    stuck = latch(0.0, gains=(0.0, 0.0, 0.0), offsets=(0.01, 0.01, 0.01))
    with pytest.raises(EstimatorError, match="within the budget of 16 runs"):
        balance(stuck, START, BUDGET, LINEAR)


# -----------------------------------------------------------------------------
# Glitch, sweep points and regeneration
# -----------------------------------------------------------------------------

def test_largest_glitch_ignores_order():
    runs = [Run(separation, (), 1, 0.3e-9, glitch)
            for separation, glitch in ((1e-12, 0.02), (1e-13, 0.11), (1e-14, 0.05))]
    assert largest_glitch(runs) == 0.11
    assert largest_glitch(reversed(runs)) == 0.11


def test_largest_glitch_needs_runs():
    with pytest.raises(EstimatorError, match="no runs to take a glitch from"):
        largest_glitch([])


def test_sweep_points_are_offsets_from_balance():
    centre = 2.1727e-12
    runs = [Run(centre + offset, (), 1 if offset > 0 else 2, 0.3e-9, 0.0)
            for offset in sweep_offsets()]
    offsets, times = sweep_points(runs, centre)
    assert offsets == pytest.approx(sweep_offsets(), rel=1e-3)
    assert times == [0.3e-9] * len(runs)


@pytest.mark.parametrize("offset, winner, expected", [(1e-13, 2, 1), (-1e-13, 1, 2)],
                         ids=["client 2 above", "client 1 below"])
def test_sweep_point_won_by_the_wrong_client_fails(offset, winner, expected):
    centre = 2.1727e-12
    runs = [Run(centre + offset, (), winner, 0.3e-9, 0.0)]
    with pytest.raises(EstimatorError,
                       match=f"won by client {winner}, expected client {expected}"):
        sweep_points(runs, centre)


REGEN_TIME = np.linspace(0, 1e-9, 10001)
REGEN_LOW  = 0.01 * VDD
REGEN_HIGH = 0.10 * VDD


@pytest.mark.parametrize("sign", [1, -1], ids=["client 1", "client 2"])
def test_regeneration_of_an_exponential(sign):
    diff = sign * 1e-4 * np.exp(REGEN_TIME / TAU)
    rate = regeneration(REGEN_TIME, diff, REGEN_LOW, REGEN_HIGH, 0.0)
    assert rate == pytest.approx(TAU, rel=0.005)


def test_regeneration_needs_the_high_level():
    diff = np.minimum(1e-4 * np.exp(REGEN_TIME / TAU), 0.1)
    with pytest.raises(EstimatorError, match="never reaches 0.18 V"):
        regeneration(REGEN_TIME, diff, REGEN_LOW, REGEN_HIGH, 0.0)


def test_regeneration_must_start_below_the_low_level():
    diff = 0.02 * np.exp(REGEN_TIME / TAU)
    with pytest.raises(EstimatorError, match="already 0.02 V"):
        regeneration(REGEN_TIME, diff, REGEN_LOW, REGEN_HIGH, 0.0)


@pytest.mark.parametrize("low, high", [(0.0, 0.18), (0.18, 0.018), (-0.018, 0.18)],
                         ids=["zero", "falling", "negative"])
def test_regeneration_levels_must_rise_from_above_zero(low, high):
    diff = 1e-4 * np.exp(REGEN_TIME / TAU)
    with pytest.raises(EstimatorError, match="must rise from above zero"):
        regeneration(REGEN_TIME, diff, low, high, 0.0)


# -----------------------------------------------------------------------------
# One run of each latch on synthetic waves
# -----------------------------------------------------------------------------

def wave(*points, before=0.0):
    return np.interp(TIME, *zip(*((0.0, before), *points, (TIME[-1], points[-1][1]))))


def mutex_waves(grant1, grant2):
    return {"v(xmutex.g1b)": wave((0.6e-9, VDD), (0.95e-9, 0.0), before=VDD),
            "v(xmutex.g2b)": np.full_like(TIME, VDD),
            "v(g1)": grant1, "v(g2)": grant2}


# G1 passes half the supply at 0.95 ns. G2 has a bump before T1 that the
# glitch must leave out.
GRANT1 = wave((0.90e-9, 0.0), (1.00e-9, VDD))
GRANT2 = wave((0.15e-9, 0.0), (0.20e-9, 0.40), (0.25e-9, 0.0),
              (0.80e-9, 0.0), (0.85e-9, 0.12), (0.90e-9, 0.0))


def measured(waves, latch=mutex.LATCHES[0], separation=3e-12):
    return mutex.measure_run(TIME, waves, latch, separation, mutex.parameters(), VDD)


def test_parameters_match_the_hand_values():
    params = mutex.parameters()
    assert params["t1"] == T1
    assert params["ramp"] == pytest.approx(RAMP)


# The first request is half way up at T1 + min(0, separation) + RAMP / 2.
@pytest.mark.parametrize("separation, resolution", [(3e-12, 347.938e-12), (-3e-12, 350.938e-12)],
                         ids=["R1 first", "R2 first"])
def test_mutex_run_resolves_at_the_grant_crossing(separation, resolution):
    run = measured(mutex_waves(GRANT1, GRANT2), separation=separation)
    assert run.separation == separation
    assert run.winner == 1
    assert run.resolution == pytest.approx(resolution, rel=1e-5)
    assert run.glitch == pytest.approx(0.12)
    assert not run.both
    assert run.diffs[0] == pytest.approx(VDD * 0.25 / 0.35)


@pytest.mark.parametrize("grant1, grant2", [
    (np.zeros_like(TIME), np.zeros_like(TIME)),
    (wave((0.90e-9, 0.0), (1.00e-9, 0.8 * VDD)), np.zeros_like(TIME)),
    (GRANT1, wave((1.2e-9, 0.0), (1.3e-9, 0.3))),
], ids=["no winner", "winner short of the rail", "loser left high"])
def test_mutex_run_without_a_settled_winner_fails(grant1, grant2):
    with pytest.raises(BenchError, match="mutex_1 at 3e-12 s: no winner settled by 2e-09 s"):
        measured(mutex_waves(grant1, grant2))


def test_mutex_run_with_both_grants_high():
    grant2 = wave((0.94e-9, 0.0), (0.98e-9, 0.55 * VDD), (1.02e-9, 0.0))
    run = measured(mutex_waves(GRANT1, grant2))
    assert run.winner == 1
    assert run.both
    assert run.glitch == pytest.approx(0.55 * VDD)


# The nand pair's nodes part from 0.95 V at 0.8 ns and are VDD / 2 apart at
# 0.85 ns. The filter inverters pass half the supply only at 1.05 ns.
NAND_NODES  = (wave((0.5e-9, VDD), (0.7e-9, 0.95), (0.8e-9, 0.95), (0.9e-9, 0.0), before=VDD),
               wave((0.5e-9, VDD), (0.7e-9, 0.95), (0.8e-9, 0.95), (0.9e-9, VDD), before=VDD))
NAND_GRANTS = (wave((1.0e-9, 0.0), (1.1e-9, VDD)),
               wave((1.0e-9, 0.0), (1.05e-9, 0.05), (1.1e-9, 0.0)))


@pytest.mark.parametrize("winner", [1, 2])
def test_nand_pair_decides_on_its_latch_nodes(winner):
    order = slice(None, None, 1 if winner == 1 else -1)
    nodes, grants = NAND_NODES[order], NAND_GRANTS[order]
    waves = {"v(g1b)": nodes[0], "v(g2b)": nodes[1], "v(g1)": grants[0], "v(g2)": grants[1]}
    assert list(waves) == mutex.columns(mutex.LATCHES[1])

    run = measured(waves, mutex.LATCHES[1], 2e-12)
    assert run.winner == winner
    assert run.resolution == pytest.approx(0.85e-9 - T1 - RAMP / 2, rel=1e-6)
    assert run.resolution == pytest.approx(247.938e-12, rel=1e-5)
    assert run.diffs[0] == pytest.approx(0.9 if winner == 1 else -0.9)
    assert run.glitch == pytest.approx(0.05)


# -----------------------------------------------------------------------------
# ngspice sessions and wrdata files
# -----------------------------------------------------------------------------

GOOD_DECK    = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end\n"
GARBLED_DECK = "* garbled\nv1 a 0 1\nthis is not spice\nx1 a 0 nosuch\nr1 a 0 1k\n.end\n"


def test_session_runs_a_command(tmp_path):
    with ngspice.Session(GOOD_DECK, tmp_path, "divider") as session:
        output = session.command("op", "print v(b)")
    assert "v(b) = 5.000000e-01" in output
    assert (tmp_path / "divider.log").is_file()


def test_session_on_a_garbled_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="garbled: .*unknown subckt"):
        with ngspice.Session(GARBLED_DECK, tmp_path, "garbled") as session:
            session.command("op")


def test_command_after_close_fails_cleanly(tmp_path):
    session = ngspice.Session(GOOD_DECK, tmp_path, "divider")
    session.close()
    with pytest.raises(ngspice.SimulationError, match="ngspice has exited"):
        session.command("op")


def test_exit_during_a_command_fails_cleanly(tmp_path):
    session = ngspice.Session(GOOD_DECK, tmp_path, "divider")
    with pytest.raises(ngspice.SimulationError, match="ngspice exited with"):
        session.command("quit")


def test_failed_start_leaves_no_ngspice_running(tmp_path, monkeypatch):
    started = []

    class Recorded(subprocess.Popen):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            started.append(self)

    monkeypatch.setattr(ngspice.subprocess, "Popen", Recorded)
    with pytest.raises(ngspice.SimulationError):
        ngspice.Session(GARBLED_DECK, tmp_path, "garbled")
    (process,) = started
    try:
        assert process.poll() is not None
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        process.stdin.close()
        process.stdout.close()


def test_missing_wrdata_file_is_a_bench_error(tmp_path):
    with pytest.raises(BenchError, match="mutex_1: run_1.txt: no waveform written"):
        read_waves(tmp_path / "run_1.txt", mutex.columns(mutex.LATCHES[0]), "mutex_1")
