# =============================================================================
# tune.py  committed start and chosen sizings compared at tt
# =============================================================================

from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

from ipctune import sizes
from ipctune.benches import cost
from ipctune.benches.deck import BenchError, print_figures, signoff_setup
from ipctune.tech import ROOT
from ipctune.tune.evaluate import (START, TuneError, candidate_cdl, candidate_name, cost_terms,
                                   device_widths, draw_and_extract, group_widths)

WHAT    = "tune bench"
CHOSEN  = Path("tune") / "chosen.csv"
FIELDS  = ("cell", "start", "chosen", "cost")


def tuner_costs(path: Path) -> dict[str, tuple[str, float]]:
    """The tuner's chosen sizing name and cost of each cell, from its CSV."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise BenchError(f"{WHAT}: {error}") from None
    rows = list(csv.DictReader(lines))
    if not rows or any(field not in rows[0] for field in FIELDS):
        raise BenchError(f"{WHAT}: {path} has no {', '.join(FIELDS)} columns")
    found = {}
    for row in rows:
        try:
            found[row["cell"]] = (row["chosen"], float(row["cost"]))
        except (TypeError, ValueError):
            raise BenchError(f"{WHAT}: {path}: the cost of {row.get('cell')} is not a number") from None
    return found


def committed(cell: str, root: Path) -> tuple[dict[str, float], dict[str, float]]:
    """Start and chosen group widths; the chosen CDL must be the start with widths changed only."""
    start_path, chosen_path = Path(root) / START / f"{cell}.cdl", Path(root) / "cells" / f"{cell}.cdl"
    start, chosen = group_widths(cell, start_path), group_widths(cell, chosen_path)
    expected = sizes.set_widths(start_path.read_text(), cell, device_widths(cell, chosen))
    if expected != chosen_path.read_text():
        raise BenchError(f"{WHAT}: {chosen_path} differs from {start_path} in more than widths, "
                         f"so the start is not the committed cell's")
    return start, chosen


def split(netlist: Path, names, folder: Path) -> dict[str, Path]:
    """Each named subcircuit of sign-off's netlist in a file of its own."""
    text = Path(netlist).read_text()
    found = {}
    for name in names:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if match is None:
            raise BenchError(f"{WHAT}: no .subckt {name} in {netlist}")
        found[name] = Path(folder) / f"{name}.spice"
        found[name].parent.mkdir(parents=True, exist_ok=True)
        found[name].write_text(match[0] + "\n")
    return found


def compare(cells, root: Path, folder: Path, header: str, netlist: Path,
            tuner: dict[str, tuple[str, float]]) -> dict[str, float]:
    """Chosen sizings as sign-off extracted the committed cells, against the starts.

    Each start is drawn under its own name and extracted through the tuning
    configuration with the cell's own parasitics, and both run through
    sign-off's own extraction of the kit driver.
    """
    folder = Path(folder)
    own = split(netlist, [*cells, cost.DRIVER], folder / "signoff")
    figures, worse, improved, gaps = {}, 0, 0, []
    for cell in cells:
        start_widths, chosen_widths = committed(cell, root)
        start_name = candidate_name(cell, start_widths)
        chosen_name = candidate_name(cell, chosen_widths)
        if cell not in tuner:
            raise BenchError(f"{WHAT}: {cell} is not in {CHOSEN}")
        name, tuned = tuner[cell]
        if name != chosen_name:
            raise BenchError(f"{WHAT}: the tuner chose {name} for {cell}, but cells/{cell}.cdl "
                             f"is {chosen_name}")

        text = candidate_cdl(cell, start_name, start_widths, root)
        drawn = draw_and_extract(cell, start_name, text, folder / start_name, root)
        start, start_sites = cost_terms(cell, drawn.netlist, own[cost.DRIVER], drawn.lef, start_name,
                                        folder / start_name / "cost", header, root)
        chosen, chosen_sites = cost_terms(cell, own[cell], own[cost.DRIVER],
                                          Path(root) / "lef" / f"{cell}.lef", cell,
                                          folder / f"{cell}_chosen", header, root)
        delay, energy = chosen.delay / start.delay, chosen.energy / start.energy
        ratio = delay * energy * chosen_sites / start_sites
        worse += ratio > 1
        improved += ratio < 1
        gaps.append(abs(ratio / tuned - 1) * 100)
        figures |= {f"{cell}_cost": ratio, f"{cell}_delay_ratio": delay,
                    f"{cell}_energy_ratio": energy, f"{cell}_sites_ratio": chosen_sites / start_sites,
                    f"{cell}_tuner_gap_pct": gaps[-1]}
    return {"worse_cells": worse, "improved_cells": improved, "tuner_gap_pct": max(gaps)} | figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.tune",
                                     description="tune bench of the committed sizings, as signoff runs it")
    parser.parse_args(argv)
    try:
        setup, folder = signoff_setup([cost.DRIVER], WHAT)
        tuner = tuner_costs(ROOT / CHOSEN)
        netlist = setup.netlists[0][1]
        print_figures(compare(cost.CELLS, ROOT, folder, setup.header, netlist, tuner))
    except (BenchError, TuneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
