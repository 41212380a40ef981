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
    tech = commands.add_parser("tech", help="write the site LEF and the track file")
    tech.add_argument("--out", default=str(ROOT))
    args = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
