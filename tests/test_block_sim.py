# =============================================================================
# test_block_sim.py  pipe4_arb2 at gate level, clean and with planted bugs
# =============================================================================

import re
from pathlib import Path

import pytest
from conftest import patched_copy

from ipctune.block import sim
from ipctune.block.sim import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "block" / "sim"
GOOD = (CASES / "seed_1.txt").read_text()


def run_netlist(case: str, folder: Path) -> list[sim.Run]:
    return sim.run(netlist=patched_copy(sim.NETLIST, CASES / f"{case}.patch", folder))


def run_mutex(case: str, folder: Path) -> list[sim.Run]:
    copy = patched_copy(sim.MODELS["mutex_1"], CASES / f"{case}.patch", folder)
    return sim.run(models={**sim.MODELS, "mutex_1": copy})


@pytest.fixture(scope="module")
def runs():
    return sim.run()


# -----------------------------------------------------------------------------
# Netlist as built
# -----------------------------------------------------------------------------

def test_every_seed_passes(runs):
    assert [run.seed for run in runs] == list(sim.SEEDS)
    assert {run.seed: run.failed for run in runs if not run.passed} == {}


def test_seeds_cover_every_power_up_state(runs):
    deposits = [run.check("deposit").fields for run in runs]
    assert {fields["stages"] for fields in deposits} == {f"{state:04b}" for state in range(16)}
    assert {fields["joins"] for fields in deposits} == {f"{state:03b}" for state in range(8)}
    assert {fields["mutex"] for fields in deposits} == {"none", "g1", "g2"}


def test_only_an_empty_pipeline_without_a_grant_sends_no_token(runs):
    for run in runs:
        deposit = run.check("deposit").fields
        empty = deposit["stages"] == "0000" and deposit["mutex"] != "g1"
        assert (run.tokens == 0) == empty, (run.seed, deposit, run.tokens)


def test_every_consumer_takes_every_token(runs):
    for run in runs:
        tokens = run.check("order").fields["tokens"]
        assert run.check("fork").fields["consumers"] == ",".join([tokens] * 4), run.seed


def test_identification_reads_01(runs):
    assert {run.check("id").fields["value"] for run in runs} == {"01"}


def test_lone_handshake_shows_the_specify_delays(runs):
    expected = {"grant_ps": str(sim.delay_ps(sim.MODELS, sim.GRANT_PATH)),
                "stage_ps": str(sim.delay_ps(sim.MODELS, sim.STAGE_PATH))}
    assert all(int(value) > 0 for value in expected.values())
    for run in runs:
        assert run.check("specify").fields == expected


def test_without_specify_the_delays_check_fails(monkeypatch):
    monkeypatch.setattr(sim, "FLAGS", ())
    results = sim.run(seeds=sim.SEEDS[:2])
    for result in results:
        fields = result.check("specify").fields
        assert "specify" in result.failed
        assert (fields["grant_ps"], fields["stage_ps"]) == ("0", "0")


# Client 1 wins both ties of the model, whichever request is assigned first,
# and client 2 the round that it leads.
def test_ties_go_to_client_1_in_both_statement_orders(runs):
    assert {run.check("tie").fields["winners"] for run in runs} == {"1,1,2"}


def test_mutex_that_gives_ties_to_client_2_passes(tmp_path):
    results = run_mutex("mutex_1_tie_to_client_2", tmp_path)
    assert {result.seed: result.failed for result in results if not result.passed} == {}
    assert {result.check("tie").fields["winners"] for result in results} == {"2,2,2"}


# -----------------------------------------------------------------------------
# Planted bugs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("run, case, check", [
    (run_mutex,   "mutex_1_both_granted",     "exclusion"),
    (run_netlist, "side_req_unconnected",     "served"),
    (run_netlist, "stage2_ack_not_inverted",  "progress"),
    (run_netlist, "stage1_ungranted",         "in_ack"),
    (run_netlist, "join23_ignores_consumer3", "fork"),
    (run_netlist, "id_bits_swapped",          "id"),
    (run_netlist, "id_bit_unconnected",       "id"),
])
def test_planted_bug_fails_every_seed(tmp_path, run, case, check):
    results = run(case, tmp_path)
    assert [result.seed for result in results if check not in result.failed] == []


@pytest.mark.parametrize("case, value", [("id_bits_swapped", "10"), ("id_bit_unconnected", "z1")])
def test_wrong_identification_shows_in_the_id_line(tmp_path, case, value):
    results = run_netlist(case, tmp_path)
    assert {result.check("id").fields["value"] for result in results} == {value}


def test_both_grants_show_in_the_tie_line(tmp_path):
    results = run_mutex("mutex_1_both_granted", tmp_path)
    assert {result.check("tie").fields["winners"] for result in results} == {"3,3,2"}


# -----------------------------------------------------------------------------
# Errors
# -----------------------------------------------------------------------------

def test_missing_testbench_is_named(tmp_path):
    absent = tmp_path / "pipe4_arb2_tb.v"
    with pytest.raises(SimulationError, match=re.escape(str(absent))):
        sim.run(bench=absent)


def test_compile_error_names_the_netlist(tmp_path):
    with pytest.raises(SimulationError, match=re.escape(str(tmp_path / "pipe4_arb2.v"))):
        run_netlist("netlist_syntax_error", tmp_path)


def test_vvp_error_names_the_seed(tmp_path):
    with pytest.raises(SimulationError, match="^seed 7: vvp exited"):
        sim.run_seed(tmp_path / "absent.vvp", 7, 413, 238)


def test_missing_simulator_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SimulationError, match="iverilog not found"):
        sim.run(seeds=(1,))


def test_good_output_parses():
    run = sim.parse(GOOD, 1)
    assert run.passed
    assert run.tokens == 1
    assert [check.name for check in run.checks] == list(sim.CHECKS)


@pytest.mark.parametrize("text, message", [
    ("",                                    r"after 0 lines, without the deposit line"),
    ("\n".join(GOOD.splitlines()[:-1]),     r"after 11 lines, without the end line"),
    (GOOD + "VCD info: dumpfile opened\n",  r"line 13: unexpected 'VCD info"),
])
def test_short_or_long_output_raises_with_the_seed(text, message):
    with pytest.raises(SimulationError, match=f"^seed 1[,:] .*{message}"):
        sim.parse(text, 1)


@pytest.mark.parametrize("pattern, new, message", [
    ("order seed=1 pass",         "order seed=1 p4ss",  "line 6: expected the order line"),
    (r"grants=\d+",               "grants=1l",          "line 6: grants=1l in the order line"),
    ("in_ack seed=1",             "in_ack seed=2",      "line 5: the in_ack line is of seed 2"),
    ("exclusion seed=1 pass\n",   "",                   "line 4: expected the exclusion line"),
    (r" side=\d+",                "",                   "line 6: the order line has fields"),
    (r"consumers=(\d+,){3}\d+",  "consumers=1,2,3",    "line 7: consumers=1,2,3 in the fork line"),
    ("value=01",                  "value=1",            "line 11: value=1 in the id line"),
    ("progress seed=1 pass",      "progress seed=1 fail",
                                                        "line 9: the progress line has fields"),
    ("progress seed=1 pass",      "progress seed=1 fail at=9.000",
                                                        "the end line says pass"),
])
def test_garbled_output_raises_with_the_seed(pattern, new, message):
    garbled, count = re.subn(pattern, new, GOOD)
    assert count == 1, pattern
    with pytest.raises(SimulationError, match=f"^seed 1[,:] {re.escape(message)}"):
        sim.parse(garbled, 1)


def test_command_line_prints_a_line_a_seed(capsys):
    assert sim.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(sim.SEEDS) + 1
    assert lines[0].startswith("seed 1 ") and lines[0].endswith("pass")
    assert lines[-1] == f"PASS: {len(sim.SEEDS)} seeds"


def test_command_line_fails_on_a_failing_seed(monkeypatch, capsys):
    monkeypatch.setattr(sim, "FLAGS", ())
    assert sim.main([]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert all(re.search(r"fail in .*\bspecify\b", line) for line in lines[:-1])
    assert lines[-1].startswith(f"FAIL: {len(sim.SEEDS)} of {len(sim.SEEDS)} seeds")
