# =============================================================================
# test_keeper.py  keeper bench on synthetic waves and switch stand-ins
# =============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ipctune.benches import deck, keeper
from ipctune.benches.deck import BenchError, Setup
from ipctune.tech import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "bench" / "keeper"
VDD = 1.8

# Synthetic runs keep the deck's timing with a round ramp.
PARAMS = {"ramp": 0.2e-9, "load": 8.75e-15, "t0": 2e-9, "period": 5e-9}
TIME = np.linspace(0, 12e-9, 12001)
BEGIN = (2.1e-9, 7.1e-9)
END = 12e-9
LAG = 0.1e-9

# Stand-in parts, as written in the case netlists: pull-up, pull-down, input
# and output of each cell
DRIVER_UP   = 20e3
DRIVER_DOWN = 10e3
PARTS = {"c2_1": (10e3, 20e3, 5e-15, 1.25e-15),
         "c2_2": (5e3, 10e3, 8e-15, 2.5e-15)}


def driver_input(shift=0.0):
    t0, ramp, period = PARAMS["t0"] + shift, PARAMS["ramp"], PARAMS["period"]
    points = [(0, VDD), (t0, VDD), (t0 + ramp, 0), (t0 + period, 0),
              (t0 + period + ramp, VDD), (END, VDD)]
    return np.interp(TIME, *zip(*points))


def output(high=1.0, low=0.0, rise_span=0.3e-9, fall_span=0.3e-9, start=0.0, extra=()):
    """Y rising LAG after the first input edge and falling LAG after the second."""
    rise_at, fall_at = BEGIN[0] + LAG, BEGIN[1] + LAG
    points = sorted([(0, start * VDD), (rise_at, start * VDD), (rise_at + rise_span, high * VDD),
                     (fall_at, high * VDD), (fall_at + fall_span, low * VDD), (END, low * VDD),
                     *((at, level * VDD) for at, level in extra)])
    return np.interp(TIME, *zip(*points))


def waves(y, a_shift=0.0, b_shift=0.0):
    return {"v(a_in)": driver_input(a_shift), "v(b_in)": driver_input(b_shift), "v(y)": y}


def measured(y, cell="c2_1", **options):
    return keeper.measure_keeper(cell, TIME, waves(y, **options), PARAMS, VDD)


def stand_in(cell="c2_1", netlist=None, driver="sky130_fd_sc_hd__inv_1.spice"):
    return Setup("stand-in, 1.8 V", VDD, ".param vdd=1.8\n.temp 25",
                 ((cell, CASES / (netlist or f"{cell}.spice")), (keeper.DRIVER, CASES / driver)))


# -----------------------------------------------------------------------------
# Measurement on synthetic waves
# -----------------------------------------------------------------------------

def test_clean_overwrite_flips_with_its_delays():
    result = measured(output())
    assert result.flips == 1
    assert result.rise.delay == pytest.approx(LAG + 0.15e-9, rel=1e-6)
    assert result.fall.delay == pytest.approx(LAG + 0.15e-9, rel=1e-6)
    figures = keeper.figures("c2_1", result)
    assert list(figures) == ["c2_1_flips", "c2_1_overwrite_rise_ps", "c2_1_overwrite_fall_ps"]
    assert figures["c2_1_overwrite_rise_ps"] == pytest.approx(250, rel=1e-6)


def test_figures_carry_the_cell_name():
    figures = keeper.figures("c2_2", measured(output(), cell="c2_2"))
    assert list(figures) == ["c2_2_flips", "c2_2_overwrite_rise_ps", "c2_2_overwrite_fall_ps"]


@pytest.mark.parametrize("high, flips", [(0.89, 0), (0.91, 1)])
def test_rise_must_reach_ninety_percent(high, flips):
    result = measured(output(high=high))
    assert result.flips == flips
    assert result.rise.reached == bool(flips)


@pytest.mark.parametrize("low, flips", [(0.11, 0), (0.09, 1)])
def test_fall_must_reach_ten_percent(low, flips):
    result = measured(output(low=low))
    assert result.flips == flips
    assert result.fall.reached == bool(flips)


@pytest.mark.parametrize("late, flips", [(10e-12, 0), (-10e-12, 1)])
def test_rise_must_reach_the_rail_inside_the_window(late, flips):
    span = (keeper.WINDOW - LAG + late) / 0.9
    result = measured(output(rise_span=span))
    assert result.flips == flips
    assert result.rise.reached == bool(flips)


@pytest.mark.parametrize("late, flips", [(10e-12, 0), (-10e-12, 1)])
def test_fall_must_reach_the_rail_inside_the_window(late, flips):
    span = (keeper.WINDOW - LAG + late) / 0.9
    result = measured(output(fall_span=span))
    assert result.flips == flips
    assert result.fall.reached == bool(flips)


@pytest.mark.parametrize("dip, flips", [(0.89, 0), (0.91, 1)])
def test_high_output_must_hold_until_the_next_edge(dip, flips):
    droop = ((5.0e-9, 1.0), (5.1e-9, dip), (5.2e-9, 1.0))
    result = measured(output(extra=droop))
    assert result.flips == flips
    assert result.rise.reached
    assert result.rise.held == bool(flips)


@pytest.mark.parametrize("bump, flips", [(0.11, 0), (0.09, 1)])
def test_low_output_must_hold_until_the_end_of_the_run(bump, flips):
    droop = ((11.0e-9, 0.0), (11.1e-9, bump), (11.2e-9, 0.0))
    result = measured(output(extra=droop))
    assert result.flips == flips
    assert result.fall.reached
    assert result.fall.held == bool(flips)


def test_failed_rise_alone_gives_no_flip():
    result = measured(output(high=0.8))
    assert (result.rise.flipped, result.fall.flipped, result.flips) == (False, True, 0)


def test_failed_fall_alone_gives_no_flip():
    result = measured(output(low=0.2))
    assert (result.rise.flipped, result.fall.flipped, result.flips) == (True, False, 0)


def test_missing_half_swing_leaves_the_delays_out():
    result = measured(output(high=0.4))
    assert result.rise.delay is None
    assert result.fall.delay is None
    assert result.fall.reached and not result.fall.flipped
    assert keeper.figures("c2_1", result) == {"c2_1_flips": 0}


@pytest.mark.parametrize("shift", [{"b_shift": 50e-12}, {"a_shift": 50e-12}], ids=["B later", "A later"])
def test_delay_starts_at_the_later_input(shift):
    result = measured(output(), **shift)
    assert result.rise.delay == pytest.approx(LAG + 0.15e-9 - 50e-12, rel=1e-6)


@pytest.mark.parametrize("cell", keeper.CELLS)
def test_high_start_is_a_bench_error(cell):
    with pytest.raises(BenchError, match=f"{cell} flips: Y is 1.8 V before the first edge"):
        measured(output(start=1.0), cell=cell)


def test_short_waveform_is_a_bench_error():
    short = TIME < 10e-9
    cut = {name: wave[short] for name, wave in waves(output()).items()}
    with pytest.raises(BenchError, match="c2_1 flips: time 1.2e-08 s outside the run"):
        keeper.measure_keeper("c2_1", TIME[short], cut, PARAMS, VDD)


def test_stuck_driver_input_is_a_bench_error():
    stuck = dict(waves(output()), **{"v(b_in)": np.full_like(TIME, VDD)})
    with pytest.raises(BenchError, match="c2_2 overwrite delay, rise: driver input"):
        keeper.measure_keeper("c2_2", TIME, stuck, PARAMS, VDD)


def test_window_past_the_next_edge_is_a_bench_error():
    params = dict(PARAMS, period=2e-9)
    with pytest.raises(BenchError, match="c2_1 flips: the 2 ns window of the rise runs past"):
        keeper.measure_keeper("c2_1", TIME, waves(output()), params, VDD)


# -----------------------------------------------------------------------------
# Stimulus and deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, load", [("c2_1", 8.75e-15), ("c2_2", 17.5e-15)])
def test_ramp_and_load_of_each_cell(cell, load):
    params = keeper.parameters(cell)
    assert params["ramp"] == pytest.approx(0.122474e-9 / 0.6)
    assert params["load"] == pytest.approx(load)


@pytest.mark.parametrize("cell", keeper.CELLS)
def test_deck_names_both_supplies_and_its_cell(cell):
    path = keeper.deck_path(cell)
    deck.require_sources(path, keeper.SUPPLIES, keeper.figure(cell))
    instances = [line.split() for line in path.read_text().splitlines() if line.startswith("XC2 ")]
    assert [line[-1] for line in instances] == [cell]
    assert f"wrdata {keeper.output_path(cell, '.').name} " in path.read_text()


def test_signoff_bench_lists_every_cell_and_the_driver():
    config = tomllib.loads((ROOT / "signoff" / "ipc.toml").read_text())
    bench, = [entry for entry in config["bench"] if entry["name"] == "keeper"]
    assert bench["cell"] == [*keeper.CELLS, keeper.DRIVER]


def test_cell_without_a_deck_fails():
    with pytest.raises(BenchError, match="c2r_1 flips: no keeper deck, only c2_1 c2_2"):
        keeper.parameters("c2r_1")


# -----------------------------------------------------------------------------
# Switch stand-ins in ngspice
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, load", [("c2_1", 8.75e-15), ("c2_2", 17.5e-15)])
def test_stand_in_delays_match_hand_calculation(tmp_path, cell, load):
    up, down, input_f, output_f = PARTS[cell]
    rise = math.log(2) * (DRIVER_UP * input_f + up * (output_f + load))
    fall = math.log(2) * (DRIVER_DOWN * input_f + down * (output_f + load))

    # An ideal switch acts from the time point before its threshold, so the
    # stand-ins need a far finer step than the extracted cells.
    figures = keeper.run(cell, stand_in(cell), tmp_path, params=keeper.parameters(cell) | {"step": 0.1e-12})
    assert figures[f"{cell}_flips"] == 1
    assert figures[f"{cell}_overwrite_rise_ps"] == pytest.approx(rise * 1e12, rel=0.02)
    assert figures[f"{cell}_overwrite_fall_ps"] == pytest.approx(fall * 1e12, rel=0.02)


@pytest.mark.parametrize("cell", keeper.CELLS)
def test_weak_pull_up_does_not_flip(tmp_path, cell):
    figures = keeper.run(cell, stand_in(cell, f"{cell}_weak_pull_up.spice"), tmp_path)
    assert figures[f"{cell}_flips"] == 0
    assert f"{cell}_overwrite_rise_ps" in figures


def signoff_run(tmp_path, monkeypatch, cells=("c2_1.spice", "c2_2.spice")):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((CASES / name).read_text()
                               for name in (*cells, "sky130_fd_sc_hd__inv_1.spice")))
    environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "", "SIGNOFF_DIR": tmp_path / "run"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    return keeper.main([])


def test_signoff_run_prints_the_figures_of_both_cells(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "c2_1_flips = 1"
    assert lines[3] == "c2_2_flips = 1"
    assert [line.split(" = ")[0] for line in lines] == [
        "c2_1_flips", "c2_1_overwrite_rise_ps", "c2_1_overwrite_fall_ps",
        "c2_2_flips", "c2_2_overwrite_rise_ps", "c2_2_overwrite_fall_ps"]
    assert (tmp_path / "run" / "c2_1" / "keeper_c2_1.txt").is_file()
    assert (tmp_path / "run" / "c2_2" / "keeper_c2_2.txt").is_file()


def test_signoff_run_without_c2_2_fails(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, cells=("c2_1.spice",)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: c2_2 flips: no .subckt c2_2 in ")


# -----------------------------------------------------------------------------
# Errors
# -----------------------------------------------------------------------------

def test_missing_cell_netlist(tmp_path):
    with pytest.raises(BenchError, match="c2_1 flips: c2_1 netlist .*absent.spice not found"):
        keeper.run("c2_1", stand_in(netlist="absent.spice"), tmp_path)


def test_missing_driver_netlist(tmp_path):
    with pytest.raises(BenchError, match="c2_2 flips: sky130_fd_sc_hd__inv_1 netlist .*absent.spice not found"):
        keeper.run("c2_2", stand_in("c2_2", driver="absent.spice"), tmp_path)


def test_run_of_another_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="c2_2 flips: no c2_2 netlist in the run stand-in"):
        keeper.run("c2_2", stand_in("c2_1"), tmp_path)


def test_garbled_waveform_file():
    with pytest.raises(BenchError, match="c2_1 flips: garbled.txt"):
        keeper.measure_run("c2_1", CASES / "garbled.txt", PARAMS, VDD)


def test_missing_waveform_file(tmp_path):
    with pytest.raises(BenchError, match="c2_2 flips: keeper_c2_2.txt: no waveform written"):
        keeper.measure_run("c2_2", keeper.output_path("c2_2", tmp_path), PARAMS, VDD)


def test_renamed_supply_source(tmp_path):
    with pytest.raises(BenchError, match="c2_1 flips: no supply source VC2 in .*supply_renamed.sp"):
        keeper.run("c2_1", stand_in(), tmp_path, deck=CASES / "supply_renamed.sp")
    assert not (tmp_path / "supply_renamed.sp").exists()


def test_missing_signoff_variable():
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_CORNER": "tt"}
    with pytest.raises(BenchError, match="c2_1 flips: not run by signoff: SIGNOFF_DIR not set"):
        deck.signoff_setup(["c2_1", keeper.DRIVER], keeper.figure("c2_1"), environment)


def test_main_reports_a_missing_signoff_variable(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert keeper.main([]) == 1
    assert capsys.readouterr().err.startswith("error: c2_1 flips: not run by signoff")
