# =============================================================================
# tie.py  tie outputs after a supply ramp from 0 V
# =============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ipctune import measure
from ipctune.benches.deck import (DECKS, BenchError, Setup, check_netlists, read_waves, report,
                                  signoff_setup, simulate, stimulus)
from ipctune.characterise import CharacteriseError, ports

CELL   = "tie"
FIGURE = "tie levels"
OUTPUT = "tie.txt"
DECK   = DECKS / "tie.sp"
PORTS  = ("HI", "LO", "VGND", "VPWR")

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

def check_ports(setup: Setup) -> None:
    """The deck wires the tie by position, so its ports must come in PORTS order."""
    netlist = dict(setup.netlists)[CELL]
    try:
        names = ports(netlist, CELL)
    except CharacteriseError as error:
        raise BenchError(f"{FIGURE}: {error}") from None
    if [name.upper() for name in names] != list(PORTS):
        raise BenchError(f"{FIGURE}: {CELL} ports {' '.join(names)} in {netlist}, "
                         f"expected {' '.join(PORTS)}")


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
    check_ports(setup)
    folder = Path(folder)
    (folder / OUTPUT).unlink(missing_ok=True)
    simulate(DECK, setup, params, folder, FIGURE)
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
