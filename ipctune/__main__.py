# ============================================================================
# __main__.py  command line of the generators
# ============================================================================

import argparse
import sys
from pathlib import Path

from .tech import ROOT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ipctune")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="generate GDS and LEF of every cell")
    cells.add_argument("names", nargs="*")
    cells.add_argument("--cdl", default=str(ROOT / "cells"), help="folder of the CDL schematics")
    cells.add_argument("--out", default=str(ROOT / "build"))
    sizes = commands.add_parser("sizes", help="generate CDL, GDS and LEF of every range corner")
    sizes.add_argument("--cdl", default=str(ROOT / "cells"), help="folder of the CDL schematics")
    sizes.add_argument("--out", default=str(ROOT / "build" / "sizes"))
    tech = commands.add_parser("tech", help="write the site LEF and the track file")
    tech.add_argument("--out", default=str(ROOT))
    lib = commands.add_parser("lib", help="characterise the extracted cells at every corner")
    lib.add_argument("names", nargs="*")
    lib.add_argument("--out", default=str(ROOT / "build"))
    lib.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    lib.add_argument("--lef", default=str(ROOT / "build" / "lef"), help="folder of the built LEF")
    lib.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")
    lib.add_argument("--corner", action="append", help="corner of the limits (default: all)")
    bench = commands.add_parser("bench-char", help="time the characterisation of each cell and corner")
    bench.add_argument("names", nargs="*", default=["inv_1", "c2_1"])
    bench.add_argument("--out", default=str(ROOT / "build" / "bench-char"))
    bench.add_argument("--jobs", type=int, default=None)
    verilog = commands.add_parser("verilog", help="write the Verilog views from the tt Liberty")
    verilog.add_argument("names", nargs="*")
    verilog.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)

    if args.command == "lib":
        return characterise_library(args)
    if args.command == "verilog":
        return write_verilog(args)
    if args.command == "bench-char":
        from .benchmark import bench_char
        return bench_char(args.names, Path(args.out), args.jobs)

    if args.command == "sizes":
        return write_corners(args)

    if args.command == "tech":
        from .views import write_tech_views
        for path in write_tech_views(Path(args.out)):
            print(f"wrote {path}")
        return 0

    from .cdl import CdlError
    from .cells import GENERATORS
    from .views import GenerateError, build_cell
    for name in args.names or list(GENERATORS):
        try:
            gds, lef = build_cell(name, Path(args.cdl) / f"{name}.cdl", Path(args.out))
        except (CdlError, GenerateError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {gds.name} {lef.name}")
    return 0


def write_corners(args):
    from .cdl import CdlError
    from .sizes import SizeError
    from .views import GenerateError, build_corners
    try:
        built = build_corners(Path(args.out), args.cdl)
    except (CdlError, GenerateError, SizeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for gds, lef in built:
        print(f"{gds.stem}: {gds.name} {lef.name}")
    return 0


# -----------------------------------------------------------------------------
# Views from the extracted netlists
# -----------------------------------------------------------------------------

def characterise_library(args):
    from .cells import GENERATORS
    from .characterise import CharacteriseError, characterise, corners, grid
    from .library import write
    from .switch import FUNCTIONS
    from .views import lef_area

    names = args.names or list(GENERATORS)
    out = Path(args.out)
    try:
        areas = {name: lef_area(Path(args.lef) / f"{name}.lef", name) for name in names}
    except (OSError, ValueError) as error:
        print(f"error: {error} (run make cells)", file=sys.stderr)
        return 1
    physical = [name for name in names if FUNCTIONS[name].next_state is None]
    logic = [name for name in names if name not in physical]

    table = grid()
    chosen = [corner for corner in corners() if not args.corner or corner.name in args.corner]
    if args.corner and len(chosen) != len(set(args.corner)):
        print(f"error: unknown corner in {' '.join(args.corner)}", file=sys.stderr)
        return 1
    for corner in chosen:
        try:
            models = characterise(logic, corner, table, out / "char", args.jobs, args.extracted)
        except CharacteriseError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        path = write(out / "lib" / f"{corner.library}.lib", corner, table, models, areas, physical)
        print(f"wrote {path}")
    return 0


def write_verilog(args):
    from .cells import GENERATORS
    from .characterise import corners
    from .liberty import LibertyError
    from .verilog import VerilogError, write_all

    typical = [corner for corner in corners() if corner.name == "tt"]
    if not typical:
        print("error: the limits have no tt corner", file=sys.stderr)
        return 1
    liberty = Path(args.out) / "lib" / f"{typical[0].library}.lib"
    try:
        paths = write_all(liberty, args.names or list(GENERATORS), Path(args.out) / "verilog")
    except (LibertyError, VerilogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
