import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import carray  # noqa: E402
from levels import LevelsError, figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "carray.py"


def write_levels(path, bumps=None, step=0.025):
    bumps = bumps or {}
    lines = [f"{count} {0.01 + step * count + bumps.get(count, 0.0):.7f}" for count in range(17)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bump_in_the_middle():
    # a bump of d at the centre count leaves the slope and sits d * 16/17 above the fit
    result = figures(carray.read_levels(CASES / "carray_bump.txt"))
    assert result["step_mv"] == pytest.approx(25.0, abs=1e-3)
    assert result["inl_lsb"] == pytest.approx(0.1 * 16 / 17, abs=1e-4)


def test_worst_of_two_errors_in_both_orders(tmp_path):
    for sign in (1, -1):
        path = write_levels(tmp_path / "levels.txt", {3: sign * 0.005, 12: -sign * 0.0025})
        result = figures(carray.read_levels(path))
        assert 0.17 < result["inl_lsb"] < 0.2


def test_falling_levels_fail(tmp_path):
    with pytest.raises(LevelsError):
        figures(carray.read_levels(write_levels(tmp_path / "levels.txt", step=-0.025)))


@pytest.mark.parametrize("case", ["carray_missing.txt", "carray_garbled.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "inl_lsb" not in run.stdout


def test_repeated_count_fails(tmp_path):
    path = write_levels(tmp_path / "levels.txt")
    path.write_text(path.read_text() + "4 0.11\n")
    with pytest.raises(LevelsError):
        carray.read_levels(path)


def test_script_prints_the_figure():
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "carray_bump.txt")], capture_output=True, text=True)
    assert run.returncode == 0
    assert "inl_lsb = 0.0941" in run.stdout
