# =============================================================================
# timing.py  disabled arcs of the SDC against OpenSTA
# =============================================================================

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ipctune.block import BlockError

DESIGN     = "pipe4_arb2"
TIE        = "tie"
BEGIN      = "-- disabled edges begin"
END        = "-- disabled edges end"
TIES_BEGIN = "-- tie cells begin"
TIES_END   = "-- tie cells end"

SDC_ARC = re.compile(r"set_disable_timing\s+-from\s+(\w+)\s+-to\s+(\w+)\s+\[get_cells\s+(\w+)\]")

# A cell arc reads "INSTANCE FROM TO [when: COND] REASONS", a wire edge
# "FROM_PIN TO_PIN REASONS". A constant adds the value of each pin.
REASON = r"(?:constraint|constant|cond_default|loop)"
EDGE   = re.compile(rf"(?P<names>\S+ \S+(?: \S+)?)(?: when: \S+)? "
                    rf"(?P<reasons>{REASON}(?:, {REASON})*)(?: \S+=[01X])*")


def sdc_arcs(sdc: Path) -> set[tuple[str, str, str]]:
    """(instance, from pin, to pin) of every set_disable_timing in the SDC."""
    if not sdc.is_file():
        raise BlockError(f"{sdc}: SDC is missing")
    arcs = set()
    for number, line in enumerate(sdc.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text.startswith("set_disable_timing"):
            continue
        match = SDC_ARC.fullmatch(text)
        if not match:
            raise BlockError(f"{sdc}:{number}: set_disable_timing not in the form "
                             "-from PIN -to PIN [get_cells NAME]")
        start, end, instance = match.groups()
        arcs.add((instance, start, end))
    if not arcs:
        raise BlockError(f"{sdc}: no set_disable_timing arc")
    return arcs


def sta_script(netlist: Path, sdc: Path, liberty: Path) -> str:
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_sdc {sdc}",
        f'puts "{BEGIN}"',
        "report_disabled_edges",
        f'puts "{END}"',
        f'puts "{TIES_BEGIN}"',
        f'foreach cell [get_cells -filter "ref_name == {TIE}" *] {{ puts [get_full_name $cell] }}',
        f'puts "{TIES_END}"',
        "",
    ])


def between(text: str, begin: str, end: str, what: str, source: str) -> list[str]:
    lines = text.splitlines()
    if begin not in lines or end not in lines or lines.index(end) < lines.index(begin):
        raise BlockError(f"{source}: {what} did not complete")
    return [line.strip() for line in lines[lines.index(begin) + 1:lines.index(end)]
            if line.strip()]


def parse_edges(text: str, source: str = "sta") -> dict[tuple[str, ...], set[str]]:
    """Reasons of each disabled edge between the report's two markers, keyed by
    (instance, from pin, to pin) for a cell arc and (from pin, to pin) for a wire."""
    edges: dict[tuple[str, ...], set[str]] = {}
    for line in between(text, BEGIN, END, "report_disabled_edges", source):
        match = EDGE.fullmatch(line)
        if not match:
            raise BlockError(f"{source}: unparsed line in report_disabled_edges: {line!r}")
        edges.setdefault(tuple(match["names"].split()), set()).update(match["reasons"].split(", "))
    return edges


def parse_ties(text: str, source: str = "sta") -> set[str]:
    """Instances of the tie cell, listed after the report."""
    return set(between(text, TIES_BEGIN, TIES_END, "the list of tie cells", source))


def run_sta(netlist: Path, sdc: Path, liberty: Path, folder: Path) -> str:
    for path in (netlist, sdc, liberty):
        if not path.is_file():
            raise BlockError(f"{path}: missing")
    if shutil.which("sta") is None:
        raise BlockError("sta (OpenSTA) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "disabled_edges.tcl"
    script.write_text(sta_script(netlist.resolve(), sdc.resolve(), liberty.resolve()))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{script}: sta timed out") from error
    log = folder / "disabled_edges.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise BlockError(f"{log}: sta failed (exit {result.returncode})")
    # OpenSTA only warns about a cell that the Liberty lacks, and times the
    # block around a black box, so that is refused here.
    boxes = re.findall(r"module (\S+) not found\. Creating black box", result.stdout + result.stderr)
    if boxes:
        raise BlockError(f"{log}: {liberty.name} has no cell {', '.join(sorted(set(boxes)))}")
    return result.stdout


def tied(edge: tuple[str, ...], reasons: set[str], ties: set[str]) -> bool:
    """A wire from an output of a tie cell, disabled only because it is constant."""
    return len(edge) == 2 and reasons == {"constant"} and edge[0].rpartition("/")[0] in ties


def check(edges: dict[tuple[str, ...], set[str]], arcs: set[tuple[str, str, str]],
          ties: set[str] = frozenset()) -> None:
    """The SDC's arcs must be the only disabled edges, each as a constraint,
    besides the constant wires that leave the tie cells."""
    problems = []
    for arc in sorted(arcs - set(edges)):
        problems.append(f"{' '.join(arc)}: in the SDC but not disabled")
    for arc in sorted(set(edges) - arcs):
        if tied(arc, edges[arc], ties):
            continue
        reasons = ", ".join(sorted(edges[arc]))
        problems.append(f"{' '.join(arc)}: disabled ({reasons}) but not in the SDC")
    for arc in sorted(arcs & set(edges)):
        if "constraint" not in edges[arc]:
            problems.append(f"{' '.join(arc)}: not disabled by the SDC")
    if problems:
        raise BlockError("disabled edges differ from the SDC:\n  " + "\n  ".join(problems))


def check_block(netlist: Path, sdc: Path, liberty: Path, folder: Path) -> set[tuple[str, str, str]]:
    arcs = sdc_arcs(sdc)
    text = run_sta(netlist, sdc, liberty, folder)
    log = str(folder / "disabled_edges.log")
    check(parse_edges(text, log), arcs, parse_ties(text, log))
    return arcs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ipctune.block.timing")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("sdc", type=Path)
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--folder", type=Path, default=Path("build/block/sta"))
    args = parser.parse_args(argv)
    try:
        arcs = check_block(args.netlist, args.sdc, args.liberty, args.folder)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for arc in sorted(arcs):
        print(f"disabled  {' '.join(arc)}")
    print(f"report_disabled_edges shows the {len(arcs)} arcs of {args.sdc} and no other "
          f"besides the constant outputs of tie cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
