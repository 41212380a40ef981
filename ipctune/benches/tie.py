# =============================================================================
# tie.py  tie outputs after a supply ramp from 0 V
# =============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ipctune import measure, ngspice
from ipctune.benches.deck import (BenchError, Setup, check_netlists, read_waves, report,
                                  signoff_setup, stimulus)
from ipctune.characterise import CharacteriseError, ports

CELL   = "tie"
FIGURE = "tie levels"
OUTPUT = "tie.txt"
NODES  = {"HI": "hi", "LO": "lo", "VGND": "vgnd", "VPWR": "vpwr"}

# A tie whose HI pfet is gated by HI is a diode-connected pfet. Its
# subthreshold current charges HI to the full supply given microseconds, and
# an operating point shows 1.80 V outright. The supply therefore ramps in
# 1 ns and the outputs are read 4 ns later, when such a tie has reached only
# 1.22 V at tt and the drawn one has long settled at the rail.
SUPPLY_RAMP = 1e-9
SAMPLE      = 5e-9
STOP        = 6e-9
STEP        = 5e-12
SUPPLY_PCT  = 1.0


def parameters(tech=None) -> dict[str, float]:
    return {"supply_ramp": SUPPLY_RAMP, "stop": STOP, "step": STEP,
            "load": stimulus(tech)["load"]}


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(setup: Setup, params: dict[str, float]) -> str:
    """The ramp deck, with the models, cells and parameters of the run."""
    netlist = dict(setup.netlists)[CELL]
    try:
        names = ports(netlist, CELL)
    except CharacteriseError as error:
        raise BenchError(f"{FIGURE}: {error}") from None
    unknown = [name for name in names if name.upper() not in NODES]
    if unknown or len(names) != len(NODES):
        raise BenchError(f"{FIGURE}: {CELL} ports {' '.join(names)} in {netlist}, "
                         f"expected {' '.join(NODES)}")
    files = dict.fromkeys(Path(path).resolve() for _, path in setup.netlists)

    return "\n".join([
        f"* tie.sp  {CELL} outputs after a supply ramp from 0 V, {setup.name}",
        setup.header,
        *(f'.include "{path}"' for path in files),
        ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()),
        "",
        "VVPWR vpwr 0 PWL(0 0 {supply_ramp} {vdd})",
        "VVGND vgnd 0 0",
        f"XTIE {' '.join(NODES[name.upper()] for name in names)} {CELL}",
        "CHI hi 0 {load}",
        "CLO lo 0 {load}",
        "",
        ".tran 1p {stop} 0 {step}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        f"wrdata {OUTPUT} v(vpwr) v(hi) v(lo)",
        ".endc",
        ".end",
        ""])


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def columns() -> list[str]:
    return ["v(vpwr)", "v(hi)", "v(lo)"]


def measure_tie(time, waves: dict, vdd: float) -> dict[str, float]:
    """HI and LO at SAMPLE, in percent of the supply."""
    try:
        supply, high, low = (measure.level_at(time, waves[column], SAMPLE)
                             for column in columns())
    except measure.MeasureError as error:
        raise BenchError(f"{FIGURE}: {error}") from None

    # A supply that has not reached vdd would judge the outputs against the
    # wrong rail.
    if abs(supply - vdd) > SUPPLY_PCT / 100 * vdd:
        raise BenchError(f"{FIGURE}: VPWR is {supply:.4g} V at {SAMPLE * 1e9:g} ns, "
                         f"expected {vdd:g} V")
    return {"hi_pct": 100 * high / vdd, "lo_pct": 100 * low / vdd}


def measure_run(path: Path, vdd: float) -> dict[str, float]:
    time, waves = read_waves(path, columns(), FIGURE)
    return measure_tie(time, waves, vdd)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(setup: Setup, folder: Path, params: dict[str, float] | None = None) -> dict[str, float]:
    params = params or parameters()
    check_netlists(setup, FIGURE)
    text = deck(setup, params)
    folder = Path(folder)
    (folder / OUTPUT).unlink(missing_ok=True)
    try:
        ngspice.run(text, folder, "tie")
    except ngspice.SimulationError as error:
        raise BenchError(f"{FIGURE} at {setup.name}: {error}") from None
    return measure_run(folder / OUTPUT, setup.vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipctune.benches.tie",
                                     description="supply-ramp bench of tie, as signoff runs it")
    parser.parse_args(argv)

    def figures():
        setup, folder = signoff_setup([CELL], FIGURE)
        return run(setup, folder)

    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
