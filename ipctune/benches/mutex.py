# =============================================================================
# mutex.py  mutex_1 against two cross-coupled nand2_1
# =============================================================================

from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipctune import measure, ngspice
from ipctune.benches.deck import (DECKS, BenchError, Setup, check_netlists, compose, read_waves,
                                  report, signoff_setup, stimulus)
from ipctune.benches.resolution import (BRACKET, Balance, EstimatorError, Run, balance, fit,
                                        largest_glitch, regeneration, sweep_offsets, sweep_points)
from ipctune.tech import load_tech

CELL   = "mutex_1"
KIT    = "sky130_fd_sc_hd__nand2_1"
FILTER = "sky130_fd_sc_hd__inv_1"
WHAT   = f"{CELL} and {KIT} latch"

# R1's edge starts at T1, after the operating point has settled. A run stops
# once its winner has settled, and one that has not decided by TSTOP fails.
T1    = 0.5e-9
TSTOP = 8e-9
STEP  = 2e-12

# The balance search takes the differential voltage at the times DIFF_AT
# after T1. At the first it is still linear a few ps from balance. At each
# later one the part that does not regenerate has faded further, and the
# search moves on to it from runs whose voltage is still under LINEAR. The
# budget is a count of runs, each one simulation of a latch.
DIFF_AT = (0.35e-9, 0.7e-9, 1.05e-9)
LINEAR  = 0.1
BUDGET  = 20
START   = (-1e-12, 1e-12)

# The regeneration rate is read between these shares of the supply in the
# most nearly balanced run.
REGEN_LOW  = 0.01
REGEN_HIGH = 0.10

# A winner has settled once its grant is within SETTLE of its rail.
SETTLE = 0.1

# Tolerances at which neighbouring decades of the nand pair agree within 2%.
# Request corners a few 1e-18 s apart abort ngspice with a timestep too small
# (seen at ss at 3e-18 s), so minbreak merges breakpoints closer than 1e-15 s.
# Where both ran, the resolution times agreed to 0.01 ps with and without it.
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 minbreak=1e-15"


@dataclass(frozen=True)
class Latch:
    name:   str
    deck:   Path
    nodes:  tuple[str, str]
    grants: tuple[str, str]
    by:     str


# mutex_1 decides when a grant crosses half the supply. The nand pair has no
# grant of its own, so it decides when its latch nodes are half the supply
# apart, and its filter inverters stand in for grants.
LATCHES = (Latch(CELL, DECKS / "mutex.sp", ("xmutex.g1b", "xmutex.g2b"), ("g1", "g2"), "grant"),
           Latch("nand2", DECKS / "mutex_nand2.sp", ("g1b", "g2b"), ("g1", "g2"), "latch"))

HANDOVER = DECKS / "mutex_handover.sp"
POWER_UP = DECKS / "mutex_power_up.sp"


def parameters(tech=None) -> dict[str, float]:
    return stimulus(tech) | {"t1": T1, "sep": 0.0, "tstop": TSTOP, "step": STEP}


def with_options(deck: Path, setup: Setup, params: dict[str, float]) -> str:
    """The composed deck with the bench's tolerances."""
    return compose(deck, setup, params).replace("\n.end\n", f"\n{OPTIONS}\n.end\n")


# -----------------------------------------------------------------------------
# One run of a latch
# -----------------------------------------------------------------------------

def columns(latch: Latch) -> list[str]:
    return [f"v({node})" for node in (*latch.nodes, *latch.grants)]


def stops(latch: Latch, vdd: float) -> list[str]:
    if latch.by == "grant":
        return [f"stop when v({grant}) > {(1 - SETTLE) * vdd:.6g}" for grant in latch.grants]
    return [f"stop when v({node}) < {SETTLE * vdd:.6g}" for node in latch.nodes]


def decision(time, waves: dict, latch: Latch, vdd: float, after: float) -> tuple[int, float]:
    """Winner and time of decision, or (0, nan) for a run that did not decide."""
    node1, node2 = (waves[f"v({node})"] for node in latch.nodes)
    grant1, grant2 = (waves[f"v({grant})"] for grant in latch.grants)
    if latch.by == "grant":
        signals = (grant1, grant2)
    else:
        signals = (node2 - node1, node1 - node2)
    found = []
    for client, signal in enumerate(signals, start=1):
        try:
            found.append((measure.crossing(time, signal, vdd / 2, "rise", after), client))
        except measure.MeasureError:
            pass
    if not found:
        return 0, float("nan")
    at, client = min(found)
    return client, at


def settled(waves: dict, latch: Latch, winner: int, vdd: float) -> bool:
    node1, node2 = (waves[f"v({node})"][-1] for node in latch.nodes)
    grant1, grant2 = (waves[f"v({grant})"][-1] for grant in latch.grants)
    if latch.by == "grant":
        high, low = (grant1, grant2) if winner == 1 else (grant2, grant1)
        return high >= (1 - SETTLE) * vdd - 1e-9 and low <= SETTLE * vdd
    low, high = (node1, node2) if winner == 1 else (node2, node1)
    return low <= SETTLE * vdd + 1e-9 and high - low >= vdd / 2


def measure_run(time, waves: dict, latch: Latch, separation: float, params: dict[str, float],
                vdd: float) -> Run:
    """The figures of one run, from its waveforms."""
    node1, node2 = (waves[f"v({node})"] for node in latch.nodes)
    grant1, grant2 = (waves[f"v({grant})"] for grant in latch.grants)
    t1 = params["t1"]
    first = t1 + min(0.0, separation) + params["ramp"] / 2
    diffs = tuple(float(np.interp(t1 + at, time, node2 - node1)) for at in DIFF_AT)

    winner, at = decision(time, waves, latch, vdd, t1)
    if winner == 0 or not settled(waves, latch, winner, vdd):
        raise BenchError(f"{latch.name} at {separation:.6g} s: no winner settled by "
                         f"{time[-1]:.4g} s")

    start = np.searchsorted(time, t1)
    loser = grant2 if winner == 1 else grant1
    both = bool(np.any((grant1[start:] > vdd / 2) & (grant2[start:] > vdd / 2)))
    return Run(separation, diffs, winner, at - first, float(np.max(loser[start:])), both)


# -----------------------------------------------------------------------------
# Search and sweep of one latch
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    latch:    str
    balance:  Balance
    sweep:    tuple[Run, ...]
    tau_fit:  float
    tau_rate: float
    slopes:   dict[int, tuple[float, ...]]

    @property
    def fit_error_pct(self) -> float:
        return (self.tau_fit - self.tau_rate) / self.tau_rate * 100

    @property
    def runs(self) -> tuple[Run, ...]:
        return (*self.balance.runs, *self.sweep)


class LatchRuns:
    """Runs of one latch in one ngspice session, a wrdata file each."""

    def __init__(self, latch: Latch, setup: Setup, folder: Path, params: dict[str, float]):
        self.latch, self.setup, self.params = latch, setup, params
        self.folder = Path(folder) / latch.name
        self.count = 0
        self.waves: dict[float, tuple] = {}
        deck = with_options(latch.deck, setup, params)
        try:
            self.session = ngspice.Session(deck, self.folder, latch.name)
            self.session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=15")
        except ngspice.SimulationError as error:
            raise BenchError(f"{latch.name} at {setup.name}: {error}") from None

    def __call__(self, separation: float) -> Run:
        self.count += 1
        output = f"run_{self.count}.txt"
        try:
            self.session.command(f"alterparam sep={separation:.17g}", "reset",
                                 *stops(self.latch, self.setup.vdd), "run",
                                 f"wrdata {output} {' '.join(columns(self.latch))}", "destroy all")
        except ngspice.SimulationError as error:
            raise BenchError(f"{self.latch.name} at {self.setup.name}, separation "
                             f"{separation:.6g} s: {error}") from None
        time, waves = read_waves(self.folder / output, columns(self.latch), self.latch.name)
        self.waves[separation] = (time, waves)
        return measure_run(time, waves, self.latch, separation, self.params, self.setup.vdd)

    def close(self):
        self.session.close()


def study(latch: Latch, setup: Setup, folder: Path, params: dict[str, float]) -> Result:
    """Balance search, sweep, fit and regeneration rate of one latch."""
    runs = LatchRuns(latch, setup, folder, params)
    try:
        found = balance(runs, START, BUDGET, LINEAR * setup.vdd)
        sweep = tuple(runs(found.separation + offset) for offset in sweep_offsets())
        offsets, times = sweep_points(sweep, found.separation)
        fitted = fit(offsets, times, BRACKET)
        time, waves = runs.waves[found.nearest.separation]
        node1, node2 = (waves[f"v({node})"] for node in latch.nodes)
        rate = regeneration(time, node2 - node1, REGEN_LOW * setup.vdd, REGEN_HIGH * setup.vdd,
                            params["t1"] + params["ramp"])
    except EstimatorError as error:
        raise BenchError(f"{latch.name} at {setup.name}: {error}") from None
    finally:
        runs.close()
    return Result(latch.name, found, sweep, fitted.tau, rate, fitted.slopes)


# -----------------------------------------------------------------------------
# Handover and power-up
# -----------------------------------------------------------------------------

def handover_parameters(client: int, tech=None) -> dict[str, float]:
    """Client `client` holds its grant on the largest load, the other asks, then it lets go.

    Each phase waits as long as the characteriser lets a mutex grant settle
    on that load.
    """
    tech = tech or load_tech()
    base = stimulus(tech)
    largest = float(tech["characterisation"]["loads_pf"][-1]) * 1e-12
    period = 2e-9 + float(tech["characterisation"]["settle_kohm"][CELL]) * 1e3 * largest
    holder, asker = (("1", "2") if client == 1 else ("2", "1"))
    return base | {f"load{holder}": largest, f"load{asker}": base["load"],
                   f"rise{holder}": T1, f"rise{asker}": T1 + period,
                   f"fall{holder}": T1 + 2 * period, f"fall{asker}": T1 + 4 * period,
                   "tstop": T1 + 3 * period, "step": 10 * STEP}


def handover_overlap(time, holder, asker, release: float, vdd: float,
                     client: int) -> tuple[int, float]:
    """1 when both grants of a handover exceed half the supply at once, else 0,
    and the highest level that both reach together.

    The holder's grant must be high when its request falls, and the grant
    must have passed to the other client by the end of the run.
    """
    if measure.level_at(time, holder, release) < (1 - SETTLE) * vdd:
        raise BenchError(f"handover from client {client}: its grant is not high when it lets go")
    if asker[-1] < (1 - SETTLE) * vdd or holder[-1] > SETTLE * vdd:
        raise BenchError(f"handover from client {client}: the grant did not pass to the other "
                         f"client by {time[-1]:.4g} s")
    together = np.minimum(holder, asker)
    return int(np.any(together > vdd / 2)), float(np.max(together))


def handover(setup: Setup, folder: Path, tech=None) -> dict[str, float]:
    """Runs, one from each client, in which both grants exceed half the supply at once."""
    folder = Path(folder) / "handover"
    names = ["v(g1)", "v(g2)"]
    runs = {client: handover_parameters(client, tech) for client in (1, 2)}
    deck = with_options(HANDOVER, setup, runs[1])
    count, peak = 0, 0.0
    try:
        with ngspice.Session(deck, folder, HANDOVER.stem) as session:
            session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=15")
            for client, params in runs.items():
                changes = [f"alterparam {name}={params[name]:.17g}" for name in
                           ("load1", "load2", "rise1", "rise2", "fall1", "fall2")]
                session.command(*changes, "reset", "run",
                                f"wrdata client_{client}.txt {' '.join(names)}", "destroy all")
                time, grants = read_waves(folder / f"client_{client}.txt", names, HANDOVER.stem)
                holder, asker = (grants["v(g1)"], grants["v(g2)"]) if client == 1 else \
                    (grants["v(g2)"], grants["v(g1)"])
                both, level = handover_overlap(time, holder, asker, params[f"fall{client}"],
                                               setup.vdd, client)
                count, peak = count + both, max(peak, level)
    except ngspice.SimulationError as error:
        raise BenchError(f"handover at {setup.name}: {error}") from None
    return {"handover_runs": len(runs), "handover_both_granted": count,
            "handover_peak_pct": peak / setup.vdd * 100}


def power_up_figures(time, grant1, grant2, vdd: float) -> dict[str, float]:
    """Whether both grants exceed half the supply at once, and how high both get together."""
    high, low = max(grant1[-1], grant2[-1]), min(grant1[-1], grant2[-1])
    if high < (1 - SETTLE) * vdd or low > SETTLE * vdd:
        raise BenchError(f"power-up: no single grant settled by {time[-1]:.4g} s "
                         f"(G1 {grant1[-1]:.3g} V, G2 {grant2[-1]:.3g} V)")
    together = np.minimum(grant1, grant2)
    return {"power_up_both_granted": int(np.any(together > vdd / 2)),
            "power_up_peak_pct": float(np.max(together)) / vdd * 100}


def power_up(setup: Setup, folder: Path, tech=None) -> dict[str, float]:
    """Both latch nodes released from 0 V with both requests high."""
    params = stimulus(tech) | {"tstop": 5e-9, "step": STEP}
    time, grants = simulate_waves(POWER_UP, setup, params, Path(folder) / "power_up",
                                  ["v(g1)", "v(g2)"])
    return power_up_figures(time, grants["v(g1)"], grants["v(g2)"], setup.vdd)


def simulate_waves(deck: Path, setup: Setup, params: dict[str, float], folder: Path,
                   names: list[str]):
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
               "run", f"wrdata {deck.stem}.txt {' '.join(names)}"]
    text = with_options(deck, setup, params).replace(
        "\n.end\n", "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    try:
        ngspice.run(text, folder, deck.stem)
    except ngspice.SimulationError as error:
        raise BenchError(f"{deck.stem} at {setup.name}: {error}") from None
    return read_waves(Path(folder) / f"{deck.stem}.txt", names, deck.stem)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def workers() -> int:
    return max(1, min(3, len(os.sched_getaffinity(0))))


def extras(setup: Setup, folder: Path) -> dict[str, float]:
    return handover(setup, folder) | power_up(setup, folder)


def run(setup: Setup, folder: Path, params: dict[str, float] | None = None,
        pool: int | None = None, reference: Result | None = None) -> dict[str, float]:
    """Every figure of the bench at one corner.

    The two latches and the handover and power-up runs go to a pool of
    workers, each in a folder of its own, or run in turn for a pool of one.
    A reference study of the nand pair at the same corner, as the tuner
    keeps for its candidates, stands in for the pair's own runs.
    """
    params = params or parameters()
    check_netlists(setup, WHAT)
    folder = Path(folder)
    latches = [latch for latch in LATCHES if reference is None or latch.name != reference.latch]
    if (pool or workers()) == 1:
        results = [study(latch, setup, folder, params) for latch in latches]
        found = extras(setup, folder)
    else:
        with ProcessPoolExecutor(max_workers=pool or workers()) as executor:
            studies = [executor.submit(study, latch, setup, folder, params) for latch in latches]
            others = executor.submit(extras, setup, folder)
            results = [job.result() for job in studies]
            found = others.result()
    if reference is not None:
        if reference.latch != "nand2":
            raise BenchError(f"{WHAT}: the reference study is of {reference.latch}, not the nand pair")
        results.append(reference)
    return figures(results, setup.vdd) | found


def pair_study(setup: Setup, folder: Path, params: dict[str, float] | None = None) -> Result:
    """The nand pair alone, for runs that keep it as their reference."""
    pair = next(latch for latch in LATCHES if latch.name == "nand2")
    return study(pair, setup, Path(folder), params or parameters())


def slope_spread(slopes: dict[int, tuple[float, ...]]) -> float:
    """Largest relative difference between neighbouring decade slopes on either side."""
    return max(abs(later / earlier - 1) for side in slopes.values()
               for earlier, later in zip(side, side[1:]))


def worst_fit_error(results) -> float:
    return max(abs(result.fit_error_pct) for result in results)


def figures(results, vdd: float) -> dict[str, float]:
    by_name = {result.latch: result for result in results}
    mutex, pair = by_name[CELL], by_name["nand2"]
    out = {"tau_ratio": mutex.tau_fit / pair.tau_fit,
           "fit_error_pct": worst_fit_error(results),
           "both_granted": sum(run.both for run in mutex.runs),
           "glitch_pct": largest_glitch(mutex.runs) / vdd * 100}
    for result in results:
        name = result.latch
        out |= {f"{name}_balance_ps": result.balance.separation * 1e12,
                f"{name}_bracket_s": result.balance.bracket,
                f"{name}_search_runs": len(result.balance.runs),
                f"{name}_tau_ps": result.tau_fit * 1e12,
                f"{name}_tau_rate_ps": result.tau_rate * 1e12,
                f"{name}_fit_error_pct": result.fit_error_pct,
                f"{name}_slope_spread_pct": slope_spread(result.slopes) * 100,
                f"{name}_glitch_pct": largest_glitch(result.runs) / vdd * 100}
        for run in result.sweep:
            offset = run.separation - result.balance.separation
            side = "c1" if offset > 0 else "c2"
            decade = round(-np.log10(abs(offset)))
            out[f"{name}_resolution_{side}_{decade}_ps"] = run.resolution * 1e12
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.mutex",
                                     description="mutex bench of mutex_1, as signoff runs it")
    parser.parse_args(argv)

    def bench():
        setup, folder = signoff_setup([CELL, KIT, FILTER], WHAT)
        return run(setup, folder)

    return report(bench)


if __name__ == "__main__":
    sys.exit(main())
