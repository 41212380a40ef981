# ============================================================================
# views.py  GDS, LEF, site and track views
# ============================================================================

from pathlib import Path

from .layout import HEIGHT, SITE, TECH, write_gds
from .tech import nm

OUTPUTS = {"Y"}
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _um(value):
    return f"{value / 1000:.3f}"


def cell_widths(cdl_path):
    from .cdl import read_cdl
    return {device.name: device.w for device in read_cdl(cdl_path).devices}


def build_cell(name, cdl_path, out):
    from .cells import GENERATORS
    widths = cell_widths(cdl_path)
    cell = GENERATORS[name](widths)
    gds = write_gds(cell, Path(out) / "gds" / f"{name}.gds")
    lef = Path(out) / "lef" / f"{name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(cell_lef(cell))
    return gds, lef


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

def cell_lef(cell):
    header = TECH["frame"]
    pin_rects = {tuple(r) for rects in cell.pins.values() for r in rects}
    rails = {tuple(box) for _, box in cell.rail_pins()}
    lines = [
        f"# {cell.name}.lef written by ipctune.views from the layout database",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        f"  CLASS {CLASSES.get(cell.name, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(cell.width)} BY {_um(HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {header['site']} ;",
    ]

    for name in sorted(cell.pins):
        direction = "OUTPUT" if name in OUTPUTS else "INPUT"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;"]
        for x0, y0, x1, y1 in cell.pins[name]:
            lines.append(f"        RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;")
        lines += ["    END", f"  END {name}"]

    for name, (x0, y0, x1, y1) in cell.rail_pins():
        use = "GROUND" if name == "VGND" else "POWER"
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;",
                  "    PORT", "      LAYER met1 ;", f"        RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;",
                  "    END", f"  END {name}"]

    obstructions = {"li1": [], "met1": []}
    for layer, x0, y0, x1, y1 in cell.shapes():
        if layer == "li1" and (x0, y0, x1, y1) not in pin_rects:
            obstructions["li1"].append((x0, y0, x1, y1))
        elif layer == "met1" and (x0, y0, x1, y1) not in rails:
            obstructions["met1"].append((x0, y0, x1, y1))
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer, rects in obstructions.items():
            if rects:
                lines.append(f"    LAYER {layer} ;")
                for x0, y0, x1, y1 in sorted(rects):
                    lines.append(f"      RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Site LEF and track file
# ----------------------------------------------------------------------------

def site_lef():
    frame = TECH["frame"]
    return "\n".join([
        "# ipc12t_site.lef written by ipctune.views from tech/ipc12t.yaml",
        "VERSION 5.7 ;",
        f"SITE {frame['site']}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {frame['site_width']:.3f} BY {frame['height']:.3f} ;",
        f"END {frame['site']}",
        "",
        "END LIBRARY",
        "",
    ])


def track_file():
    lines = ["# ipc12t.tracks written by ipctune.views from tech/ipc12t.yaml"]
    for layer, track in TECH["tracks"].items():
        axis = "X" if track["direction"] == "vertical" else "Y"
        lines.append(f"{layer} {axis} {track['offset']:.2f} {track['pitch']:.2f}")
    return "\n".join(lines) + "\n"


def write_tech_views(root):
    root = Path(root)
    written = []
    for path, text in ((root / "lef" / "ipc12t_site.lef", site_lef()), (root / "tech" / "ipc12t.tracks", track_file())):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
