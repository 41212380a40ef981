# =============================================================================
# implants.py  implant enclosure of diffusion and tap
# =============================================================================

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

import klayout.db as kdb

from ipctune.frame import FrameError, is_fill, read_gds, run_files

LAYERS = ("diff", "tap", "nsdm", "psdm")

# implant, kit rule, least enclosure in nm
RULES = (
    ("nsdm", "nsd.5a", 125),
    ("psdm", "psd.5a", 125),
)


@dataclass(frozen=True)
class Finding:
    rule:    str
    implant: str
    x:       float
    y:       float
    inside:  float | None

    def __str__(self) -> str:
        depth = "outside it" if self.inside is None else f"{self.inside:.3f} um inside"
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um  diffusion or tap {depth} {self.implant}"


def _region(rects: Iterable[tuple], *layers: str) -> kdb.Region:
    region = kdb.Region()
    for layer, x0, y0, x1, y1 in rects:
        if layer in layers:
            region.insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    region.merge()
    return region


def check_shapes(rects: Iterable[tuple]) -> list[Finding]:
    """Each diffusion or tap shape that touches an implant must lie inside it by the rule's margin.

    The margin is Euclidean, as in the kit's decks. Butting junctions are not
    exempt, and the library draws none.
    """
    rects = list(rects)
    active = _region(rects, "diff", "tap")
    findings = []
    for implant, rule, least in RULES:
        cover = _region(rects, implant)
        under = active.interacting(cover)
        for pair in cover.enclosing_check(under, least, False, kdb.Metrics.Euclidian).each():
            centre = pair.bbox().center()
            findings.append(Finding(rule, implant, centre.x / 1000, centre.y / 1000, pair.distance() / 1000))
        for polygon in (under - cover).each():
            centre = polygon.bbox().center()
            findings.append(Finding(rule, implant, centre.x / 1000, centre.y / 1000, None))
    return sorted(findings, key=lambda finding: (finding.rule, finding.y, finding.x))


def check_gds(path: str | Path, tech: dict | None = None,
              cell_name: str | None = None) -> tuple[list[Finding], int]:
    """(findings, diffusion and tap shapes read) of a cell or block GDS."""
    name = cell_name or Path(path).stem
    rects, _ = read_gds(path, name, tech, layers=LAYERS)
    count = sum(1 for rect in rects if rect[0] in ("diff", "tap"))
    if not count and not is_fill(name):
        raise FrameError(f"{path}: {name} holds no diffusion or tap")
    return check_shapes(rects), count


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def _judged(path: Path, tech: dict) -> tuple[list[Finding], str]:
    findings, count = check_gds(path, tech)
    return findings, f"no findings in {count} diffusion and tap shapes"


def main(argv: list[str] | None = None) -> int:
    return run_files(argv, "python -m ipctune.implants",
                     "Check the implant enclosure of diffusion and tap (nsd.5a, psd.5a).", _judged)


if __name__ == "__main__":
    sys.exit(main())
