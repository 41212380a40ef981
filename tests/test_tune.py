# =============================================================================
# test_tune.py  tuner evaluations, cache, width groups and report
# =============================================================================

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from ipctune.benches import cost
from ipctune.benches import tune as tune_bench
from ipctune.benches.deck import BenchError
from ipctune.benches.cost import Terms
from ipctune.cdl import read_cdl
from ipctune.layout import GenerateError
from ipctune.tech import ROOT
from ipctune.tune import evaluate, report, search, sweep, tuner
from ipctune.tune.evaluate import Bound, Check, Evaluation, TuneError
from ipctune.views import build_cell

TOOLS = {"signoff": "signoff 1", "magic": "8.3", "ngspice": "ngspice-45"}
C2_START = {"n": 0.42, "p": 0.84, "xn": 0.42, "xp": 0.84}
PAIR_START = {"n": 0.42, "p": 0.84}


def start_widths(cell):
    return evaluate.group_widths(cell, ROOT / evaluate.START / f"{cell}.cdl")


@pytest.fixture
def project(tmp_path):
    """A copy of every input of an evaluation, with stand-in kit netlists."""
    root = tmp_path / "project"
    shutil.copytree(ROOT / "ipctune", root / "ipctune", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("benches", "tech", "signoff", "tune"):
        shutil.copytree(ROOT / folder, root / folder)
    kit = {}
    for name in evaluate.KIT:
        kit[name] = tmp_path / "kit" / f"{name}.spice"
        kit[name].parent.mkdir(exist_ok=True)
        kit[name].write_text(f".subckt {name} A Y\n.ends\n")
    return root, kit


def key(root, kit, text="* candidate\n", tools=TOOLS):
    return evaluate.cache_key(text, root, kit, tools)


# -----------------------------------------------------------------------------
# Cache key
# -----------------------------------------------------------------------------

def test_unchanged_inputs_give_the_same_key(project):
    root, kit = project
    assert key(root, kit) == key(root, kit)


def test_one_byte_of_layout_misses_the_cache(project):
    root, kit = project
    before = key(root, kit)
    layout = root / "ipctune" / "layout.py"
    data = bytearray(layout.read_bytes())
    data[-2] ^= 1
    layout.write_bytes(bytes(data))
    assert key(root, kit) != before


def test_parasitics_entry_misses_the_cache(project):
    root, kit = project
    before = key(root, kit)
    config = root / "signoff" / "ipc.toml"
    text = config.read_text()
    entry = '[[cell]]\nname = "c2_1"\nparasitics = "rc"'
    assert entry in text
    config.write_text(text.replace(entry, entry[:-4] + '"c"'))
    assert evaluate.parasitics("c2_1", root) == "c"
    assert key(root, kit) != before


@pytest.mark.parametrize("change", ["candidate", "kit", "tools", "deck", "limits"])
def test_every_other_input_misses_the_cache(project, change):
    root, kit = project
    before = key(root, kit)
    text, tools = "* candidate\n", dict(TOOLS)
    if change == "candidate":
        text = "* candidate \n"
    elif change == "kit":
        kit[evaluate.DRIVER].write_text(kit[evaluate.DRIVER].read_text() + "*\n")
    elif change == "tools":
        tools["magic"] = "8.4"
    elif change == "deck":
        deck = root / "benches" / "keeper_c2_2.sp"
        deck.write_text(deck.read_text() + "*\n")
    else:
        (root / "signoff" / "ipc.limits.toml").write_text(
            (root / "signoff" / "ipc.limits.toml").read_text() + "\n")
    assert key(root, kit, text, tools) != before


def test_missing_kit_netlist_fails(project):
    root, kit = project
    kit[evaluate.NAND2].unlink()
    with pytest.raises(TuneError, match="nand2_1"):
        key(root, kit)


# -----------------------------------------------------------------------------
# Cache entries
# -----------------------------------------------------------------------------

def evaluation(cell="c2_1", widths=C2_START, delay=100e-12, energy=20e-15, checks=()):
    name = evaluate.candidate_name(cell, widths)
    return Evaluation(cell, name, tuple(widths.items()), delay, energy, 9, tuple(checks), None, 1.0)


def entry_of(root, kit, cell="c2_1", widths=C2_START):
    name = evaluate.candidate_name(cell, widths)
    text = evaluate.candidate_cdl(cell, name, widths, root)
    found = key(root, kit, text)
    return root / evaluate.BUILD / "cache" / f"{found}.json", found


def test_cached_evaluation_is_reused(project, monkeypatch):
    root, kit = project
    path, found = entry_of(root, kit)
    path.parent.mkdir(parents=True)
    bound = Bound("c2_energy_ratio", "handshake", "c2_energy_ratio", "ss", 1.6, 1.0, "max")
    path.write_text(evaluate.to_json(evaluation(checks=[Check(bound, 1.07)]), found))
    monkeypatch.setattr(evaluate, "draw_and_extract", lambda *args: pytest.fail("drawn again"))
    context = evaluate.Context(root, kit, TOOLS)
    result = evaluate.measure("c2_1", C2_START, context, root / "runs")
    assert result.cached and result.delay == 100e-12
    assert not result.feasible and result.worst.bound == bound


@pytest.mark.parametrize("text", ["{", '{"key": "other"}', "[]"])
def test_garbled_cache_entry_fails_naming_the_cell(project, text):
    root, kit = project
    path, _ = entry_of(root, kit)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(TuneError, match="c2_1: cache entry .* garbled"):
        evaluate.measure("c2_1", C2_START, evaluate.Context(root, kit, TOOLS), root / "runs")


def test_cache_entry_with_a_wrong_type_fails(project):
    root, kit = project
    path, found = entry_of(root, kit)
    path.parent.mkdir(parents=True)
    path.write_text(evaluate.to_json(evaluation(), found).replace('"sites": 9', '"sites": "nine"'))
    with pytest.raises(TuneError, match="garbled"):
        evaluate.measure("c2_1", C2_START, evaluate.Context(root, kit, TOOLS), root / "runs")


def test_cache_round_trip():
    bound = Bound("mutex_exclusion", "mutex", "both_granted", "tt", 1.8, 0.0, "max")
    original = evaluation("mutex_1", {"n": 0.42, "p": 0.84}, checks=[Check(bound, 0.0)])
    again = evaluate.from_json(evaluate.to_json(original, "k"), "mutex_1", "k", Path("entry"))
    assert again.checks == original.checks and again.widths == original.widths
    assert again.cached


# -----------------------------------------------------------------------------
# Failures named by cell
# -----------------------------------------------------------------------------

def test_missing_bench_figure_fails_naming_the_cell(project, monkeypatch, tmp_path):
    root, kit = project
    drawn = evaluate.Drawn("c2_1_x", tmp_path / "c2_1.spice", tmp_path / "c2_1.lef")
    monkeypatch.setattr(evaluate, "draw_and_extract", lambda *args: drawn)
    monkeypatch.setattr(evaluate.cost, "run", lambda *args, **kw: Terms(1e-10, 2e-14, ()))
    monkeypatch.setattr(evaluate.cost, "sites", lambda *args: 9)
    monkeypatch.setattr(evaluate, "run_bench", lambda *args: {"c2_delay_ratio": 0.8})
    with pytest.raises(TuneError, match="c2_1: bench handshake at tt, 1.8 V printed no c2_energy_ratio"):
        evaluate.measure("c2_1", C2_START, evaluate.Context(root, kit, TOOLS), tmp_path / "runs")


def test_refused_candidate_fails_naming_the_cell(tmp_path):
    # n = 0.44 um beside pfets of 0.84 um breaks the 1.275 um cap.
    widths = C2_START | {"n": 0.44}
    name = evaluate.candidate_name("c2_1", widths)
    text = evaluate.candidate_cdl("c2_1", name, widths)
    with pytest.raises(TuneError, match="c2_1: the generator refused c2_1_n044"):
        evaluate.draw_and_extract("c2_1", name, text, tmp_path / "run")


def test_unknown_cell_fails():
    with pytest.raises(TuneError, match="nokit_1"):
        evaluate.bounds("nokit_1")


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "ipc.limits.toml"
    limits.write_text("[[corner]\n")
    with pytest.raises(TuneError, match="c2_1: cannot read the limits"):
        evaluate.bounds("c2_1", limits=limits)


def test_limits_without_a_binding_row_fail(tmp_path):
    limits = tmp_path / "ipc.limits.toml"
    text = (ROOT / evaluate.LIMITS).read_text()
    limits.write_text(text.replace('figure  = "keeper.c2_1_flips"', 'figure  = "keeper.other"')
                      .replace('figure = "keeper.c2_1_flips"', 'figure = "keeper.other"'))
    with pytest.raises(TuneError, match="c2_1: no binding row of bench keeper"):
        evaluate.bounds("c2_1", limits=limits)


def test_limits_without_a_c2_2_keeper_row_fail(tmp_path):
    limits = tmp_path / "ipc.limits.toml"
    text = (ROOT / evaluate.LIMITS).read_text()
    assert text.count('"keeper.c2_2_flips"') == 2
    limits.write_text(text.replace('"keeper.c2_2_flips"', '"keeper.other"'))
    with pytest.raises(TuneError, match="c2_2: no binding row of bench keeper"):
        evaluate.bounds("c2_2", limits=limits)
    assert evaluate.bounds("c2_1", limits=limits)


# -----------------------------------------------------------------------------
# Binding rows
# -----------------------------------------------------------------------------

def test_c2_1_binds_handshake_and_keeper_at_both_corners():
    found = {(bound.row, bound.corner, bound.vdd) for bound in evaluate.bounds("c2_1")}
    assert found == {("c2_delay_ratio", "tt", 1.8), ("c2_delay_ratio", "ss", 1.6),
                     ("c2_energy_ratio", "tt", 1.8), ("c2_energy_ratio", "ss", 1.6),
                     ("c2_1_keeper_flips", "tt", 1.44), ("c2_1_keeper_flips", "ss", 1.44)}
    assert evaluate.bounds("inv_1") == []


def test_c2_2_binds_its_own_keeper_row_at_both_corners():
    found = {(bound.row, bound.bench, bound.quantity, bound.corner, bound.vdd)
             for bound in evaluate.bounds("c2_2")}
    assert found == {("c2_2_keeper_flips", "keeper", "c2_2_flips", "tt", 1.44),
                     ("c2_2_keeper_flips", "keeper", "c2_2_flips", "ss", 1.44)}


def test_mismatch_rows_are_left_to_sign_off():
    data = tomllib.loads((ROOT / evaluate.LIMITS).read_text())
    sampled = {entry["name"] for entry in data["spec"] if entry.get("samples")}
    assert {"c2_1_keeper_flips_mismatch", "c2_2_keeper_flips_mismatch"} <= sampled
    bound = {check.row for cell in evaluate.BINDING for check in evaluate.bounds(cell)}
    assert not bound & sampled


@pytest.mark.parametrize("cell", ["inv_4", "buf_2"])
def test_drive_cells_have_no_binding_row(cell):
    assert evaluate.bounds(cell) == []
    assert {bound.row for bound in evaluate.bounds("mutex_1")} == {
        "mutex_tau_ratio", "mutex_fit_error", "mutex_exclusion", "mutex_glitch"}


@pytest.mark.parametrize("sense, limit, value, excess", [
    ("max", 1.0, 1.01, 0.01), ("max", 1.0, 0.99, -0.01),
    ("min", 1.0, 0.0, 1.0), ("min", 1.0, 1.0, 0.0),
    ("max", 0.0, 1.0, 1.0), ("max", 0.0, 0.0, 0.0),
])
def test_excess_just_inside_and_past_each_limit(sense, limit, value, excess):
    bound = Bound("row", "bench", "figure", "tt", 1.8, limit, sense)
    assert bound.excess(value) == pytest.approx(excess)


@pytest.mark.parametrize("values", [(1.02, 1.05), (1.05, 1.02)])
def test_worst_check_in_both_orders(values):
    bounds = [Bound(f"row{index}", "bench", "figure", "tt", 1.8, 1.0, "max") for index in range(2)]
    found = evaluation(checks=[Check(bound, value) for bound, value in zip(bounds, values)])
    assert found.worst.value == 1.05
    assert not found.feasible


def test_cost_is_the_product_of_three_ratios():
    start = evaluation()
    other = Evaluation("c2_1", "x", (), 90e-12, 22e-15, 10)
    assert other.cost(start) == pytest.approx(0.9 * 1.1 * 10 / 9)


# -----------------------------------------------------------------------------
# Width groups
# -----------------------------------------------------------------------------

def test_group_move_is_accepted(tmp_path):
    widths = C2_START | {"p": 0.60}
    name = evaluate.candidate_name("c2_1", widths)
    path = tmp_path / f"{name}.cdl"
    path.write_text(evaluate.candidate_cdl("c2_1", name, widths))
    moved = {device.name: device.w for device in read_cdl(path).devices}
    assert all(moved[device] == 0.60 for device in ("MP_A", "MP_B", "MP_YH", "MP_A2", "MP_B2"))
    build_cell(name, path, tmp_path, base="c2_1")
    assert evaluate.group_widths("c2_1", path) == widths


def test_single_device_move_is_refused(tmp_path):
    source = (ROOT / "cells" / "c2_1.cdl").read_text()
    line = next(line for line in source.splitlines() if line.startswith("XMP_A "))
    path = tmp_path / "c2_1.cdl"
    moved = re.sub(r"w=\S+", "w=0.60", line)
    assert moved != line
    path.write_text(source.replace(line, moved))
    with pytest.raises(TuneError, match="group p .* does not hold one width"):
        evaluate.group_widths("c2_1", path)
    with pytest.raises(GenerateError, match="keeps one width"):
        build_cell("c2_1", path, tmp_path, base="c2_1")
    with pytest.raises(TuneError, match="its groups are"):
        evaluate.device_widths("c2_1", {"MP_A": 0.60})


# -----------------------------------------------------------------------------
# Tuner driver
# -----------------------------------------------------------------------------

def test_c2_1_space_holds_the_start_and_the_cap():
    space = tuner.space_of("c2_1")
    assert space.groups == ("n", "p", "xn", "xp")
    assert space.cap == 127
    assert space.holds((42, 84, 42, 84)) and not space.holds((44, 84, 42, 84))


def test_c2_2_space_holds_its_start_under_a_cap():
    space = tuner.space_of("c2_2")
    assert space.groups == ("n", "p", "xn", "xp")
    assert space.kinds == ("nfet", "pfet", "nfet", "pfet")
    assert space.cap is not None
    start = start_widths("c2_2")
    assert space.holds(tuple(tuner.units(start[name]) for name in space.groups))


@pytest.mark.parametrize("cell", ["inv_4", "buf_2"])
def test_drive_cell_space_holds_the_rule_of_thumb_start(cell):
    space = tuner.space_of(cell)
    assert space.cap is None
    start = start_widths(cell)
    assert set(start.values()) == {0.42, 0.84}
    point = tuple(tuner.units(start[name]) for name in space.groups)
    assert [width == 42 for width in point] == [kind == "nfet" for kind in space.kinds]
    assert space.holds(point)
    assert not space.holds(tuple(width - 1 if width == 42 else width for width in point))


def test_every_tunable_cell_has_a_cost_deck_and_a_budget():
    assert set(evaluate.BINDING) == set(cost.CELLS) == set(search.BUDGETS)
    for cell in evaluate.BINDING:
        assert cost.deck_path(cell).is_file()


def test_outcome_names_the_failing_row():
    bound = Bound("c2_energy_ratio", "handshake", "c2_energy_ratio", "ss", 1.6, 1.0, "max")
    start = evaluation(checks=[Check(bound, 1.076)])
    found = tuner.outcome(start, start)
    assert found.cost == 1.0 and not found.feasible
    assert "c2_energy_ratio at ss, 1.6 V" in found.failing


def tuned(cell, widths, chosen_widths, cost_ratio, converged=True, clipped=0.43):
    start = evaluation(cell, widths)
    chosen = evaluation(cell, chosen_widths, delay=100e-12 * cost_ratio)
    result = search.Result((0,), (1,), True, converged, 12, 40, "stop")
    gap = sweep.Gap(1.0, cost_ratio, cost_ratio - 0.001)
    swept = sweep.Result((sweep.Line("n", (0.42, 0.43), clipped),), (), gap)
    return tuner.Tuned(cell, start, chosen, result, swept, {(0,): start, (1,): chosen}, 10.0, 5.0)


def test_report_lists_tuned_misses_and_undrawn_cells():
    results = [tuned("c2_1", C2_START, C2_START | {"p": 0.52}, 0.97, converged=False)]
    text = report.render(results, "abc1234", 6)
    assert "abc1234" in text and "did not converge" in text
    for cell in ("tap", "fill", "tie"):
        assert f"| {cell} | miss of the tuner" in text
    assert "| inv_4 | not tuned in this run |" in text
    assert "| c2r_1 | not drawn yet |" in text
    assert "n clipped to 0.43 um by the 1.275 um nfet-plus-pfet cap" in text
    csv = report.chosen_csv(results)
    assert "c2_1,c2_1_n042_p084_xn042_xp084,c2_1_n042_p052_xn042_xp084,0.970000" in csv


def test_report_gives_every_tuned_cell_its_load_and_both_costs():
    buffer = start_widths("buf_2")
    results = [tuned("inv_4", PAIR_START, PAIR_START | {"n": 0.50}, 0.95, clipped=None),
               tuned("buf_2", buffer, buffer, 1.0, clipped=None),
               tuned("c2_2", C2_START, C2_START | {"p": 0.60}, 0.98)]
    text = report.render(results, "abc1234", 2)
    assert "| inv_4 | 35 | 100.00 | 20.000 | 95.00 | 20.000 | 1.0000 | 0.9500 |" in text
    assert "| buf_2 | 17.5 | 100.00 | 20.000 | 100.00 | 20.000 | 1.0000 | 1.0000 |" in text
    assert "| c2_2 | 17.5 | 100.00 | 20.000 | 98.00 | 20.000 | 1.0000 | 0.9800 |" in text
    assert "| inv_1 | not tuned in this run |" in text
    rows = report.chosen_csv(results).splitlines()[2:]
    assert [row.split(",")[0] for row in rows] == ["inv_4", "buf_2", "c2_2"]


# -----------------------------------------------------------------------------
# Tune bench inputs
# -----------------------------------------------------------------------------

def test_tuner_costs_read_and_refuse(tmp_path):
    path = tmp_path / "chosen.csv"
    path.write_text(report.chosen_csv([tuned("c2_1", C2_START, C2_START, 1.0)]))
    assert tune_bench.tuner_costs(path)["c2_1"] == ("c2_1_n042_p084_xn042_xp084", 1.0)
    path.write_text(path.read_text().replace("1.000000", "one"))
    with pytest.raises(BenchError, match="not a number"):
        tune_bench.tuner_costs(path)
    path.write_text("cell,other\n")
    with pytest.raises(BenchError, match="columns"):
        tune_bench.tuner_costs(path)
    with pytest.raises(BenchError):
        tune_bench.tuner_costs(tmp_path / "absent.csv")


def test_committed_cell_must_be_the_start_with_widths_changed(project):
    root, _ = project
    shutil.copytree(ROOT / "cells", root / "cells")
    assert tune_bench.committed("inv_1", root)[0] == {"n": 0.42, "p": 0.84}
    cdl = root / "cells" / "inv_1.cdl"
    cdl.write_text(cdl.read_text().replace(".ENDS", "* note\n.ENDS"))
    with pytest.raises(BenchError, match="more than widths"):
        tune_bench.committed("inv_1", root)


def test_split_takes_each_subcircuit_and_refuses_a_missing_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt inv_1 A Y VGND VPWR\nX0 Y A VGND VGND n\n.ends inv_1\n\n"
                       ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n"
                       ".ends sky130_fd_sc_hd__inv_1\n")
    found = tune_bench.split(netlist, ["inv_1", "sky130_fd_sc_hd__inv_1"], tmp_path / "split")
    text = found["inv_1"].read_text()
    assert text.startswith(".subckt inv_1 ") and text.rstrip().endswith(".ends inv_1")
    assert "sky130" not in text
    with pytest.raises(BenchError, match="no .subckt c2_1"):
        tune_bench.split(netlist, ["c2_1"], tmp_path / "split")


@pytest.mark.parametrize("off, fails", [(0.0005, False), (0.0011, True), (-0.0011, True)])
def test_cost_bench_must_agree_with_the_handshake_bench(project, monkeypatch, tmp_path, off, fails):
    root, kit = project
    drawn = evaluate.Drawn("c2_1_x", tmp_path / "c2_1.spice", tmp_path / "c2_1.lef")
    monkeypatch.setattr(evaluate, "draw_and_extract", lambda *args: drawn)
    monkeypatch.setattr(evaluate.cost, "run", lambda *args, **kw: Terms(300e-12, 100e-15, ()))
    monkeypatch.setattr(evaluate.cost, "sites", lambda *args: 9)
    figures = {"c2_delay_ratio": 0.8, "c2_energy_ratio": 0.97, "c2_1_flips": 1,
               "c2_delay_ps": 300 * (1 + off), "c2_energy_fj": 100.0}
    monkeypatch.setattr(evaluate, "run_bench", lambda *args: figures)
    context = evaluate.Context(root, kit, TOOLS)
    if fails:
        with pytest.raises(TuneError, match="c2_1: .* differ by 0.1"):
            evaluate.measure("c2_1", C2_START, context, tmp_path / "runs")
    else:
        found = evaluate.measure("c2_1", C2_START, context, tmp_path / "runs")
        assert found.agreement == pytest.approx(abs(1 / (1 + off) - 1) * 100)
        assert found.feasible


# -----------------------------------------------------------------------------
# Drive cells and c2_2 in an evaluation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, load", [("inv_1", 8.75e-15), ("inv_4", 35e-15), ("buf_2", 17.5e-15),
                                        ("c2_1", 8.75e-15), ("c2_2", 17.5e-15)])
def test_tuner_costs_each_cell_on_its_own_load(tmp_path, monkeypatch, cell, load):
    netlist, driver = tmp_path / f"{cell}.spice", tmp_path / "driver.spice"
    netlist.write_text(f".subckt {cell} A Y VGND VPWR\n.ends\n")
    driver.write_text(f".subckt {evaluate.DRIVER} A VGND VNB VPB VPWR Y\n.ends\n")
    seen = {}

    def simulate(deck, setup, params, folder, what):
        seen.update(params, deck=Path(deck).name)
        raise BenchError(f"{what}: stopped before ngspice")

    monkeypatch.setattr(cost, "simulate", simulate)
    with pytest.raises(TuneError, match=f"{cell}: {cell}_x: {cell} cost: stopped"):
        evaluate.cost_terms(cell, netlist, driver, tmp_path / "x.lef", f"{cell}_x", tmp_path / "run")
    assert seen["deck"] == f"cost_{cell}.sp"
    assert seen["load"] == pytest.approx(load)


def measure_c2_2(project, monkeypatch, folder, flips):
    """An evaluation of c2_2's start whose keeper bench prints `flips` by corner."""
    root, kit = project
    drawn = evaluate.Drawn("c2_2_x", folder / "c2_2.spice", folder / "c2_2.lef")
    monkeypatch.setattr(evaluate, "draw_and_extract", lambda *args: drawn)
    monkeypatch.setattr(evaluate.cost, "run", lambda *args, **kw: Terms(250e-12, 120e-15, ()))
    monkeypatch.setattr(evaluate.cost, "sites", lambda *args: 10)
    calls = []

    def run(cell, setup, run_folder):
        corner = setup.name.split(",")[0]
        calls.append((cell, corner, setup.vdd, tuple(name for name, _ in setup.netlists)))
        figures = {"c2_1_flips": 1}
        if corner in flips:
            figures[f"{cell}_flips"] = flips[corner]
        return figures

    monkeypatch.setattr(evaluate.keeper, "run", run)
    context = evaluate.Context(root, kit, TOOLS)
    return evaluate.measure("c2_2", C2_START, context, folder / "runs"), calls


def test_c2_2_is_judged_on_its_own_keeper_figure(project, monkeypatch, tmp_path):
    found, calls = measure_c2_2(project, monkeypatch, tmp_path, {"tt": 1, "ss": 1})
    assert found.feasible and found.agreement is None
    assert (found.delay, found.energy, found.sites) == (250e-12, 120e-15, 10)
    assert calls == [("c2_2", "tt", 1.44, ("c2_2", evaluate.DRIVER)),
                     ("c2_2", "ss", 1.44, ("c2_2", evaluate.DRIVER))]


@pytest.mark.parametrize("flips, corner", [({"tt": 1, "ss": 0}, "ss"), ({"tt": 0, "ss": 1}, "tt")])
def test_c2_2_that_keeps_its_state_is_infeasible(project, monkeypatch, tmp_path, flips, corner):
    found, _ = measure_c2_2(project, monkeypatch, tmp_path, flips)
    assert not found.feasible
    assert found.worst.bound.where == f"c2_2_keeper_flips at {corner}, 1.44 V"


def test_c2_2_keeper_without_its_figure_fails(project, monkeypatch, tmp_path):
    with pytest.raises(TuneError, match="c2_2: bench keeper at tt, 1.44 V printed no c2_2_flips"):
        measure_c2_2(project, monkeypatch, tmp_path, {})


def test_tune_bench_covers_every_cell_with_a_cost_bench():
    config = tomllib.loads((ROOT / "signoff" / "ipc.toml").read_text())
    bench, = [entry for entry in config["bench"] if entry["name"] == "tune"]
    assert bench["cell"] == [*cost.CELLS, cost.DRIVER]
