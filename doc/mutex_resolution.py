# =============================================================================
# mutex_resolution.py  draws doc/mutex_resolution.png from the mutex bench
# =============================================================================

"""Resolution time against offset from balance, from a signoff run of the mutex bench.

    .venv/bin/python doc/mutex_resolution.py --run "signoff run at 1234abc"

reads build/signoff/ipc/spec/mutex/CORNER/command.log, the figures that the
bench printed at each corner, and writes doc/mutex_resolution.png. The PNG
names this generator and the run in its Description.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "ipc" / "spec" / "mutex"
OUTPUT = ROOT / "doc" / "mutex_resolution.png"
LATCHES = (("mutex_1", "mutex_1", "-"), ("nand2", "two nand2_1", "--"))
CORNERS = (("tt", "tab:blue"), ("ss", "tab:red"))
FIGURE = re.compile(r"^(?P<latch>\w+?)_resolution_c(?P<side>[12])_(?P<decade>\d+)_ps = (?P<value>\S+)$")


def read(log: Path) -> dict[tuple[str, str], list[tuple[float, float]]]:
    """Points (offset in s, resolution time in ps) by latch and side."""
    if not log.is_file():
        raise SystemExit(f"error: {log} not found (run signoff first)")
    points: dict[tuple[str, str], list[tuple[float, float]]] = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            key = (match["latch"], match["side"])
            points.setdefault(key, []).append((10.0 ** -int(match["decade"]), float(match["value"])))
    if not points:
        raise SystemExit(f"error: no resolution times in {log}")
    return points


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner, colour in CORNERS:
        points = read(args.runs / corner / "command.log")
        for latch, label, style in LATCHES:
            for side, marker in (("1", "o"), ("2", "s")):
                found = sorted(points.get((latch, side), []))
                if not found:
                    raise SystemExit(f"error: no {latch} times on client {side}'s side at {corner}")
                offsets, times = zip(*found)
                axes.plot(offsets, times, style, marker=marker, color=colour, markersize=4,
                          fillstyle="none" if side == "2" else "full",
                          label=f"{label}, {corner}" if side == "1" else None)

    axes.set_xscale("log")
    axes.invert_xaxis()
    axes.set_xlabel("offset from balance separation (s)")
    axes.set_ylabel("resolution time (ps)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, title="filled: client 1 side, open: client 2", title_fontsize=7)
    figure.tight_layout()
    description = f"Drawn by doc/mutex_resolution.py from the mutex bench of {args.run}"
    figure.savefig(args.output, metadata={"Description": description})
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
