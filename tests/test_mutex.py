# =============================================================================
# test_mutex.py  mutex bench figures, handover and power-up
# =============================================================================

import numpy as np
import pytest

from ipctune.benches import mutex
from ipctune.benches.deck import BenchError
from ipctune.benches.resolution import Balance, Run

VDD  = 1.8
TIME = np.linspace(0, 60e-9, 6001)


def run(separation, winner=1, resolution=1e-9, glitch=0.01, both=False):
    return Run(separation, (0.0,), winner, resolution, glitch, both)


def result(name, tau_fit, tau_rate, balance=0.0, glitch=0.01, both=False,
           slopes=None):
    low, high = run(balance - 5e-18, 2), run(balance + 5e-18, 1, glitch=glitch, both=both)
    sweep = tuple(run(balance + offset, 1 if offset > 0 else 2,
                      resolution=-tau_fit * np.log(abs(offset)))
                  for offset in (1e-12, 1e-13, 1e-14, 1e-15, -1e-12, -1e-13, -1e-14, -1e-15))
    return mutex.Result(name, Balance(low, high, (low, high)), sweep, tau_fit, tau_rate,
                        slopes or {1: (tau_fit, tau_fit, tau_fit), -1: (tau_fit, tau_fit, tau_fit)})


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_of_both_latches():
    found = mutex.figures([result("mutex_1", 58e-12, 60e-12, balance=2.2e-12, glitch=0.018),
                           result("nand2", 72e-12, 71e-12)], VDD)
    assert found["tau_ratio"] == pytest.approx(58 / 72)
    assert found["fit_error_pct"] == pytest.approx(2 / 60 * 100)
    assert found["glitch_pct"] == pytest.approx(1.0)
    assert found["both_granted"] == 0
    assert found["mutex_1_balance_ps"] == pytest.approx(2.2)
    assert found["mutex_1_resolution_c1_15_ps"] == pytest.approx(-58 * np.log(1e-15))
    assert found["nand2_resolution_c2_12_ps"] == pytest.approx(-72 * np.log(1e-12))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_fit_error_in_both_orders(order):
    results = [result("mutex_1", 58e-12, 60e-12), result("nand2", 80e-12, 72e-12)]
    if order:
        results.reverse()
    assert mutex.worst_fit_error(results) == pytest.approx(8 / 72 * 100)


def test_fit_error_takes_its_size_whatever_its_sign():
    below = result("mutex_1", 54e-12, 60e-12)
    above = result("nand2", 63e-12, 60e-12)
    assert mutex.worst_fit_error([below, above]) == pytest.approx(10.0)


def test_both_granted_counts_runs():
    found = mutex.figures([result("mutex_1", 58e-12, 58e-12, both=True),
                           result("nand2", 72e-12, 72e-12)], VDD)
    assert found["both_granted"] == 1


@pytest.mark.parametrize("slopes", [{1: (1.0, 1.03, 1.01), -1: (1.0, 1.0, 1.0)},
                                    {1: (1.0, 1.0, 1.0), -1: (1.0, 1.03, 1.03)}])
def test_slope_spread_takes_the_largest_step_on_either_side(slopes):
    assert mutex.slope_spread(slopes) == pytest.approx(0.03, rel=1e-2)


def test_figures_need_both_latches():
    with pytest.raises(KeyError):
        mutex.figures([result("mutex_1", 58e-12, 58e-12)], VDD)


# -----------------------------------------------------------------------------
# Handover
# -----------------------------------------------------------------------------

def handover_waves(overlap=0.0):
    """Holder high from 1 ns, falling from 30 ns over 5 ns; asker rising as it falls."""
    holder = np.interp(TIME, [0, 1e-9, 2e-9, 30e-9, 35e-9, 60e-9], [0, 0, VDD, VDD, 0, 0])
    rise = 32.5e-9 - overlap
    asker = np.interp(TIME, [0, rise, rise + 1e-9, 60e-9], [0, 0, VDD, VDD])
    return holder, asker


def test_handover_parameters_by_hand():
    params = mutex.handover_parameters(2)
    period = 2e-9 + 150e3 * 0.15565e-12
    assert params["load2"] == pytest.approx(0.15565e-12)
    assert params["load1"] == pytest.approx(8.75e-15)
    assert params["rise2"] == pytest.approx(mutex.T1)
    assert params["rise1"] == pytest.approx(mutex.T1 + period)
    assert params["fall2"] == pytest.approx(mutex.T1 + 2 * period)
    assert params["tstop"] == pytest.approx(mutex.T1 + 3 * period)


def test_clean_handover():
    holder, asker = handover_waves()
    both, peak = mutex.handover_overlap(TIME, holder, asker, 30e-9, VDD, 1)
    assert both == 0
    assert peak < VDD / 2


def test_handover_with_both_grants_high():
    holder, asker = handover_waves(overlap=2e-9)
    both, peak = mutex.handover_overlap(TIME, holder, asker, 30e-9, VDD, 1)
    assert both == 1
    assert peak > VDD / 2


def test_handover_from_a_grant_that_is_not_high_fails():
    holder, asker = handover_waves()
    with pytest.raises(BenchError, match="not high when it lets go"):
        mutex.handover_overlap(TIME, holder, asker, 1.5e-9, VDD, 1)


def test_handover_that_never_passes_fails():
    holder, _ = handover_waves()
    with pytest.raises(BenchError, match="did not pass"):
        mutex.handover_overlap(TIME, holder, np.zeros_like(TIME), 30e-9, VDD, 2)


# -----------------------------------------------------------------------------
# Power-up
# -----------------------------------------------------------------------------

def test_power_up_with_one_grant():
    grant1 = np.interp(TIME, [0, 1e-9, 2e-9, 60e-9], [0, 0.3, VDD, VDD])
    grant2 = np.interp(TIME, [0, 1e-9, 2e-9, 60e-9], [0, 0.3, 0, 0])
    found = mutex.power_up_figures(TIME, grant1, grant2, VDD)
    assert found["power_up_both_granted"] == 0
    assert found["power_up_peak_pct"] == pytest.approx(0.3 / VDD * 100)


@pytest.mark.parametrize("order", [0, 1])
def test_power_up_with_both_grants_high(order):
    grants = [np.interp(TIME, [0, 1e-9, 2e-9, 60e-9], [0, 1.0, VDD, VDD]),
              np.interp(TIME, [0, 1e-9, 2e-9, 60e-9], [0, 1.0, 0, 0])]
    if order:
        grants.reverse()
    found = mutex.power_up_figures(TIME, *grants, VDD)
    assert found["power_up_both_granted"] == 1
    assert found["power_up_peak_pct"] == pytest.approx(1.0 / VDD * 100)


def test_power_up_without_a_settled_grant_fails():
    grant = np.interp(TIME, [0, 60e-9], [0, 0.9])
    with pytest.raises(BenchError, match="no single grant settled"):
        mutex.power_up_figures(TIME, grant, grant, VDD)


# -----------------------------------------------------------------------------
# Bench set-up
# -----------------------------------------------------------------------------

def test_stop_conditions():
    grant_latch, pair = mutex.LATCHES
    assert mutex.stops(grant_latch, VDD) == ["stop when v(g1) > 1.62", "stop when v(g2) > 1.62"]
    assert mutex.stops(pair, VDD) == ["stop when v(g1b) < 0.18", "stop when v(g2b) < 0.18"]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert mutex.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err
