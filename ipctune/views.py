# ============================================================================
# views.py  GDS, LEF, site and track views
# ============================================================================

from pathlib import Path

from .layout import HEIGHT, TECH, GenerateError, write_gds
from .switch import FUNCTIONS

OUTPUTS = {output for function in FUNCTIONS.values() for output in function.outputs}
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _um(value):
    return f"{value / 1000:.3f}"


def build_cell(name, cdl_path, out, base=None):
    """GDS and LEF of a cell from its CDL. A range corner names its base cell,
    whose generator draws it under the corner's own name."""
    from .cdl import read_cdl, widths as cdl_widths
    from .cells import GENERATORS
    from .sizes import SizeError, cells as sized_cells, check
    base = base or name
    if base not in GENERATORS:
        raise GenerateError(f"{base}: no generator")
    generator, devices = GENERATORS[base]
    schematic = read_cdl(cdl_path)
    widths = cdl_widths(schematic)
    missing = sorted(set(devices) - set(widths))
    unknown = sorted(set(widths) - set(devices))
    if missing or unknown:
        raise GenerateError(f"{cdl_path}: devices missing {missing or 'none'}, unknown {unknown or 'none'}")
    try:
        if base in sized_cells():
            check(base, schematic)
    except SizeError as error:
        raise GenerateError(f"{cdl_path}: {error}") from None
    cell = generator(widths, name=name)
    gds = write_gds(cell, Path(out) / "gds" / f"{name}.gds")
    lef = Path(out) / "lef" / f"{name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    gate_area = {}
    for device in schematic.devices:
        gate_area[device.gate] = gate_area.get(device.gate, 0.0) + device.w * device.l
    lef.write_text(cell_lef(cell, gate_area, schematic.ports))
    return gds, lef


def build_corners(out, cdl=None):
    """Every range corner of every sized cell: CDL, GDS and LEF under out."""
    from .cdl import read_cdl
    from .sizes import cells as sized_cells, corner_cdl, corners
    from .tech import ROOT
    cdl = Path(cdl) if cdl else ROOT / "cells"
    built = []
    for base in sized_cells():
        source = cdl / f"{base}.cdl"
        for name, widths in corners(base, read_cdl(source)):
            path = Path(out) / "cdl" / f"{name}.cdl"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(corner_cdl(source.read_text(), base, name, widths))
            built.append(build_cell(name, path, out, base=base))
    return built


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

def cell_lef(cell, gate_area, ports=()):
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

    order = {name: index for index, name in enumerate(ports)}
    for name in sorted(cell.pins, key=lambda pin: (order.get(pin, len(order)), pin)):
        lines += [f"  PIN {name}"]
        if name in OUTPUTS:
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;",
                      f"    ANTENNADIFFAREA {cell.diffusion[name]:.4f} ;"]
        else:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;",
                      f"    ANTENNAGATEAREA {gate_area[name]:.4f} ;"]
        lines += ["    PORT", "      LAYER li1 ;"]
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
    """OpenROAD make_tracks lines; the cross direction follows the neighbouring layer."""
    tracks = TECH["tracks"]
    names = list(tracks)
    lines = ["# ipc12t.tracks written by ipctune.views from tech/ipc12t.yaml"]
    for index, layer in enumerate(names):
        track = tracks[layer]
        neighbours = names[index - 1:index] + names[index + 1:index + 2]
        cross = next(tracks[name] for name in neighbours if tracks[name]["direction"] != track["direction"])
        vertical, horizontal = (track, cross) if track["direction"] == "vertical" else (cross, track)
        lines.append(
            f"make_tracks {layer} -x_offset {vertical['offset']:.2f} -x_pitch {vertical['pitch']:.2f}"
            f" -y_offset {horizontal['offset']:.2f} -y_pitch {horizontal['pitch']:.2f}")
    return "\n".join(lines) + "\n"


def lef_size(lef, cell):
    """Width and height in um of MACRO `cell` in a LEF file."""
    inside = False
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return float(words[1]), float(words[3].rstrip(";"))
        elif inside and words[:2] == ["END", cell]:
            break
    raise ValueError(f"{lef}: no SIZE of MACRO {cell}")


def lef_area(lef, cell):
    """Area in um2 of MACRO `cell` in a LEF file."""
    width, height = lef_size(lef, cell)
    return width * height


def write_tech_views(root):
    root = Path(root)
    written = []
    views = ((root / "lef" / "ipc12t_site.lef", site_lef()), (root / "tech" / "ipc12t.tracks", track_file()))
    for path, text in views:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
