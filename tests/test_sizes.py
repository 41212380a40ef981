# =============================================================================
# test_sizes.py  width ranges, range corners and corner CDL
# =============================================================================

import copy
import re
from dataclasses import replace
from pathlib import Path

import pytest

from ipctune.cdl import read_cdl
from ipctune.sizes import SizeError, cells, check, corner_cdl, corners, names, ranges
from ipctune.tech import load_tech

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS = REPOSITORY / "cells"

# Sizings are built on the rule-of-thumb start (nfets 0.42 um, pfets 0.84 um),
# which stays fixed while the committed widths follow the tuner.
START = REPOSITORY / "tune" / "start"
CASES = Path(__file__).resolve().parent / "cases" / "sizes"

TECH = load_tech()

C2_1_CORNERS = [
    "c2_1_n042_p042_xn042_xp042",
    "c2_1_n042_p042_xn042_xp085",
    "c2_1_n042_p042_xn055_xp042",
    "c2_1_n042_p042_xn055_xp072",
    "c2_1_n042_p085_xn042_xp042",
    "c2_1_n042_p085_xn042_xp085",
    "c2_1_n042_p072_xn055_xp042",
    "c2_1_n042_p072_xn055_xp072",
    "c2_1_n055_p042_xn042_xp042",
    "c2_1_n055_p042_xn042_xp072",
    "c2_1_n055_p042_xn055_xp042",
    "c2_1_n055_p042_xn055_xp072",
    "c2_1_n055_p072_xn042_xp042",
    "c2_1_n055_p072_xn042_xp072",
    "c2_1_n055_p072_xn055_xp042",
    "c2_1_n055_p072_xn055_xp072",
]

BUF_2_CORNERS = [
    "buf_2_an042_ap042_xn042_xp042",
    "buf_2_an042_ap042_xn042_xp100",
    "buf_2_an042_ap042_xn055_xp042",
    "buf_2_an042_ap042_xn055_xp100",
    "buf_2_an042_ap100_xn042_xp042",
    "buf_2_an042_ap100_xn042_xp100",
    "buf_2_an042_ap100_xn055_xp042",
    "buf_2_an042_ap100_xn055_xp100",
    "buf_2_an055_ap042_xn042_xp042",
    "buf_2_an055_ap042_xn042_xp100",
    "buf_2_an055_ap042_xn055_xp042",
    "buf_2_an055_ap042_xn055_xp100",
    "buf_2_an055_ap100_xn042_xp042",
    "buf_2_an055_ap100_xn042_xp100",
    "buf_2_an055_ap100_xn055_xp042",
    "buf_2_an055_ap100_xn055_xp100",
]

C2_2_CORNERS = [
    "c2_2_n042_p042_xn042_xp042",
    "c2_2_n042_p042_xn042_xp085",
    "c2_2_n042_p042_xn055_xp042",
    "c2_2_n042_p042_xn055_xp072",
    "c2_2_n042_p085_xn042_xp042",
    "c2_2_n042_p085_xn042_xp085",
    "c2_2_n042_p072_xn055_xp042",
    "c2_2_n042_p072_xn055_xp072",
    "c2_2_n055_p042_xn042_xp042",
    "c2_2_n055_p042_xn042_xp072",
    "c2_2_n055_p042_xn055_xp042",
    "c2_2_n055_p042_xn055_xp072",
    "c2_2_n055_p072_xn042_xp042",
    "c2_2_n055_p072_xn042_xp072",
    "c2_2_n055_p072_xn055_xp042",
    "c2_2_n055_p072_xn055_xp072",
]


def resized(cell, widths):
    devices = tuple(replace(device, w=widths.get(device.name, device.w)) for device in cell.devices)
    return replace(cell, devices=devices)


def sized(name, **group_widths):
    groups = ranges(name).groups
    widths = {device: width for key, width in group_widths.items() for device in groups[key].devices}
    return resized(read_cdl(START / f"{name}.cdl"), widths)


def faults(cell_name, schematic, tech=None):
    with pytest.raises(SizeError) as error:
        check(cell_name, schematic, tech)
    return error.value.faults


@pytest.fixture
def tech():
    return copy.deepcopy(TECH)


# -----------------------------------------------------------------------------
# Sizing section
# -----------------------------------------------------------------------------

def test_cells_in_order():
    assert cells() == ["inv_1", "inv_4", "buf_2", "c2_1", "c2_2", "mutex_1"]


def test_ranges_of_c2_1():
    sizing = ranges("c2_1")
    assert (sizing.arrangement, sizing.cap) == ("nine_sites", 1.275)
    assert list(sizing.groups) == ["n", "p", "xn", "xp"]
    assert sizing.groups["xn"] == (("MN_X",), 0.42, 0.55)
    assert ranges("inv_1").cap is None


N_FINGERS = ("MN1", "MN2", "MN3", "MN4")
P_FINGERS = ("MP1", "MP2", "MP3", "MP4")
STACK_N = ("MN_A", "MN_B", "MN_YH", "MN_A2", "MN_B2")
STACK_P = ("MP_A", "MP_B", "MP_YH", "MP_A2", "MP_B2")


@pytest.mark.parametrize("name, arrangement, cap, groups", [
    ("inv_4", "six_sites", None, {
        "n":  (N_FINGERS, 0.42, 0.55),
        "p":  (P_FINGERS, 0.42, 1.00)}),
    ("buf_2", "six_sites", None, {
        "an": (("MN_A",), 0.42, 0.55),
        "ap": (("MP_A",), 0.42, 1.00),
        "xn": (("MN_X1", "MN_X2"), 0.42, 0.55),
        "xp": (("MP_X1", "MP_X2"), 0.42, 1.00)}),
    ("c2_2", "ten_sites", 1.275, {
        "n":  (STACK_N, 0.42, 0.55),
        "p":  (STACK_P, 0.42, 0.85),
        "xn": (("MN_X1", "MN_X2"), 0.42, 0.55),
        "xp": (("MP_X1", "MP_X2"), 0.42, 0.85)}),
])
def test_ranges_of_drive_cells(name, arrangement, cap, groups):
    sizing = ranges(name)
    assert (sizing.arrangement, sizing.cap) == (arrangement, cap)
    assert list(sizing.groups) == list(groups)
    assert {key: tuple(group) for key, group in sizing.groups.items()} == groups


def edit(path, value):
    def apply(tech):
        *parents, last = path
        entry = tech
        for key in parents:
            entry = entry[key]
        if value is None:
            del entry[last]
        else:
            entry[last] = value
    return apply


@pytest.mark.parametrize("change, message", [
    (edit(["sizing"], None),                                       "no sizing section"),
    (edit(["sizing"], ["c2_1"]),                                   "not a mapping of cells"),
    (edit(["sizing", "c2_1"], None),                               "c2_1: not in the sizing section"),
    (edit(["sizing", "c2_1"], [0.42]),                             "c2_1: sizing entry is not a mapping"),
    (edit(["sizing", "c2_1", "groups", "xn"], 0.42),               "c2_1: group xn is not a mapping"),
    (edit(["sizing", "c2_1", "arrangement"], None),                "arrangement is missing"),
    (edit(["sizing", "c2_1", "nfet_plus_pfet"], "wide"),           "nfet_plus_pfet 'wide' is not a positive"),
    (edit(["sizing", "c2_1", "nfet_plus_pfet"], 0),                "nfet_plus_pfet 0 is not a positive"),
    (edit(["sizing", "c2_1", "cap"], 1.275),                       "sizing entry has the unknown key cap"),
    (edit(["sizing", "c2_1", "groups"], {}),                       "groups are missing"),
    (edit(["sizing", "c2_1", "groups", "xn", "devices"], []),      "group xn has no devices"),
    (edit(["sizing", "c2_1", "groups", "xn", "devices"], None),    "group xn has no devices"),
    (edit(["sizing", "c2_1", "groups", "xn", "width"], 0.42),      "group xn has the unknown key width"),
    (edit(["sizing", "c2_1", "groups", "xn", "range"], [0.65, 0.42]), "runs down from 0.65 to 0.42 um"),
    (edit(["sizing", "c2_1", "groups", "xn", "range"], [0.42]),    "not two numbers"),
    (edit(["sizing", "c2_1", "groups", "xn", "range"], ["0.42", 0.65]), "not two numbers"),
    (edit(["sizing", "c2_1", "groups", "xn", "range"], [0.42, 0.655]), "off the 0.01 um width step"),
    (edit(["sizing", "c2_1", "groups", "n", "devices"], ["MN_A", "MN_X"]),
     "MN_X is listed in group n and again in group xn"),
    (edit(["sizing", "mutex_1", "groups", "p", "range"], [1.00, 0.42]), "mutex_1: range of group p runs down"),
    (edit(["tuning", "width_step"], None),                         "no positive tuning.width_step"),
], ids=["no section", "section not a mapping", "cell missing", "entry not a mapping", "group not a mapping",
        "no arrangement", "cap not a number",
        "cap zero", "unknown key", "no groups", "empty group", "group without devices", "unknown group key",
        "reversed range", "one bound", "bound not a number", "bound off step", "device in two groups",
        "other cell garbled", "no width step"])
def test_garbled_section_fails(tech, change, message):
    change(tech)
    with pytest.raises(SizeError, match=re.escape(message)):
        ranges("c2_1", tech)


def test_unknown_cell_fails():
    with pytest.raises(SizeError, match="c3_1: not in the sizing section"):
        check("c3_1", read_cdl(CELLS / "c2_1.cdl"))


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(SizeError, match="technology file not found"):
        ranges("c2_1", tmp_path / "nokit.yaml")


# -----------------------------------------------------------------------------
# Width checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["inv_1", "c2_1", "mutex_1", "inv_4", "buf_2", "c2_2"])
def test_committed_cell_passes(name):
    check(name, read_cdl(CELLS / f"{name}.cdl"))


# pfets of c2_1 are set low where an nfet sits at its upper bound, to keep
# the nfet_plus_pfet cap out of the result.
@pytest.mark.parametrize("name, widths, fault", [
    ("inv_1",   {"n": 0.42},                       None),
    ("inv_1",   {"n": 0.415},                      "inv_1: MN is 0.415 um, under the n range 0.42 to 0.55 um"),
    ("inv_1",   {"n": 0.55},                       None),
    ("inv_1",   {"n": 0.555},                      "inv_1: MN is 0.555 um, over the n range 0.42 to 0.55 um"),
    ("inv_1",   {"p": 0.42},                       None),
    ("inv_1",   {"p": 0.415},                      "inv_1: MP is 0.415 um, under the p range 0.42 to 1.00 um"),
    ("inv_1",   {"p": 1.00},                       None),
    ("inv_1",   {"p": 1.005},                      "inv_1: MP is 1.005 um, over the p range 0.42 to 1.00 um"),
    ("c2_1",    {"xn": 0.55, "p": 0.72, "xp": 0.72},  None),
    ("c2_1",    {"xn": 0.555, "p": 0.72, "xp": 0.72}, "c2_1: MN_X is 0.555 um, over the xn range 0.42 to 0.55 um"),
    ("c2_1",    {"xn": 0.415},                     "c2_1: MN_X is 0.415 um, under the xn range 0.42 to 0.55 um"),
    ("c2_1",    {"xp": 0.85},                      None),
    ("c2_1",    {"xp": 0.855},                     "c2_1: MP_X is 0.855 um, over the xp range 0.42 to 0.85 um"),
    ("c2_1",    {"n": 0.55, "p": 0.72, "xp": 0.72},   None),
    ("c2_1",    {"n": 0.555, "p": 0.72, "xp": 0.72},  "c2_1: MN_A is 0.555 um, over the n range 0.42 to 0.55 um"),
    ("c2_1",    {"xp": 0.415},                     "c2_1: MP_X is 0.415 um, under the xp range 0.42 to 0.85 um"),
    ("mutex_1", {"n": 0.555, "p": 0.72},           "mutex_1: MN_R1 is 0.555 um, over the n range 0.42 to 0.55 um"),
    ("inv_4",   {"n": 0.55, "p": 1.00},            None),
    ("inv_4",   {"p": 1.005},                      "inv_4: MP1 is 1.005 um, over the p range 0.42 to 1.00 um"),
    ("inv_4",   {"n": 0.555},                      "inv_4: MN1 is 0.555 um, over the n range 0.42 to 0.55 um"),
    ("inv_4",   {"n": 0.415},                      "inv_4: MN1 is 0.415 um, under the n range 0.42 to 0.55 um"),
    ("buf_2",   {"an": 0.55, "ap": 1.00},          None),
    ("buf_2",   {"an": 0.555},                     "buf_2: MN_A is 0.555 um, over the an range 0.42 to 0.55 um"),
    ("buf_2",   {"ap": 1.005},                     "buf_2: MP_A is 1.005 um, over the ap range 0.42 to 1.00 um"),
    ("buf_2",   {"xn": 0.55, "xp": 1.00},          None),
    ("buf_2",   {"xn": 0.555},                     "buf_2: MN_X1 is 0.555 um, over the xn range 0.42 to 0.55 um"),
    ("buf_2",   {"xp": 1.005},                     "buf_2: MP_X1 is 1.005 um, over the xp range 0.42 to 1.00 um"),
    ("buf_2",   {"xp": 0.415},                     "buf_2: MP_X1 is 0.415 um, under the xp range 0.42 to 1.00 um"),
    ("c2_2",    {"xn": 0.55, "p": 0.72, "xp": 0.72},  None),
    ("c2_2",    {"xn": 0.555, "p": 0.72, "xp": 0.72}, "c2_2: MN_X1 is 0.555 um, over the xn range 0.42 to 0.55 um"),
    ("c2_2",    {"xp": 0.85},                      None),
    ("c2_2",    {"xp": 0.855},                     "c2_2: MP_X1 is 0.855 um, over the xp range 0.42 to 0.85 um"),
    ("c2_2",    {"xn": 0.415},                     "c2_2: MN_X1 is 0.415 um, under the xn range 0.42 to 0.55 um"),
])
def test_range_bounds(name, widths, fault):
    schematic = sized(name, **widths)
    if fault is None:
        check(name, schematic)
    else:
        found = faults(name, schematic)
        assert found[0] == fault
        assert all(" range " in text for text in found)


@pytest.mark.parametrize("first, second", [(0.82, 0.80), (0.80, 0.82)], ids=["larger first", "smaller first"])
def test_unequal_group_fails(first, second):
    schematic = resized(read_cdl(START / "c2_1.cdl"), {"MP_A": first, "MP_B": second})
    assert faults("c2_1", schematic) == [
        f"c2_1: MP_A is {first:.2f} um and MP_B {second:.2f} um, but group p keeps one width"]


@pytest.mark.parametrize("widths, fault", [
    ({"n": 0.55, "xn": 0.42, "p": 0.725, "xp": 0.42},  None),
    ({"n": 0.55, "xn": 0.42, "p": 0.73,  "xp": 0.42},  "widest nfet 0.55 um plus widest pfet 0.73 um is 1.28 um"),
    ({"n": 0.42, "xn": 0.55, "p": 0.725, "xp": 0.42},  None),
    ({"n": 0.42, "xn": 0.55, "p": 0.73,  "xp": 0.42},  "widest nfet 0.55 um plus widest pfet 0.73 um is 1.28 um"),
    ({"n": 0.42, "xn": 0.55, "p": 0.42,  "xp": 0.725}, None),
    ({"n": 0.42, "xn": 0.55, "p": 0.42,  "xp": 0.73},  "widest nfet 0.55 um plus widest pfet 0.73 um is 1.28 um"),
], ids=["n at cap", "n over cap", "xn at cap", "xn over cap", "xp at cap", "xp over cap"])
def test_nfet_plus_pfet_cap(widths, fault):
    schematic = sized("c2_1", **widths)
    if fault is None:
        check("c2_1", schematic)
    else:
        assert faults("c2_1", schematic) == [
            f"c2_1: {fault}, over the cell's nfet_plus_pfet of 1.275 um"]


@pytest.mark.parametrize("name, first, second, fault", [
    ("inv_4", "MN1", "MN2", "group n keeps one width"),
    ("inv_4", "MP1", "MP2", "group p keeps one width"),
    ("buf_2", "MN_X1", "MN_X2", "group xn keeps one width"),
    ("c2_2", "MN_X1", "MN_X2", "group xn keeps one width"),
    ("c2_2", "MP_X1", "MP_X2", "group xp keeps one width"),
])
@pytest.mark.parametrize("widths", [(0.43, 0.42), (0.42, 0.43)], ids=["larger first", "smaller first"])
def test_unequal_fingers_fail(name, first, second, fault, widths):
    schematic = resized(read_cdl(START / f"{name}.cdl"), dict(zip((first, second), widths)))
    assert faults(name, schematic) == [
        f"{name}: {first} is {widths[0]:.2f} um and {second} {widths[1]:.2f} um, but {fault}"]


@pytest.mark.parametrize("widths, fault", [
    ({"n": 0.55, "p": 0.725, "xp": 0.42},  None),
    ({"n": 0.55, "p": 0.73,  "xp": 0.42},  "widest nfet 0.55 um plus widest pfet 0.73 um is 1.28 um"),
    ({"xn": 0.55, "p": 0.42, "xp": 0.725}, None),
    ({"xn": 0.55, "p": 0.42, "xp": 0.73},  "widest nfet 0.55 um plus widest pfet 0.73 um is 1.28 um"),
], ids=["n at cap", "n over cap", "xn at cap", "xn over cap"])
def test_c2_2_cap(widths, fault):
    schematic = sized("c2_2", **widths)
    if fault is None:
        check("c2_2", schematic)
    else:
        assert faults("c2_2", schematic) == [f"c2_2: {fault}, over the cell's nfet_plus_pfet of 1.275 um"]


def test_mutex_1_cap():
    check("mutex_1", sized("mutex_1", n=0.55, p=0.725))
    assert faults("mutex_1", sized("mutex_1", n=0.55, p=0.73)) == [
        "mutex_1: widest nfet 0.55 um plus widest pfet 0.73 um is 1.28 um, "
        "over the cell's nfet_plus_pfet of 1.275 um"]


def test_device_in_no_group_fails():
    schematic = read_cdl(CASES / "c2_1_extra_device.cdl")
    assert faults("c2_1", schematic) == ["c2_1: MN_K of the schematic is in no group"]
    with pytest.raises(SizeError, match="MN_K of the schematic is in no group"):
        corners("c2_1", schematic)


def test_group_device_missing_fails():
    schematic = read_cdl(CASES / "c2_1_no_output_pfet.cdl")
    assert faults("c2_1", schematic) == ["c2_1: MP_X of group xp is not in the schematic"]
    with pytest.raises(SizeError, match="MP_X of group xp is not in the schematic"):
        corners("c2_1", schematic)


def test_group_of_both_kinds_fails(tech):
    groups = tech["sizing"]["c2_1"]["groups"]
    groups["xn"]["devices"] = ["MN_X", "MP_X"]
    del groups["xp"]
    assert "c2_1: group xn holds both nfets and pfets" in faults("c2_1", read_cdl(CELLS / "c2_1.cdl"), tech)


# -----------------------------------------------------------------------------
# Range corners
# -----------------------------------------------------------------------------

def test_c2_1_corners():
    schematic = read_cdl(CELLS / "c2_1.cdl")
    found = corners("c2_1", schematic)
    assert len(found) == 16
    assert [name for name, _ in found] == C2_1_CORNERS
    assert names("c2_1", schematic) == C2_1_CORNERS
    assert len({tuple(widths.items()) for _, widths in found}) == 16

    for _, widths in found:
        check("c2_1", resized(schematic, widths))

    # The cap lowers p and xp to 0.72 um beside a 0.55 um nfet.
    seen = {key: {widths[device] for _, widths in found} for key, device in
            [("n", "MN_A"), ("p", "MP_A"), ("xn", "MN_X"), ("xp", "MP_X")]}
    assert seen == {"n": {0.42, 0.55}, "p": {0.42, 0.72, 0.85},
                    "xn": {0.42, 0.55}, "xp": {0.42, 0.72, 0.85}}

    widths = dict(found)["c2_1_n055_p072_xn042_xp072"]
    assert (widths["MN_B2"], widths["MP_YH"], widths["MN_X"], widths["MP_X"]) == (0.55, 0.72, 0.42, 0.72)
    assert len(widths) == 12


# The cap of c2_2 lowers p and xp to 0.72 um beside a 0.55 um nfet, as in c2_1.
@pytest.mark.parametrize("name, expected, groups, seen", [
    ("buf_2", BUF_2_CORNERS, {"an": "MN_A", "ap": "MP_A", "xn": "MN_X1", "xp": "MP_X1"},
     {"an": {0.42, 0.55}, "ap": {0.42, 1.00}, "xn": {0.42, 0.55}, "xp": {0.42, 1.00}}),
    ("c2_2", C2_2_CORNERS, {"n": "MN_A", "p": "MP_A", "xn": "MN_X1", "xp": "MP_X1"},
     {"n": {0.42, 0.55}, "p": {0.42, 0.72, 0.85}, "xn": {0.42, 0.55}, "xp": {0.42, 0.72, 0.85}}),
])
def test_two_finger_corners(name, expected, groups, seen):
    schematic = read_cdl(CELLS / f"{name}.cdl")
    found = corners(name, schematic)
    assert [corner for corner, _ in found] == expected
    assert names(name, schematic) == expected
    assert len({tuple(widths.items()) for _, widths in found}) == 16

    for _, widths in found:
        check(name, resized(schematic, widths))
        assert widths["MN_X1"] == widths["MN_X2"] and widths["MP_X1"] == widths["MP_X2"]
        assert len(widths) == len(schematic.devices)
    assert {key: {widths[device] for _, widths in found} for key, device in groups.items()} == seen


@pytest.mark.parametrize("name, expected", [
    ("inv_1",   ["inv_1_n042_p042", "inv_1_n042_p100", "inv_1_n055_p042", "inv_1_n055_p100"]),
    ("inv_4",   ["inv_4_n042_p042", "inv_4_n042_p100", "inv_4_n055_p042", "inv_4_n055_p100"]),
    ("mutex_1", ["mutex_1_n042_p042", "mutex_1_n042_p085", "mutex_1_n055_p042", "mutex_1_n055_p072"]),
])
def test_other_corners(name, expected):
    schematic = read_cdl(CELLS / f"{name}.cdl")
    found = corners(name, schematic)
    assert [corner for corner, _ in found] == expected
    for _, widths in found:
        check(name, resized(schematic, widths))


# A 0.55 um nfet leaves exactly the 0.42 um pfet minimum under a 0.97 um cap,
# and group p is the first pfet group to be lowered.
@pytest.mark.parametrize("cap, fault", [
    (0.97,  None),
    (0.965, "c2_1: nfet_plus_pfet of 0.965 um leaves 0.41 um for group p beside a 0.55 um nfet, "
            "under its range 0.42 to 0.85 um"),
])
def test_corners_under_cap(tech, cap, fault):
    tech["sizing"]["c2_1"]["nfet_plus_pfet"] = cap
    schematic = read_cdl(CELLS / "c2_1.cdl")
    if fault is None:
        found = names("c2_1", schematic, tech)
        assert len(found) == 7
        assert "c2_1_n055_p042_xn055_xp042" in found
    else:
        with pytest.raises(SizeError) as error:
            corners("c2_1", schematic, tech)
        assert error.value.faults == [fault]


# -----------------------------------------------------------------------------
# Corner CDL
# -----------------------------------------------------------------------------

def test_corner_cdl_round_trip(tmp_path):
    original = read_cdl(CELLS / "c2_1.cdl")
    name, widths = corners("c2_1", original)[13]
    text = corner_cdl((CELLS / "c2_1.cdl").read_text(), "c2_1", name, widths)
    assert text.splitlines()[0] == (
        "* c2_1_n055_p072_xn042_xp072.cdl written by ipctune.sizes from cells/c2_1.cdl, widths changed only")
    assert "* output inverter\n" in text

    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    written = read_cdl(path)
    assert written.name == name
    assert written.ports == original.ports
    assert {device.name: device.w for device in written.devices} == widths
    for old, new in zip(original.devices, written.devices, strict=True):
        assert replace(new, w=old.w, line=old.line) == old


def test_corner_cdl_changes_only_widths_and_name():
    source = (CELLS / "c2_1.cdl").read_text()
    name, widths = corners("c2_1", read_cdl(CELLS / "c2_1.cdl"))[13]
    text = corner_cdl(source, "c2_1", name, widths)

    def blank(lines):
        return [re.sub(r"w=\S+", "w=", line).replace(name, "c2_1") for line in lines]
    assert blank(text.splitlines()[1:]) == blank(source.splitlines()[3:])


@pytest.mark.parametrize("old_name, widths, message", [
    ("c2_1",  {"MN_Q": 0.42},  "MN_Q not found in c2_1"),
    ("inv_1", {"MN_X": 0.42},  ".SUBCKT c2_1 is not the one cell inv_1"),
    ("c2_1",  {"MN_X": 0.4234}, "width 0.4234 of MN_X is not a positive number on the 0.005 um grid"),
    ("c2_1",  {"MN_X": "wide"}, "width 'wide' of MN_X is not a positive number"),
])
def test_corner_cdl_bad_input_fails(old_name, widths, message):
    with pytest.raises(SizeError, match=re.escape(message)):
        corner_cdl((CELLS / "c2_1.cdl").read_text(), old_name, "c2_1_new", widths)


def test_corner_cdl_device_twice_fails():
    source = (START / "c2_1.cdl").read_text()
    line = "XMN_X   Y   xb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    with pytest.raises(SizeError, match="MN_X appears twice in c2_1"):
        corner_cdl(source.replace(line, line + line), "c2_1", "c2_1_new", {"MN_X": 0.42})


def test_corner_cdl_continuation_line():
    source = (".SUBCKT inv_1 A Y VGND VPWR\n"
              "XMN Y A VGND VGND sky130_fd_pr__nfet_01v8\n"
              "+ W = 0.42 L=0.15\n"
              "XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
              ".ENDS\n")
    text = corner_cdl(source, "inv_1", "inv_1_n055_p100", {"MN": 0.55, "MP": 1.0})
    assert text.splitlines()[1:] == [
        ".SUBCKT inv_1_n055_p100 A Y VGND VPWR",
        "XMN Y A VGND VGND sky130_fd_pr__nfet_01v8",
        "+ W = 0.55 L=0.15",
        "XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15",
        ".ENDS",
    ]


# -----------------------------------------------------------------------------
# Second sign-off configuration
# -----------------------------------------------------------------------------

def test_sizes_config_lists_every_corner():
    import tomllib
    config = tomllib.loads((REPOSITORY / "signoff" / "sizes.toml").read_text())
    expected = [name for cell in cells() for name in names(cell, read_cdl(CELLS / f"{cell}.cdl"))]
    assert config["library"]["cells"] == expected
    assert len(expected) == 60
