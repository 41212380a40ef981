# =============================================================================
# ngspice.py  batch ngspice runs and their outputs
# =============================================================================

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# Lines of an ngspice log that void a run. "warning" lines are left alone, but
# a timestep or convergence failure is an error even where ngspice goes on.
FATAL = re.compile(
    r"^\s*(error\b|.*\berror:|.*\baborted\b|.*timestep too small|.*singular matrix"
    r"|.*could not find a valid modelname|.*gmin stepping failed|.*source stepping failed"
    r"|.*no such vector|.*unknown subckt|.*unable to find definition|.*measure .* failed)",
    re.IGNORECASE)
VALUE = re.compile(r"^(?P<name>[A-Za-z_][\w.]*)\s*=\s*(?P<value>\S+)\s*$")
MARKER = re.compile(r"^point\s+(\d+)\s+(\d+)\s*$")
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SimulationError(Exception):
    """An ngspice run that did not finish cleanly.

    point holds the last 'point ROW COLUMN' line that the deck echoed before
    the failure, or None.
    """

    def __init__(self, message, point=None):
        super().__init__(message)
        self.point = point


def header(process, temp, netlists):
    """Model, temperature and netlist cards of a deck at one corner."""
    lines = [f'.lib "{MODELS}" {process}',
             f'.temp {temp}']
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return "\n".join(lines)


def run(deck, folder, name):
    """Run `deck` in batch mode in `folder`; return the log text.

    Raises SimulationError on a non-zero exit, a missing ngspice or any line
    of the log that FATAL matches.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    point = None
    for line in log.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            point = (int(marker[1]), int(marker[2]))
        elif FATAL.match(line):
            raise SimulationError(f"{name}: {line.strip()}", point)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}\n{tail(log)}",
                              point)
    return log


def tail(text, count=8):
    return "\n".join(text.strip().splitlines()[-count:])


# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

def values(log, names):
    """The figures `name = number` that a deck printed, one each.

    Every name must appear exactly once with a number, so a measure that
    failed or printed twice raises.
    """
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if not match or match["name"] not in names:
            continue
        if match["name"] in found:
            raise SimulationError(f"'{match['name']}' printed twice")
        try:
            found[match["name"]] = float(match["value"])
        except ValueError:
            raise SimulationError(f"'{match['name']}' is not a number: {match['value']}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {' '.join(missing)}")
    return found


def read_wrdata(path, columns):
    """Read a file that `wrdata` wrote with wr_singlescale and wr_vecnames.

    Returns the time and one array for each of `columns`, by name.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: no waveform written")
    return parse_wrdata(path.read_text().splitlines(), path.name, columns)


def parse_wrdata(lines, source, columns):
    """Parse the header and rows of one wrdata run; `source` names it in errors."""
    if len(lines) < 3:
        raise SimulationError(f"{source}: fewer than two samples")

    names = [name.lower() for name in lines[0].split()]
    wanted = ["time"] + [column.lower() for column in columns]
    if names != wanted:
        raise SimulationError(f"{source}: columns {' '.join(names)}, "
                              f"expected {' '.join(wanted)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{source}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise SimulationError(f"{source}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{source}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{source}: time runs backwards")
    return data[:, 0], {column: data[:, index + 1] for index, column in enumerate(columns)}


# -----------------------------------------------------------------------------
# Sessions
# -----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, for runs that share a netlist.

    The models load once, and each run changes parameters with alterparam
    and reset. Every command's output goes to NAME.log in the run folder, and
    a fatal line, an exit or a closed pipe raises SimulationError.
    """

    def __init__(self, deck, folder, name):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice not found on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        try:
            self.command("set num_threads=1")
        except SimulationError:
            self.close()
            raise

    def command(self, *lines):
        """Send `lines` and return what ngspice printed for them."""
        self.count += 1
        marker = f"ipctune_done_{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"{self.name}: ngspice has exited\n{self.tail()}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"{self.name}: ngspice exited with "
                                      f"{self.process.returncode}\n{self.tail()}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        for line in output:
            if FATAL.match(line) and not PROMPT.match(line):
                raise SimulationError(f"{self.name}: {line.strip()}")
        return "".join(output)

    def tail(self):
        if not self.log.closed:
            self.log.flush()
        return tail((self.folder / f"{self.name}.log").read_text())

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass
            self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
