# =============================================================================
# test_cdl.py  CDL reader, model bins and switch-level checks
# =============================================================================

from itertools import product
from pathlib import Path

import pytest

from ipctune.cdl import CdlError, check_size, model_bins, read_cdl, widths
from ipctune.switch import FUNCTIONS, SwitchError, check_cell, passes, settle

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS = REPOSITORY / "cells"
CASES = Path(__file__).resolve().parent / "cases" / "cdl"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
FIRST_CELLS = {"inv_1", "c2_1", "mutex_1", "tap", "fill"}
DRIVE_CELLS = {"inv_4", "buf_2", "tie", "c2_2"}


# -----------------------------------------------------------------------------
# Committed cells
# -----------------------------------------------------------------------------

def test_committed_cells_present():
    names = {path.stem for path in CELLS.glob("*.cdl")}
    assert FIRST_CELLS | DRIVE_CELLS <= names


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.cdl")), ids=lambda path: path.stem)
def test_committed_cell_matches_function(path):
    cell = read_cdl(path)
    assert cell.name == path.stem
    assert check_cell(cell) == []


def test_c2_1_devices():
    cell = read_cdl(CELLS / "c2_1.cdl")
    hold = cell.device("MN_YH")
    assert (hold.drain, hold.gate, hold.source, hold.bulk) == ("xb", "Y", "nh", "VGND")
    assert hold.model == NFET and hold.kind == "nfet"
    assert len(cell.devices) == 12


def test_case_and_continuation():
    cell = read_cdl(CASES / "inv_1_lowercase.cdl")
    assert widths(cell) == {"MN": 0.42, "mp": 0.84}
    assert cell.device("mp").model == PFET
    assert cell.device("MN").l == 0.15
    assert check_cell(cell) == []


def test_widths_by_device_name():
    sizes = widths(CELLS / "inv_1.cdl")
    assert set(sizes) == {"MN", "MP"}
    assert sizes == widths(read_cdl(CELLS / "inv_1.cdl"))
    assert all(width >= 0.42 for width in sizes.values())


# -----------------------------------------------------------------------------
# Switch level
# -----------------------------------------------------------------------------

def test_stack_reversed_fails():
    path = CASES / "c2_1_stack_reversed.cdl"
    assert path.read_text().startswith("* DELIBERATE TEST BUG")
    failures = check_cell(read_cdl(path))
    assert any("A=1 B=0, previous Y=1: fight" in line for line in failures)
    assert any("A=0 B=1, previous Y=1: fight" in line for line in failures)
    assert any("A=1 B=0, previous Y=0" in line for line in failures)


@pytest.mark.parametrize("name", ["c2_1", "c2_2"])
def test_c_element_holds_both_states(name):
    cell = read_cdl(CELLS / f"{name}.cdl")
    for stored in (0, 1):
        for inputs in ({"A": 1, "B": 0}, {"A": 0, "B": 1}):
            settled = settle(cell, inputs, {"Y": stored})
            assert settled.values["Y"] == stored
            assert "Y" in settled.driven
    assert settle(cell, {"A": 1, "B": 1}, {"Y": 0}).values["Y"] == 1
    assert settle(cell, {"A": 0, "B": 0}, {"Y": 1}).values["Y"] == 0


def test_undriven_output_fails():
    failures = check_cell(read_cdl(CASES / "inv_1_no_pullup.cdl"))
    assert failures == [
        "inv_1 A=0, previous Y=0: Y is not driven",
        "inv_1 A=0, previous Y=1: Y is not driven",
    ]


def test_device_in_cell_without_logic_fails():
    assert check_cell(read_cdl(CASES / "tap_with_device.cdl")) != []


def test_oscillation_is_an_error():
    ring = read_cdl(CASES / "ring3.cdl")
    with pytest.raises(SwitchError, match="oscillation"):
        settle(ring, {}, {"a": 0, "b": 0, "c": 0})


def test_cell_without_reference_is_an_error():
    with pytest.raises(SwitchError, match="no reference"):
        check_cell(read_cdl(CASES / "ring3.cdl"))


def test_reference_table():
    assert set(FUNCTIONS) == FIRST_CELLS | DRIVE_CELLS


# -----------------------------------------------------------------------------
# Drive cells and tie
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, output, inverts", [("inv_4", "Y", True), ("buf_2", "X", False)])
def test_drive_cell_follows_input_from_every_state(name, output, inverts):
    cell = read_cdl(CELLS / f"{name}.cdl")
    for level, stored in product((0, 1), repeat=2):
        settled = settle(cell, {"A": level}, {output: stored})
        assert settled.values[output] == (1 - level if inverts else level)
        assert output in settled.driven


def test_inv_4_fingers_in_parallel():
    cell = read_cdl(CELLS / "inv_4.cdl")
    for kind, supply in (("nfet", "VGND"), ("pfet", "VPWR")):
        fingers = [device for device in cell.devices if device.kind == kind]
        assert len(fingers) == 4
        assert {(device.gate, frozenset((device.drain, device.source))) for device in fingers} == \
            {("A", frozenset(("Y", supply)))}


def test_c2_2_output_has_two_fingers():
    cell = read_cdl(CELLS / "c2_2.cdl")
    output = [device for device in cell.devices if device.gate == "xb"]
    assert sorted(device.kind for device in output) == ["nfet", "nfet", "pfet", "pfet"]


def test_tie_recovers_from_every_driven_state():
    cell = read_cdl(CELLS / "tie.cdl")
    for high, low in ((0, 0), (1, 0), (1, 1)):
        settled = settle(cell, {}, {"HI": high, "LO": low})
        assert (settled.values["HI"], settled.values["LO"]) == (1, 0)
        assert {"HI", "LO"} <= settled.driven


def test_tie_both_wrong_is_not_driven_at_switch_level():
    settled = settle(read_cdl(CELLS / "tie.cdl"), {}, {"HI": 0, "LO": 1})
    assert (settled.values["HI"], settled.values["LO"]) == (0, 1)
    assert not {"HI", "LO"} & settled.driven
    assert not FUNCTIONS["tie"].holds({"HI": 0, "LO": 1})


def test_tie_gated_by_its_own_output_fails():
    failures = check_cell(read_cdl(CASES / "tie_hi_self_gated.cdl"))
    assert failures


def test_passes_end_at_fixed_point():
    cell = read_cdl(CELLS / "c2_1.cdl")
    steps = list(passes(cell, {"A": 1, "B": 1}, {"Y": 0}))
    assert steps[0].values["Y"] == 0
    assert steps[-1].values == steps[-2].values
    assert steps[-1] == settle(cell, {"A": 1, "B": 1}, {"Y": 0})


def test_pass_limit_edge():
    cell = read_cdl(CELLS / "c2_1.cdl")
    count = len(list(passes(cell, {"A": 1, "B": 1}, {"Y": 0})))
    assert settle(cell, {"A": 1, "B": 1}, {"Y": 0}, limit=count).values["Y"] == 1
    with pytest.raises(SwitchError, match=f"no fixed point after {count - 1} passes"):
        settle(cell, {"A": 1, "B": 1}, {"Y": 0}, limit=count - 1)


def test_passes_oscillation_is_an_error():
    ring = read_cdl(CASES / "ring3.cdl")
    with pytest.raises(SwitchError, match="no fixed point after 5 passes"):
        list(passes(ring, {}, {"a": 0, "b": 0, "c": 0}, limit=5))


def test_bad_gate_levels():
    cell = read_cdl(CELLS / "c2_1.cdl")
    for gates, message in (({"A": 1},    "A is not a free net"),
                           ({"VPWR": 1}, "VPWR is not a free net"),
                           ({"zz": 1},   "zz is not a free net"),
                           ({"Y": 2},    "Y=2 is not 0 or 1")):
        with pytest.raises(SwitchError, match=message):
            settle(cell, {"A": 1, "B": 0}, {"Y": 0}, gates=gates)


# -----------------------------------------------------------------------------
# Mutex
# -----------------------------------------------------------------------------

MUTEX = FUNCTIONS["mutex_1"]
GRANTED_1 = {"G1": 1, "G2": 0, "g1b": 0, "g2b": 1}
GRANTED_2 = {"G1": 0, "G2": 1, "g1b": 1, "g2b": 0}

# Both grants are high in the first pass from these states. No input holds
# both latch nodes low, but power-up can start there, and from it every
# filter pfet conducts while the latch pull-ups recharge the other node.
OVERLAP_MISSES = [
    "R1=0 R2=0, previous G1=0 G2=0 g1b=0 g2b=0",
    "R1=0 R2=1, previous G1=0 G2=0 g1b=0 g2b=0",
    "R1=1 R2=0, previous G1=0 G2=0 g1b=0 g2b=0",
]


def mutex_states(defined=True):
    for levels in product((0, 1), repeat=len(MUTEX.inputs)):
        inputs = dict(zip(MUTEX.inputs, levels))
        for stored in product((0, 1), repeat=len(MUTEX.state_nets)):
            previous = dict(zip(MUTEX.state_nets, stored))
            if MUTEX.holds({**inputs, **previous}) == defined:
                yield inputs, previous


def state_label(inputs, previous):
    return (" ".join(f"{net}={level}" for net, level in inputs.items()) + ", previous "
            + " ".join(f"{net}={level}" for net, level in previous.items()))


def overlaps(cell):
    return [state_label(inputs, previous) for inputs, previous in mutex_states()
            if any(step.values["G1"] == step.values["G2"] == 1
                   for step in passes(cell, inputs, previous))]


def handover_failures(cell):
    # The other grant is held high at the gates only, as if it were still
    # falling into a large load, while its own node settles from the latch.
    failures = []
    for grant, other in (("G1", "G2"), ("G2", "G1")):
        for inputs, previous in mutex_states():
            label = f"{grant} with {other} high, {state_label(inputs, previous)}"
            try:
                settled = settle(cell, inputs, previous, gates={other: 1})
            except SwitchError as error:
                failures.append(f"{label}: {error}")
                continue
            if grant not in settled.driven:
                failures.append(f"{label}: {grant} is not driven")
            elif settled.values[grant] != 0:
                failures.append(f"{label}: {grant}={settled.values[grant]}")
    return failures


def grant_and_wait(cell, inputs, previous):
    settled = settle(cell, inputs, previous)
    assert {"G1", "G2"} <= settled.driven
    return settled.values["G1"], settled.values["G2"]


def test_mutex_single_request_grants():
    cell = read_cdl(CELLS / "mutex_1.cdl")
    for stored in product((0, 1), repeat=len(MUTEX.state_nets)):
        previous = dict(zip(MUTEX.state_nets, stored))
        assert grant_and_wait(cell, {"R1": 1, "R2": 0}, previous) == (1, 0)
        assert grant_and_wait(cell, {"R1": 0, "R2": 1}, previous) == (0, 1)


def test_mutex_second_request_waits():
    cell = read_cdl(CELLS / "mutex_1.cdl")
    assert grant_and_wait(cell, {"R1": 1, "R2": 1}, GRANTED_1) == (1, 0)
    assert grant_and_wait(cell, {"R1": 1, "R2": 1}, GRANTED_2) == (0, 1)


def test_mutex_release_hands_over():
    cell = read_cdl(CELLS / "mutex_1.cdl")
    assert grant_and_wait(cell, {"R1": 0, "R2": 1}, GRANTED_1) == (0, 1)
    assert grant_and_wait(cell, {"R1": 1, "R2": 0}, GRANTED_2) == (1, 0)


def test_mutex_undefined_states():
    left_out = list(mutex_states(defined=False))
    assert len(left_out) == 8
    for inputs, previous in left_out:
        assert inputs == {"R1": 1, "R2": 1}
        assert previous["g1b"] == previous["g2b"]


def test_mutex_grants_exclusive_when_settled():
    cell = read_cdl(CELLS / "mutex_1.cdl")
    for inputs, previous in mutex_states():
        settled = settle(cell, inputs, previous)
        assert not settled.values["G1"] == settled.values["G2"] == 1, state_label(inputs, previous)


@pytest.mark.xfail(strict=True, reason="listed miss: both grants high in the first pass "
                                       "from the states in OVERLAP_MISSES")
def test_mutex_grants_exclusive_in_every_pass():
    assert overlaps(read_cdl(CELLS / "mutex_1.cdl")) == []


def test_mutex_overlap_only_in_listed_states():
    assert overlaps(read_cdl(CELLS / "mutex_1.cdl")) == OVERLAP_MISSES


def test_mutex_handover():
    cell = read_cdl(CELLS / "mutex_1.cdl")
    assert handover_failures(cell) == []

    # R1 released while R2 waits, G1 still high at the gates
    settled = settle(cell, {"R1": 0, "R2": 1}, GRANTED_1, gates={"G1": 1})
    assert (settled.values["g1b"], settled.values["g2b"]) == (1, 0)
    assert settled.values["G1"] == settled.values["G2"] == 0
    assert "G2" in settled.driven


def test_mutex_filter_on_own_node_fails():
    path = CASES / "mutex_1_filter_own_node.cdl"
    assert path.read_text().startswith("* DELIBERATE TEST BUG\n")
    expected = [f"mutex_1 {state_label(inputs, previous)}: G1=0, expected 1"
                for inputs, previous in mutex_states()
                if MUTEX.next_state({**inputs, **previous})["G1"] == 1]
    assert len(expected) == 20
    assert "mutex_1 R1=1 R2=0, previous G1=0 G2=0 g1b=1 g2b=1: G1=0, expected 1" in expected
    assert check_cell(read_cdl(path)) == expected


def test_mutex_without_handover_fails():
    path = CASES / "mutex_1_no_handover.cdl"
    assert path.read_text().startswith("* DELIBERATE TEST BUG\n")
    cell = read_cdl(path)
    assert check_cell(cell) == []

    # fails exactly where the latch has handed over to the grant
    expected = [f"{grant} with {other} high, {state_label(inputs, previous)}: {grant}=1"
                for grant, other in (("G1", "G2"), ("G2", "G1"))
                for inputs, previous in mutex_states()
                if MUTEX.next_state({**inputs, **previous})[grant] == 1]
    assert len(expected) == 40
    assert "G2 with G1 high, R1=0 R2=1, previous G1=1 G2=0 g1b=0 g2b=1: G2=1" in expected
    assert handover_failures(cell) == expected


# -----------------------------------------------------------------------------
# Model bins
# -----------------------------------------------------------------------------

def test_nfet_width_at_bin_edge():
    with pytest.raises(CdlError, match="no model bin"):
        check_size(NFET, 0.41, 0.15)
    assert check_size(NFET, 0.42, 0.15).wmin == 0.42


def test_bin_upper_limit_excluded():
    with pytest.raises(CdlError):
        check_size(NFET, 1010.0, 0.15)
    check_size(NFET, 1009.995, 0.15)
    with pytest.raises(CdlError):
        check_size(PFET, 0.84, 20.2)
    check_size(PFET, 0.84, 20.195)


def test_length_under_bins():
    with pytest.raises(CdlError):
        check_size(PFET, 0.84, 0.145)


def test_size_beyond_bins_in_cdl():
    with pytest.raises(CdlError, match="no sky130_fd_pr__nfet_01v8 bin") as caught:
        read_cdl(CASES / "length_beyond_bins.cdl")
    assert caught.value.line == 4


def test_missing_model_file(tmp_path):
    missing = tmp_path / "nokit" / "models_fet.spice"
    with pytest.raises(CdlError, match="cannot read model file"):
        check_size(NFET, 0.42, 0.15, missing)
    for name in ("inv_1", "tap"):
        with pytest.raises(CdlError, match="cannot read model file"):
            read_cdl(CELLS / f"{name}.cdl", models=missing)


def test_model_file_without_fets():
    with pytest.raises(CdlError, match="no .subckt"):
        model_bins(NFET, CASES / "models_without_fets.spice")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CdlError, match="PDK_ROOT"):
        read_cdl(CELLS / "inv_1.cdl")


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

BAD = [
    ("width_under_bound.cdl",   3,    "under the minimum width"),
    ("length_under_bound.cdl",  4,    "under the minimum length"),
    ("off_grid_width.cdl",      3,    "off the 0.005 um grid"),
    ("unknown_model.cdl",       3,    "not a library device"),
    ("missing_length.cdl",      3,    "has no l"),
    ("non_numeric_width.cdl",   3,    "is not a number"),
    ("wrong_node_count.cdl",    3,    "has 3 nodes"),
    ("unknown_card.cdl",        4,    "unknown card RLOAD"),
    ("duplicate_device.cdl",    4,    "appears twice"),
    ("orphan_continuation.cdl", 2,    "continuation"),
    ("no_subckt.cdl",           2,    "instance outside"),
    ("no_ends.cdl",             None, "no .ENDS"),
    ("comments_only.cdl",       None, "no .SUBCKT"),
]


@pytest.mark.parametrize("name, line, message", BAD, ids=[case[0] for case in BAD])
def test_bad_cdl(name, line, message):
    path = CASES / name
    assert path.read_text().startswith("* DELIBERATE BAD INPUT")
    with pytest.raises(CdlError, match=message) as caught:
        read_cdl(path)
    assert caught.value.path == path
    assert caught.value.line == line


def test_missing_cdl(tmp_path):
    path = tmp_path / "missing.cdl"
    with pytest.raises(CdlError, match="cannot read CDL") as caught:
        read_cdl(path)
    assert caught.value.path == path


def test_missing_tech_file(tmp_path):
    with pytest.raises(CdlError, match="technology file"):
        read_cdl(CELLS / "inv_1.cdl", tech=tmp_path / "missing.yaml")
