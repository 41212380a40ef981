# ============================================================================
# test_make.py  the CI targets never write committed views
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "make"
VIEWS = re.compile(r"(?<![\w./-])(lef|lib|verilog|doc)/")


def view_writes(folder, target):
    result = subprocess.run(["make", "-n", *target], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"make -n {' '.join(target)} failed: {result.stderr.strip()}")
    lines = result.stdout.splitlines()
    if not lines:
        raise RuntimeError(f"make -n {' '.join(target)} printed nothing")
    return [line for line in lines if VIEWS.search(line)]


@pytest.mark.parametrize("target", [[], ["test"], ["sizes"]], ids=["make", "make test", "make sizes"])
def test_flow_leaves_views_alone(target):
    assert view_writes(ROOT, target) == []


def test_hand_target_writes_views():
    assert view_writes(ROOT, ["views"])


def test_views_in_default_target_caught(tmp_path):
    shutil.copy(CASES / "views_in_all.mk", tmp_path / "Makefile")
    assert view_writes(tmp_path, [])


def test_missing_makefile_fails(tmp_path):
    with pytest.raises(RuntimeError):
        view_writes(tmp_path, [])


def recipe(target):
    result = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_range_corners_run_drc_lvs_and_lef():
    # A comma inside the timing wrapper once cut this list down to drc.
    assert re.search(r"signoff run signoff/sizes\.toml --only drc,lvs,lef;", recipe("sizes"))


def test_sign_off_runs_every_check():
    assert re.search(r"signoff run signoff/ipc\.toml;", recipe("signoff"))


def test_ci_never_runs_the_tuner():
    assert "ipctune.tune" not in recipe("test")
    assert "ipctune.tune --apply" in recipe("tune")
