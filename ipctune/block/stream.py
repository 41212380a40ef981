# =============================================================================
# stream.py  routed DEF and cell GDS merged into one GDS
# =============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from ipctune.block import BlockError, kit_file

KIT_MAP = "sky130A/libs.tech/klayout/tech/sky130A.map"


def layer_map() -> Path:
    return kit_file(KIT_MAP, "the kit's LEF/DEF layer map")


def cell_library(gds_files: list[Path]) -> kdb.Layout:
    library = kdb.Layout()
    for path in gds_files:
        if not path.is_file():
            raise BlockError(f"{path}: cell GDS is missing")
        library.read(str(path))
    return library


def stream(def_file: Path, lef_files: list[Path], gds_files: list[Path], out: Path) -> kdb.Layout:
    for path in [def_file, *lef_files]:
        if not path.is_file():
            raise BlockError(f"{path}: missing")
    library = cell_library(gds_files)

    # Cells come from their GDS only, never from the LEF abstract.
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map())
    config.lef_files = [str(path.resolve()) for path in lef_files]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = [library]
    options.lefdef_config = config

    layout = kdb.Layout()
    layout.read(str(def_file), options)

    # Every instance must resolve to a drawn cell
    top = layout.top_cell()
    names = {layout.cell(inst.cell_index).name for inst in top.each_inst()}
    missing = sorted(name for name in names if layout.cell(name).is_empty())
    if missing:
        raise BlockError(f"{def_file}: no GDS for {', '.join(missing)}")

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ipctune.block.stream")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    parser.add_argument("--gds", type=Path, nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        stream(args.def_file, args.lef, args.gds, args.out)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
