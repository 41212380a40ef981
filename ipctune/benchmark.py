# =============================================================================
# benchmark.py  run time and memory of the characteriser
# =============================================================================

from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ipctune.characterise import cores, corners
from ipctune.tech import ROOT


def bench_char(cells: list[str], out: Path, jobs: int | None = None) -> int:
    """Characterise each cell at each corner in a fresh process and report it.

    os.wait4 gives the largest resident set of the process tree, which is the
    peak of one ngspice run or of the Python parent, whichever is larger.
    """
    rows = []
    for cell in cells:
        for corner in corners():
            folder = out / f"{cell}_{corner.name}"
            shutil.rmtree(folder, ignore_errors=True)
            command = [sys.executable, "-m", "ipctune", "lib", cell, "--corner", corner.name,
                       "--out", str(folder), "--lef", str(ROOT / "build" / "lef")]
            if jobs:
                command += ["--jobs", str(jobs)]
            start = time.monotonic()
            process = subprocess.Popen(command, stdout=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            seconds = time.monotonic() - start
            if os.waitstatus_to_exitcode(status) != 0:
                print(f"error: characterisation of {cell} at {corner.name} failed", file=sys.stderr)
                return 1
            runs = len(list((folder / "char").rglob("*.sp")))
            rows.append((cell, corner.name, seconds, runs, usage.ru_maxrss / 1024))

    workers = jobs or cores()
    print(f"characterisation, {workers} workers on {cores()} cores")
    print(f"{'cell':<8} {'corner':<6} {'seconds':>8} {'ngspice':>8} {'peak MiB':>9}")
    for cell, corner, seconds, runs, peak in rows:
        print(f"{cell:<8} {corner:<6} {seconds:>8.1f} {runs:>8d} {peak:>9.0f}")
    return 0
