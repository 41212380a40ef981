# =============================================================================
# sim.py  gate-level runs of pipe4_arb2
# =============================================================================

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from ipctune.block import BlockError
from ipctune.tech import ROOT

NETLIST = ROOT / "block" / "pipe4_arb2.v"
BENCH   = ROOT / "block" / "pipe4_arb2_tb.v"
CELLS   = ("inv_1", "inv_4", "buf_2", "tie", "c2_1", "c2_2", "mutex_1")
MODELS  = {name: ROOT / "verilog" / f"{name}.v" for name in CELLS}
TOP     = "pipe4_arb2_tb"
FLAGS   = ("-gspecify",)
TIMEOUT = 60

# Between them the seeds deposit all 16 stage states, all 8 join states, and
# the empty pipeline with each of the three mutex states.
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 18, 21, 34, 38, 39, 40)

# Lines of the testbench
FIELDS = {
    "deposit":   {"stages": r"[01]{4}", "joins": r"[01]{3}", "mutex": r"none|g1|g2"},
    "drain":     {"tokens": r"\d+", "ns": r"\d+\.\d{3}"},
    "specify":   {"grant_ps": r"-?\d+", "stage_ps": r"-?\d+"},
    "exclusion": {},
    "in_ack":    {},
    "order":     {"grants": r"\d+", "tokens": r"\d+", "side": r"\d+"},
    "fork":      {"consumers": r"\d+,\d+,\d+,\d+"},
    "served":    {"first": r"\d+/\d+", "second": r"\d+/\d+"},
    "progress":  {},
    "tie":       {"winners": r"[0-3],[0-3],[0-3]"},
    "id":        {"value": r"[01xz]{2}"},
}
CHECKS  = tuple(FIELDS)
AT      = r"\d+\.\d{3}"
LINE    = re.compile(r"(?P<check>[a-z_]+) seed=(?P<seed>\d+) (?P<verdict>pass|fail)"
                     r"(?P<fields>(?: [a-z_]+=\S+)*)")

# Specify paths of the lone handshake: the grant from R1 rising with R2 low,
# then stage1 rising on A while B is already high.
GRANT_PATH = ("mutex_1", re.compile(r"^\s*\(posedge R1 => \(G1 : R1\)\) = ([0-9.]+);",
                                    re.MULTILINE))
STAGE_PATH = ("c2_1",    re.compile(r"^\s*\(A => Y\) = \(([0-9.]+),", re.MULTILINE))


class SimulationError(BlockError):
    """A run of the testbench that gave no verdict, with its file or seed."""


@dataclass(frozen=True)
class Check:
    name:   str
    passed: bool
    fields: dict[str, str]


@dataclass(frozen=True)
class Run:
    seed:   int
    checks: tuple[Check, ...]

    @property
    def passed(self) -> bool:
        return all(check.passed for check in self.checks)

    @property
    def failed(self) -> list[str]:
        return [check.name for check in self.checks if not check.passed]

    def check(self, name: str) -> Check:
        return next(check for check in self.checks if check.name == name)

    @property
    def tokens(self) -> int:
        """Tokens that left during the drain, which no client sent."""
        return int(self.check("drain").fields["tokens"])


# -----------------------------------------------------------------------------
# Output of the testbench
# -----------------------------------------------------------------------------

def parse_line(text: str, seed: int, number: int, name: str) -> Check:
    where = f"seed {seed}, line {number}"
    match = LINE.fullmatch(text)
    if not match:
        raise SimulationError(f"{where}: expected the {name} line, found {text!r}")
    if match["check"] != name:
        raise SimulationError(f"{where}: expected the {name} line, found {match['check']}")
    if int(match["seed"]) != seed:
        raise SimulationError(f"{where}: the {name} line is of seed {match['seed']}")

    passed = match["verdict"] == "pass"
    patterns = FIELDS.get(name, {})
    if not passed and name in FIELDS:
        patterns = {"at": AT, **patterns}
    pairs = [item.split("=", 1) for item in match["fields"].split()]
    if [key for key, _ in pairs] != list(patterns):
        raise SimulationError(f"{where}: the {name} line has fields "
                              f"{' '.join(key for key, _ in pairs) or 'none'}, expected "
                              f"{' '.join(patterns) or 'none'}")
    for key, value in pairs:
        if not re.fullmatch(patterns[key], value):
            raise SimulationError(f"{where}: {key}={value} in the {name} line")
    return Check(name, passed, dict(pairs))


def parse(text: str, seed: int) -> Run:
    """Checks of one seed from the testbench's output; raises on any other text."""
    lines = text.splitlines()
    names = (*CHECKS, "end")
    found = []
    for number, name in enumerate(names, start=1):
        if number > len(lines):
            raise SimulationError(f"seed {seed}: the output stops after {len(lines)} lines, "
                                  f"without the {name} line")
        found.append(parse_line(lines[number - 1], seed, number, name))
    if len(lines) > len(names):
        raise SimulationError(f"seed {seed}, line {len(names) + 1}: unexpected "
                              f"{lines[len(names)]!r}")
    *checks, end = found
    run = Run(seed, tuple(checks))
    if end.passed != run.passed:
        raise SimulationError(f"seed {seed}: the end line says "
                              f"{'pass' if end.passed else 'fail'}, the checks "
                              f"{'pass' if run.passed else 'fail in ' + ', '.join(run.failed)}")
    return run


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} not found on PATH")
    return path


def tail(text: str, count: int = 8) -> str:
    return "\n".join(text.strip().splitlines()[-count:])


def delay_ps(models: dict[str, Path], path: tuple[str, re.Pattern]) -> int:
    """A specify delay of a cell model, rounded to the 1 ps of its timescale."""
    cell, pattern = path
    source = Path(models[cell])
    found = pattern.findall(source.read_text())
    if len(found) != 1:
        raise SimulationError(f"{source}: {len(found)} specify paths match "
                              f"{pattern.pattern!r}, expected 1")
    return int((Decimal(found[0]) * 1000).quantize(Decimal(1), rounding=ROUND_HALF_UP))


def build(folder: Path, netlist: Path = NETLIST, models: dict[str, Path] | None = None,
          bench: Path = BENCH) -> Path:
    """Compile the testbench, the netlist and the cell models; return the image."""
    models = MODELS if models is None else models
    sources = [Path(bench), Path(netlist), *map(Path, models.values())]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source}: no such file")
    image = Path(folder) / f"{TOP}.vvp"
    result = subprocess.run([tool("iverilog"), *FLAGS, "-s", TOP, "-o", str(image),
                             *map(str, sources)],
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or result.stderr.strip() or not image.is_file():
        raise SimulationError(f"iverilog exited with {result.returncode} on {netlist} and "
                              f"its testbench\n{tail(result.stdout + result.stderr)}")
    return image


def run_seed(image: Path, seed: int, grant_ps: int, stage_ps: int) -> Run:
    command = [tool("vvp"), "-n", str(image), f"+seed={seed}", f"+grant_ps={grant_ps}",
               f"+stage_ps={stage_ps}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"seed {seed}: vvp ran past {TIMEOUT} s") from None
    if result.returncode != 0 or result.stderr.strip():
        raise SimulationError(f"seed {seed}: vvp exited with {result.returncode}\n"
                              f"{tail(result.stdout + result.stderr)}")
    return parse(result.stdout, seed)


def run(seeds=SEEDS, netlist: Path = NETLIST, models: dict[str, Path] | None = None,
        bench: Path = BENCH, folder: Path | None = None) -> list[Run]:
    """Every seed on one compiled image of the netlist and models given."""
    models = MODELS if models is None else models
    if not seeds:
        raise SimulationError("no seed to run")
    with tempfile.TemporaryDirectory(prefix="pipe4_arb2_") as scratch:
        image = build(Path(folder or scratch), netlist, models, bench)
        grant_ps = delay_ps(models, GRANT_PATH)
        stage_ps = delay_ps(models, STAGE_PATH)
        return [run_seed(image, seed, grant_ps, stage_ps) for seed in seeds]


def summary(result: Run) -> str:
    deposit = result.check("deposit").fields
    verdict = "pass" if result.passed else "fail in " + ", ".join(result.failed)
    return (f"seed {result.seed:<3d}  stages {deposit['stages']}  joins {deposit['joins']}  "
            f"mutex {deposit['mutex']:<4}  power-up tokens {result.tokens}  {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.block.sim",
                                     description="gate-level runs of pipe4_arb2 at every seed")
    parser.parse_args(argv)
    try:
        results = run()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(summary(result))
    failing = [result.seed for result in results if not result.passed]
    if failing:
        print(f"FAIL: {len(failing)} of {len(results)} seeds ({' '.join(map(str, failing))})")
        return 1
    print(f"PASS: {len(results)} seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
