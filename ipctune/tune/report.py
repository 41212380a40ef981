# =============================================================================
# report.py  tune/report.md and tune/chosen.csv
# =============================================================================

from __future__ import annotations

import csv
import io
from pathlib import Path

from ipctune import sizes
from ipctune.benches.deck import cell_load
from ipctune.tech import ROOT
from ipctune.tune.evaluate import BINDING

# Cells of the first release, and why the tuner leaves some alone
FIRST_RELEASE = ("tap", "fill", "inv_1", "inv_4", "buf_2", "tie", "c2_1", "c2_2", "c2r_1",
                 "c2p_1", "mutex_1")
NOT_SIZED = {"tap": "no handshake (taps and ties only)",
             "fill": "no handshake (rails and well only)",
             "tie": "no handshake (it has no input)"}

CSV_FIELDS = ("cell", "start", "chosen", "cost", "delay_ratio", "energy_ratio", "sites_ratio")


def _widths(evaluation) -> str:
    return " ".join(f"{name} {width:.2f}" for name, width in evaluation.widths)


def _margin(check) -> str:
    return f"{-check.excess * 100:+.2f}%"


def chosen_csv(results) -> str:
    out = io.StringIO()
    out.write("# tune/chosen.csv written by ipctune.tune.report (make tune)\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(CSV_FIELDS)
    for tuned in results:
        start, chosen = tuned.start, tuned.chosen
        writer.writerow([tuned.cell, start.name, chosen.name, f"{chosen.cost(start):.6f}",
                         f"{chosen.delay / start.delay:.6f}", f"{chosen.energy / start.energy:.6f}",
                         f"{chosen.sites / start.sites:.6f}"])
    return out.getvalue()


def render(results, commit: str, jobs: int, root: Path = ROOT) -> str:
    lines = ["# Tuner report", "",
             f"Written by ipctune.tune.report (`make tune`) on commit {commit}, with {jobs} worker "
             f"processes, one ngspice thread each. The generator is the source, so the file is "
             f"never edited by hand.", ""]

    # Cells
    lines += ["## 1. Sizings", "",
              "Each tuned cell is listed below with its starting and chosen group widths (um) and "
              "the chosen cost over the start, with its three terms, at tt, 1.80 V and 25 C.", "",
              "| Cell | Start | Chosen | Cost | Delay | Energy | Sites | Evaluations | Search |",
              "|---|---|---|---|---|---|---|---|---|"]
    for tuned in results:
        start, chosen, result = tuned.start, tuned.chosen, tuned.result
        if not result.found:
            ending = "no feasible point no costlier than the start was found, so the start is kept"
        elif result.converged:
            ending = "converged"
        else:
            ending = "did not converge"
        lines.append(f"| {tuned.cell} | {_widths(start)} | {_widths(chosen)} | "
                     f"{chosen.cost(start):.4f} | {chosen.delay / start.delay:.4f} | "
                     f"{chosen.energy / start.energy:.4f} | {chosen.sites}/{start.sites} | "
                     f"{result.used} of {result.budget} | {ending} ({result.stopped}) |")
    lines.append("")

    # Cost terms
    lines += ["The terms that the cost bench measured for each start and chosen sizing are given "
              "below. Each output carries the tuning load times the cell's drive.", "",
              "| Cell | Load (fF) | Start delay (ps) | Start energy (fJ) | Chosen delay (ps) | "
              "Chosen energy (fJ) | Start cost | Chosen cost |",
              "|---|---|---|---|---|---|---|---|"]
    for tuned in results:
        start, chosen = tuned.start, tuned.chosen
        lines.append(f"| {tuned.cell} | {cell_load(tuned.cell) * 1e15:g} | {start.delay * 1e12:.2f} | "
                     f"{start.energy * 1e15:.3f} | {chosen.delay * 1e12:.2f} | "
                     f"{chosen.energy * 1e15:.3f} | {start.cost(start):.4f} | "
                     f"{chosen.cost(start):.4f} |")
    lines.append("")

    # Binding rows
    lines += ["## 2. Binding rows", "",
              "The margin of each binding row is its distance from the limit as a share of the "
              "limit (the count itself where the limit is zero), positive when the row passes.", "",
              "| Cell | Row | Corner | Start | Chosen | Limit | Start margin | Chosen margin |",
              "|---|---|---|---|---|---|---|---|"]
    for tuned in results:
        starts = {check.bound: check for check in tuned.start.checks}
        for check in tuned.chosen.checks:
            bound = check.bound
            before = starts.get(bound)
            lines.append(f"| {tuned.cell} | {bound.row} | {bound.corner}, {bound.vdd:g} V | "
                         f"{before.value:.5g} | {check.value:.5g} | {bound.sense} {bound.limit:g} | "
                         f"{_margin(before)} | {_margin(check)} |")
        if not tuned.chosen.checks:
            lines.append(f"| {tuned.cell} | none | | | | | | |")
    lines.append("")

    # Sweep
    lines += ["## 3. Width sweep", "",
              "The sweep moves one group at a time over its range in 0.02 um steps, the others held "
              "at the chosen widths. The chosen cost may exceed the sweep's lowest feasible cost by "
              "a tenth of the gain from the start to that cost, and by 2% of the start.", "",
              "| Cell | Points | Lowest feasible cost | Gap | Allowed | Verdict | Clipped by the cap |",
              "|---|---|---|---|---|---|---|"]
    for tuned in results:
        swept = tuned.sweep
        clips = "; ".join(text for line in swept.lines if (text := line.describe(sizes.ranges(tuned.cell).cap)))
        if swept.gap is None:
            lines.append(f"| {tuned.cell} | {len(swept.points)} | none | | | MISS ({swept.unjudged}) | "
                         f"{clips or 'nothing'} |")
            continue
        gap = swept.gap
        verdict = "within" if gap.within else "MISS"
        lines.append(f"| {tuned.cell} | {len(swept.points)} | {gap.lowest:.4f} | {gap.excess:+.4f} | "
                     f"{gap.allowed:.4f} | {verdict} | {clips or 'nothing'} |")
    lines.append("")

    # Cells left alone
    drawn = {path.stem for path in (Path(root) / "cells").glob("*.cdl")}
    tuned_cells = {tuned.cell for tuned in results}
    tunable = set(BINDING)
    lines += ["## 4. Cells not tuned", "",
              "The other cells of the first release are listed below with the reason the tuner "
              "leaves them alone.", "",
              "| Cell | Reason |", "|---|---|"]
    for cell in FIRST_RELEASE:
        if cell in tuned_cells:
            continue
        if cell in NOT_SIZED:
            reason = f"miss of the tuner: {NOT_SIZED[cell]}"
            if cell not in drawn:
                reason += ", and not drawn yet"
        elif cell in tunable:
            reason = "not tuned in this run"
        elif cell not in drawn:
            reason = "not drawn yet"
        else:
            reason = "no cost bench yet"
        lines.append(f"| {cell} | {reason} |")
    lines.append("")

    # Time
    lines += ["## 5. Time", "",
              f"Times are wall-clock seconds. The cells were tuned at once, sharing {jobs} worker "
              "processes, so a search's time includes waits for the other cells' evaluations. An "
              "evaluation taken from the cache is not counted in the mean.", "",
              "| Cell | Evaluations run | Mean evaluation | Search | Sweep |", "|---|---|---|---|---|"]
    for tuned in results:
        run = [evaluation.seconds for evaluation in tuned.evaluations.values() if not evaluation.cached]
        mean = f"{sum(run) / len(run):.1f} s" if run else "all cached"
        lines.append(f"| {tuned.cell} | {len(run)} | {mean} | {tuned.search_seconds:.0f} s | "
                     f"{tuned.sweep_seconds:.0f} s |")
    lines.append("")
    return "\n".join(lines)


def write(path: Path, results, commit: str, jobs: int, root: Path = ROOT) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(results, commit, jobs, root))
    (path.parent / "chosen.csv").write_text(chosen_csv(results))
    return path
