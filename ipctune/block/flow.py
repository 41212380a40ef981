# =============================================================================
# flow.py  make block: place, route, stream and check pipe4_arb2
# =============================================================================

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ipctune import implants
from ipctune.block import BlockError, kit_file, placement, stream, timing
from ipctune.frame import FrameError

DESIGN   = "pipe4_arb2"
CELLS    = ("tap", "fill", "inv_1", "inv_4", "buf_2", "tie", "c2_1", "c2_2", "mutex_1")
KIT_TLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
ROOT     = Path(__file__).resolve().parents[2]
VIEWS    = ROOT / "build"
LIBERTY  = ROOT / "lib" / "ipc12t_tt_025C_1v80.lib"
SCRIPT   = ROOT / "block" / "pnr.tcl"
SDC      = ROOT / "block" / f"{DESIGN}.sdc"


def tech_lef() -> Path:
    return kit_file(KIT_TLEF, "the kit's technology LEF")


def cell_lefs(views: Path = VIEWS) -> dict[str, Path]:
    return {cell: views / "lef" / f"{cell}.lef" for cell in CELLS}


def lef_files(views: Path = VIEWS) -> list[Path]:
    return [tech_lef(), views / "lef" / "ipc12t_site.lef", *cell_lefs(views).values()]


def place_and_route(out: Path, threads: int, script: Path = SCRIPT,
                    views: Path = VIEWS) -> list[tuple[str, float]]:
    """OpenROAD's own steps and their seconds, from its steps file."""
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    lefs = lef_files(views.resolve())
    missing = [str(path) for path in lefs if not path.is_file()]
    if missing:
        raise BlockError(f"LEF is missing (run make cells): {', '.join(missing)}")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    environ = dict(os.environ, BLOCK_OUT=str(out), THREADS=str(threads), TECH_LEF=str(lefs[0]),
                   CELL_LEFS=" ".join(map(str, lefs[1:])))
    log = out / "pnr.log"
    with log.open("w") as handle:
        try:
            result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                                    stdout=handle, stderr=subprocess.STDOUT, env=environ,
                                    cwd=ROOT, timeout=1800)
        except subprocess.TimeoutExpired as error:
            raise BlockError(f"{log}: openroad timed out") from error
    failed = [line for line in log.read_text().splitlines() if line.startswith("error: step")]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"openroad exit {result.returncode}"
        raise BlockError(f"{log}: {reason}")

    steps = []
    if not (out / "steps.txt").is_file():
        raise BlockError(f"{out / 'steps.txt'}: OpenROAD wrote no steps file")
    for line in (out / "steps.txt").read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise BlockError(f"{out / 'steps.txt'}: unparsed line {line!r}")
        steps.append((words[0], float(words[1])))
    if not steps or steps[-1][0] != "write":
        raise BlockError(f"{out / 'steps.txt'}: OpenROAD stopped before its write step")
    return steps


def check_implants(gds: Path) -> int:
    """Diffusion and tap shapes of the streamed block, each inside its implant by nsd.5a or psd.5a."""
    try:
        findings, count = implants.check_gds(gds)
    except FrameError as error:
        raise BlockError(str(error)) from error
    if findings:
        raise BlockError(f"{gds}: {len(findings)} implant enclosure findings, first {findings[0]}")
    return count


def run(out: Path, threads: int,
        views: Path = VIEWS) -> tuple[list[tuple[str, float]], dict, tuple[str, str, float]]:
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    steps: list[tuple[str, float]] = []

    def timed(name, action):
        start = time.monotonic()
        try:
            value = action()
        except BlockError as error:
            raise BlockError(f"step {name} failed: {error}") from error
        steps.append((name, time.monotonic() - start))
        return value

    inner = timed("openroad", lambda: place_and_route(out, threads, views=views))
    steps[:0] = [(f"  {name}", seconds) for name, seconds in inner]

    gds = [views / "gds" / f"{cell}.gds" for cell in CELLS]
    timed("stream", lambda: stream.stream(out / f"{DESIGN}.def", lef_files(views), gds,
                                          out / f"{DESIGN}.gds"))
    timed("implants", lambda: check_implants(out / f"{DESIGN}.gds"))

    def taps():
        placed = placement.read_def(out / f"{DESIGN}.def")
        sizes = placement.macro_sizes(cell_lefs(views))
        worst = placement.check_taps(placement.tap_distances(placed, sizes))
        return placement.figures(placed, sizes), worst
    figures, worst = timed("taps", taps)

    timed("disabled_edges", lambda: timing.check_block(out / f"{DESIGN}_routed.v", SDC, LIBERTY,
                                                      out / "sta"))
    return steps, figures, worst


def print_report(steps, figures, worst) -> None:
    print("Step                  Seconds")
    for name, seconds in steps:
        print(f"{name:<20} {seconds:8.2f}")
    print()
    print(f"die area          {figures['die_area_um2']:9.2f} um2")
    print(f"core area         {figures['core_area_um2']:9.2f} um2")
    print(f"cell area         {figures['cell_area_um2']:9.2f} um2 (no tap or fill)")
    print(f"utilisation       {figures['utilisation_pct']:9.1f} % (cells and taps over the core)")
    print(f"routed wire       {figures['wire_um']:9.2f} um")
    for layer, length in figures["wire_um_by_layer"].items():
        print(f"  {layer:<15} {length:9.2f} um")
    print("cells")
    for master, count in figures["cells"].items():
        print(f"  {master:<15} {count:5d}")
    name, well, distance = worst
    print(f"farthest from a tap: {name} {well} {distance:.2f} um "
          f"(limit {placement.TAP_DISTANCE_UM:g} um)")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ipctune.block.flow")
    parser.add_argument("--out", type=Path, default=Path("build/block"))
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--views", type=Path, default=VIEWS,
                        help="folder holding the lef and gds folders of make cells")
    args = parser.parse_args(argv)
    try:
        steps, figures, worst = run(args.out, args.threads, args.views)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_report(steps, figures, worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
