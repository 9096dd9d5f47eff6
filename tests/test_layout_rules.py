import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules_cases.py"
RULES = ["LU.b"] + [f"M{n}.{kind}" for kind in "ef" for n in range(1, 6)] + ["TM2.bR"]


def counts(gds):
    run = subprocess.run([PYTHON, str(SCRIPT), str(gds)], capture_output=True, text=True)
    found = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = int(value)
    return run.returncode, found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rules")
    subprocess.run([PYTHON, str(CASES), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("rule", RULES)
def test_each_rule_fails_alone(cases, rule):
    code, found = counts(cases / f"{rule}.gds")
    assert code != 0
    assert found[rule] == 1
    assert sum(found.values()) == 1


def test_limits_met_exactly_pass(cases):
    code, found = counts(cases / "clean.gds")
    assert code == 0
    assert sorted(found) == sorted(RULES)
    assert not any(found.values())


def test_missing_layout_fails(tmp_path):
    code, found = counts(tmp_path / "none.gds")
    assert code != 0
    assert not found


def test_drawn_array_passes(tmp_path):
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "porcim_carray.tcl")],
                   cwd=tmp_path, check=True, capture_output=True)
    code, found = counts(tmp_path / "build" / "layout" / "porcim_carray.gds")
    assert code == 0
    assert sorted(found) == sorted(RULES)
