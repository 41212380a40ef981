# =============================================================================
# test_tie.py  tie supply-ramp bench on waveforms and stand-ins
# =============================================================================

import math
import tomllib
from pathlib import Path

import pytest

from ipctune.benches import deck, tie
from ipctune.benches.deck import BenchError, Setup
from ipctune.characterise import corners
from ipctune.tech import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "bench" / "tie"
VDD = 1.8

# Stand-in parts, as written in the case netlists
PULL_UP      = 100e3
WEAK_PULL_UP = 1e6
OUTPUT_F     = 1.25e-15


def rows():
    """The specification rows of the bench, by figure."""
    config = tomllib.loads((ROOT / "signoff" / "ipc.toml").read_text())
    return {row["figure"].removeprefix("tie."): row for row in config["spec"]
            if row["figure"].startswith("tie.")}


def meets(figures):
    return all(row.get("min", -math.inf) <= figures[name] <= row.get("max", math.inf)
               for name, row in rows().items())


def stand_in(cell="tie.spice"):
    return Setup("stand-in, 1.8 V", VDD, ".param vdd=1.8\n.temp 25", (("tie", CASES / cell),))


def ramp_response(resistance):
    """HI at the sample time for an RC pull-up on a ramp from 0 to VDD."""
    tau = resistance * (OUTPUT_F + tie.parameters()["load"])
    ramp = tie.SUPPLY_RAMP
    at_ramp_end = VDD * (1 - tau / ramp * (1 - math.exp(-ramp / tau)))
    return VDD - (VDD - at_ramp_end) * math.exp(-(tie.SAMPLE - ramp) / tau)


# -----------------------------------------------------------------------------
# Rows and bands
# -----------------------------------------------------------------------------

def test_rows_hold_each_output_within_ten_percent():
    found = rows()
    assert found["hi_pct"]["min"] == 90 and "max" not in found["hi_pct"]
    assert (found["lo_pct"]["min"], found["lo_pct"]["max"]) == (-10, 10)


@pytest.mark.parametrize("case, figure, value, passes", [
    ("hi_inside",        "hi_pct", 90.1,  True),
    ("hi_outside",       "hi_pct", 89.9,  False),
    ("lo_inside",        "lo_pct", 9.9,   True),
    ("lo_outside",       "lo_pct", 10.1,  False),
    ("lo_inside_below",  "lo_pct", -9.9,  True),
    ("lo_outside_below", "lo_pct", -10.1, False)])
def test_band_edges(case, figure, value, passes):
    figures = tie.measure_run(CASES / f"{case}.txt", VDD)
    assert figures[figure] == pytest.approx(value)
    assert meets(figures) == passes


def test_figures_are_percent_of_the_supply():
    figures = tie.measure_run(CASES / "hi_inside.txt", VDD)
    assert figures == {"hi_pct": pytest.approx(90.1), "lo_pct": pytest.approx(0.0)}


def test_percentages_follow_the_supply_of_the_run():
    time = [0.0, 1e-9, 6e-9]
    waves = {"v(vpwr)": [0.0, 1.6, 1.6], "v(hi)": [0.0, 1.45, 1.45], "v(lo)": [0.0, 0.0, 0.0]}
    assert tie.measure_tie(time, waves, 1.6) == {"hi_pct": pytest.approx(90.625),
                                                 "lo_pct": pytest.approx(0.0)}


def test_outputs_carry_the_tuning_load():
    assert tie.parameters()["load"] == pytest.approx(8.75e-15)


# -----------------------------------------------------------------------------
# Missing and garbled waveforms
# -----------------------------------------------------------------------------

def test_missing_waveform_file(tmp_path):
    with pytest.raises(BenchError, match="tie levels: absent.txt: no waveform written"):
        tie.measure_run(tmp_path / "absent.txt", VDD)


def test_garbled_waveform_file():
    with pytest.raises(BenchError, match="tie levels: garbled.txt"):
        tie.measure_run(CASES / "garbled.txt", VDD)


def test_waveform_that_ends_before_the_sample():
    with pytest.raises(BenchError, match="tie levels: time 5e-09 s outside the run"):
        tie.measure_run(CASES / "short.txt", VDD)


def test_supply_that_never_reaches_vdd():
    with pytest.raises(BenchError, match="tie levels: VPWR is 1.7 V at 5 ns, expected 1.8 V"):
        tie.measure_run(CASES / "supply_low.txt", VDD)


# -----------------------------------------------------------------------------
# Stand-ins in ngspice
# -----------------------------------------------------------------------------

def test_stand_in_matches_hand_calculation(tmp_path):
    figures = tie.run(stand_in(), tmp_path)
    assert figures["hi_pct"] == pytest.approx(100 * ramp_response(PULL_UP) / VDD, rel=0.005)
    assert figures["lo_pct"] == pytest.approx(0.0, abs=1e-6)
    assert meets(figures)


def test_weak_pull_up_fails_the_row(tmp_path):
    figures = tie.run(stand_in("tie_weak_pull_up.spice"), tmp_path)
    assert figures["hi_pct"] == pytest.approx(100 * ramp_response(WEAK_PULL_UP) / VDD, rel=0.005)
    assert not meets(figures)


def test_reordered_ports_are_refused(tmp_path):
    netlist = tmp_path / "tie.spice"
    netlist.write_text((CASES / "tie.spice").read_text().replace(
        ".subckt tie HI LO VGND VPWR", ".subckt tie VPWR VGND LO HI"))
    setup = Setup("stand-in, 1.8 V", VDD, "", (("tie", netlist),))
    with pytest.raises(BenchError, match="tie levels: tie ports VPWR VGND LO HI .*expected HI LO VGND VPWR"):
        tie.run(setup, tmp_path / "run")


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tie, "DECK", tmp_path / "absent.sp")
    with pytest.raises(BenchError, match="absent.sp not found"):
        tie.run(stand_in(), tmp_path / "run")


def test_unknown_port_is_refused(tmp_path):
    netlist = tmp_path / "tie.spice"
    netlist.write_text((CASES / "tie.spice").read_text().replace(
        ".subckt tie HI LO VGND VPWR", ".subckt tie HI LO VGND VDD"))
    setup = Setup("stand-in, 1.8 V", VDD, "", (("tie", netlist),))
    with pytest.raises(BenchError, match="tie levels: tie ports HI LO VGND VDD"):
        tie.run(setup, tmp_path / "run")


def test_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="tie levels: tie netlist .*absent.spice not found"):
        tie.run(stand_in("absent.spice"), tmp_path)


def test_signoff_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 25\n")
    environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CASES / "tie.spice",
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "",
                   "SIGNOFF_DIR": tmp_path / "run"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))

    assert tie.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["hi_pct", "lo_pct"]


def test_main_reports_a_missing_signoff_variable(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tie.main([]) == 1
    assert capsys.readouterr().err.startswith("error: tie levels: not run by signoff")


# -----------------------------------------------------------------------------
# The schematic at tt
# -----------------------------------------------------------------------------

def test_schematic_and_its_diode_connected_twin(tmp_path):
    typical = next(corner for corner in corners() if corner.name == "tt")
    faulty = tmp_path / "tie.cdl"
    text = (ROOT / "cells" / "tie.cdl").read_text()
    assert "XMP_HI HI LO VPWR" in text
    faulty.write_text("* deliberate test bug: MP_HI gated by HI, a diode-connected pfet\n"
                      + text.replace("XMP_HI HI LO VPWR", "XMP_HI HI HI VPWR"))

    drawn = tie.run(deck.own_setup(typical, {"tie": ROOT / "cells" / "tie.cdl"}), tmp_path / "good")
    diode = tie.run(deck.own_setup(typical, {"tie": faulty}), tmp_path / "bad")
    assert meets(drawn)
    assert diode["hi_pct"] < 90 and not meets(diode)
