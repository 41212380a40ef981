# =============================================================================
# tuner.py  search, sweep and report of every tunable cell
# =============================================================================

from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ipctune import sizes
from ipctune.cdl import CdlError, read_cdl
from ipctune.tech import ROOT
from ipctune.tune import report, search, sweep
from ipctune.tune.evaluate import (BINDING, BUILD, START, Context, Evaluation, TuneError,
                                   device_widths, extract_kit, group_widths, measure,
                                   mutex_references, versions)

GRID = 0.01


# -----------------------------------------------------------------------------
# Space of a cell
# -----------------------------------------------------------------------------

def kinds_of(cell: str, root: Path = ROOT) -> dict[str, str]:
    """nfet or pfet for each width group, from the starting schematic."""
    try:
        return sizes.group_kinds(sizes.ranges(cell), read_cdl(Path(root) / START / f"{cell}.cdl"))
    except (OSError, CdlError, sizes.SizeError) as error:
        raise TuneError(f"{cell}: {error}") from None


def space_of(cell: str, root: Path = ROOT) -> search.Space:
    sizing = sizes.ranges(cell)
    kinds = kinds_of(cell, root)
    names = tuple(sizing.groups)
    return search.Space(names, tuple(kinds[name] for name in names),
                        tuple(units(group.low) for group in sizing.groups.values()),
                        tuple(units(group.high) for group in sizing.groups.values()),
                        None if sizing.cap is None else math.floor(sizing.cap / GRID + 1e-6))


def sweep_groups(cell: str, root: Path = ROOT) -> list[sweep.Group]:
    sizing = sizes.ranges(cell)
    kinds = kinds_of(cell, root)
    return [sweep.Group(name, kinds[name], group.low, group.high)
            for name, group in sizing.groups.items()]


def units(width: float) -> int:
    return round(width / GRID)


def widths_of(space: search.Space, point: search.Point) -> dict[str, float]:
    return {name: round(unit * GRID, 2) for name, unit in zip(space.groups, point)}


# -----------------------------------------------------------------------------
# Evaluations
# -----------------------------------------------------------------------------

def _measure(cell: str, widths: dict[str, float], context: Context) -> Evaluation:
    return measure(cell, widths, context, Path(context.root) / BUILD / "runs")


class Session:
    """A pool of workers and what every evaluation shares."""

    def __init__(self, cells: list[str], jobs: int, root: Path = ROOT):
        self.root, self.jobs = Path(root), jobs
        # Sessions of different cells may run at once, so each extracts the
        # kit into a folder of its own. The netlists are the same, and so are
        # the cache keys.
        folder = self.root / BUILD
        own = "_".join(cells)
        kit = extract_kit(folder / "kit" / own, self.root)
        references = (mutex_references(kit, folder / "reference" / own, self.root)
                      if "mutex_1" in cells else {})
        self.context = Context(self.root, kit, versions(), references)
        self.pool = ProcessPoolExecutor(max_workers=jobs)

    def evaluate(self, cell: str, points: list[dict[str, float]]) -> list[Evaluation]:
        jobs = [self.pool.submit(_measure, cell, widths, self.context) for widths in points]
        return [job.result() for job in jobs]

    def close(self):
        self.pool.shutdown()


def outcome(evaluation: Evaluation, start: Evaluation) -> search.Outcome:
    worst = evaluation.worst
    if worst is None:
        return search.Outcome(evaluation.cost(start), 0.0)
    failing = "" if worst.excess <= 0 else f"{worst.bound.where} ({worst.value:.5g}, " \
                                           f"{worst.bound.sense} {worst.bound.limit:g})"
    return search.Outcome(evaluation.cost(start), worst.excess, failing)


def line(cell: str, count: int, budget: int | str, evaluation: Evaluation, start: Evaluation) -> str:
    widths = " ".join(f"{name} {width:.2f}" for name, width in evaluation.widths)
    found = outcome(evaluation, start)
    verdict = "pass" if found.feasible else f"fails {found.failing}"
    terms = (f"delay {evaluation.delay / start.delay:.4f} energy {evaluation.energy / start.energy:.4f} "
             f"sites {evaluation.sites / start.sites:.3f}")
    cached = " (cached)" if evaluation.cached else ""
    return f"{cell}  {count}/{budget}  {widths}  cost {found.cost:.4f} ({terms})  {verdict}{cached}"


@dataclass
class Tuned:
    cell:       str
    start:      Evaluation
    chosen:     Evaluation
    result:     search.Result
    sweep:      sweep.Result | None
    evaluations: dict[tuple, Evaluation] = field(default_factory=dict)
    search_seconds: float = 0.0
    sweep_seconds:  float = 0.0


def tune(cell: str, session: Session, budget: int | None = None, out=sys.stdout) -> Tuned:
    root = session.root
    space = space_of(cell, root)
    start_widths = group_widths(cell, root / START / f"{cell}.cdl")
    start_point = tuple(units(start_widths[name]) for name in space.groups)
    budget = budget or search.BUDGETS[cell]
    found: dict[tuple, Evaluation] = {}

    def evaluate(points):
        results = session.evaluate(cell, [widths_of(space, point) for point in points])
        for point, evaluation in zip(points, results):
            found[point] = evaluation
            print(line(cell, len(found), budget, evaluation, found[start_point]), file=out, flush=True)
        return [outcome(evaluation, found[start_point]) for evaluation in results]

    began = time.monotonic()
    result = search.search(space, start_point, evaluate, budget)
    searched = time.monotonic() - began

    start, chosen = found[start_point], found[result.chosen]
    began = time.monotonic()
    count = [0]

    def evaluate_sweep(points):
        results = session.evaluate(cell, points)
        for evaluation in results:
            count[0] += 1
            print(line(cell, count[0], "sweep", evaluation, start), file=out, flush=True)
            found[tuple(units(width) for _, width in evaluation.widths)] = evaluation
        return [(evaluation.cost(start), evaluation.feasible) for evaluation in results]

    cap = sizes.ranges(cell).cap
    swept = sweep.sweep(sweep_groups(cell, root), dict(chosen.widths), cap, 1.0, evaluate_sweep)
    return Tuned(cell, start, chosen, result, swept, found, searched, time.monotonic() - began)


def tune_all(cells: list[str], session: Session) -> list[Tuned]:
    """Every cell at once, sharing the session's workers.

    Each search is deterministic on its own outcomes, so running the cells
    side by side changes only the order of the printed lines.
    """
    with ThreadPoolExecutor(max_workers=len(cells)) as threads:
        jobs = [threads.submit(tune, cell, session) for cell in cells]
        return [job.result() for job in jobs]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def commit(root: Path = ROOT) -> str:
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True)
        state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True)
    except OSError as error:
        raise TuneError(f"cannot ask git for the commit: {error}") from None
    if result.returncode != 0:
        raise TuneError("not in a git work tree")
    return result.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def apply(tuned: Tuned, root: Path = ROOT) -> Path:
    """Write the chosen group widths into the cell's own CDL."""
    path = Path(root) / "cells" / f"{tuned.cell}.cdl"
    widths = device_widths(tuned.cell, dict(tuned.chosen.widths))
    try:
        path.write_text(sizes.set_widths(path.read_text(), tuned.cell, widths))
    except (OSError, sizes.SizeError) as error:
        raise TuneError(f"{tuned.cell}: cannot write the chosen widths: {error}") from None
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.tune",
                                     description="size the tunable cells against post-layout cost")
    parser.add_argument("cells", nargs="*", default=list(BINDING))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="worker processes (default: one a core)")
    parser.add_argument("--apply", action="store_true", help="write the chosen widths into cells/")
    parser.add_argument("--report", default=str(ROOT / "tune" / "report.md"))
    args = parser.parse_args(argv)

    unknown = [cell for cell in args.cells if cell not in BINDING]
    if unknown:
        print(f"error: {', '.join(unknown)} cannot be tuned ({', '.join(BINDING)} can)", file=sys.stderr)
        return 2
    try:
        ran_on = commit()
        session = Session(args.cells, args.jobs)
        try:
            results = tune_all(args.cells, session)
        finally:
            session.close()
        path = report.write(Path(args.report), results, ran_on, args.jobs)
        print(f"wrote {path}")
        if args.apply:
            for tuned in results:
                print(f"wrote {apply(tuned)}")
    except (TuneError, search.SearchError, sweep.SweepError, sizes.SizeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
