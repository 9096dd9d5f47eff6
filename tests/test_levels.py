import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import levels  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "levels.py"
VECTORS = CASES / "levels_vectors.vec"


def ramp(step=0.025, offset=0.01, bumps=None):
    bumps = bumps or {}
    return {count: [offset + step * count + bumps.get(count, 0.0)] for count in range(17)}


def test_counts_come_from_the_vectors():
    counts = levels.read_counts(VECTORS)
    assert counts[0] == 0
    assert [counts[cycle] for cycle in range(1, 18)] == list(range(17))


def test_counts_follow_the_weights():
    # a row counts only while its cell holds a 1, a write counts in its own cycle, and a cycle with an
    # active row that was never written is left out
    counts = levels.read_counts(CASES / "levels_mixed.vec")
    assert counts == {0: 0, 1: 4, 2: 2, 4: 12}


def test_bump_in_the_middle():
    # a bump of d at the centre count leaves the slope alone and sits d * 16/17 above the fit
    result = levels.figures(levels.read_levels(VECTORS, CASES / "levels_bump.txt"))
    assert result["step_mv"] == pytest.approx(25.0, abs=1e-3)
    assert result["inl_lsb"] == pytest.approx(0.1 * 16 / 17, abs=1e-4)
    assert result["monotonic"] == 1


def test_worst_of_two_errors_in_both_orders():
    high_low = levels.figures(ramp(bumps={3: 0.005, 12: -0.0025}))
    low_high = levels.figures(ramp(bumps={3: -0.005, 12: 0.0025}))
    for result in (high_low, low_high):
        assert 0.17 < result["inl_lsb"] < 0.2


def test_step_is_the_fitted_slope():
    assert levels.figures(ramp(step=0.012))["step_mv"] == pytest.approx(12.0)
    assert levels.figures(ramp(step=0.012))["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_fit_weighs_each_count_once():
    data = ramp()
    data[0] += [data[0][0] + 0.005] * 30
    result = levels.figures(data)
    # thirty extra samples at count 0 move its mean by 150/31 mV, which the fit sees once
    shift = 150 / 31
    assert result["step_mv"] == pytest.approx(25.0 - 8 * shift / 408, abs=1e-3)


def test_swapped_pair_is_not_monotonic():
    data = ramp()
    data[5], data[6] = data[6], data[5]
    assert levels.figures(data)["monotonic"] == 0


def test_two_histories_must_both_rise():
    data = ramp()
    data[9].append(data[10][0] + 0.001)
    assert levels.figures(data)["monotonic"] == 0
    data = ramp()
    data[9].append(data[9][0] + 0.001)
    assert levels.figures(data)["monotonic"] == 1


def test_falling_levels_fail():
    with pytest.raises(levels.LevelsError):
        levels.figures(ramp(step=-0.025))


def test_margin_in_codes():
    # 12.5 mV over a 6.25 mV tap step is 2 codes, and 350 mV is code 56, 7 below tap 63
    found = {0: [(0.0125, 0.4)], 16: [(0.35, 0.4)]}
    result = levels.margins(found)
    assert result["margin_low_codes"] == pytest.approx(2.0)
    assert result["margin_high_codes"] == pytest.approx(7.0)
    assert result["margin_codes"] == pytest.approx(2.0)


def test_margin_picks_the_worse_end_in_both_orders():
    low_worse = levels.margins({0: [(0.005, 0.4)], 16: [(0.38, 0.4)]})
    high_worse = levels.margins({0: [(0.05, 0.4)], 16: [(0.39125, 0.4)]})
    assert low_worse["margin_codes"] == pytest.approx(0.8)
    assert high_worse["margin_codes"] == pytest.approx(0.4)


def test_margin_takes_the_worst_sample_and_its_own_reference():
    # the same level against a lower reference sits more codes up
    found = {0: [(0.02, 0.4), (0.02, 0.2), (0.025, 0.4)], 16: [(0.3, 0.4), (0.3, 0.32)]}
    result = levels.margins(found)
    assert result["margin_low_codes"] == pytest.approx(3.2)
    assert result["margin_high_codes"] == pytest.approx(3.0)


def test_script_prints_the_margin():
    done = subprocess.run([sys.executable, SCRIPT, VECTORS, CASES / "levels_bump.txt"], capture_output=True, text=True)
    assert done.returncode == 0
    # level 16 of the bump case lies on vref itself, one code above tap 63
    assert "margin_low_codes = 0\n" in done.stdout
    assert "margin_high_codes = -1\n" in done.stdout


@pytest.mark.parametrize("name", ["levels_count16_missing.txt", "levels_garbled.txt", "levels_absent.txt",
                                  "levels_no_decision.txt", "levels_bad_reference.txt"])
def test_bad_samples_fail(name):
    done = subprocess.run([sys.executable, SCRIPT, VECTORS, CASES / name], capture_output=True, text=True)
    assert done.returncode != 0
    assert "inl_lsb" not in done.stdout


def test_bad_vectors_fail():
    done = subprocess.run([sys.executable, SCRIPT, CASES / "levels_bump.txt", CASES / "levels_bump.txt"], capture_output=True, text=True)
    assert done.returncode != 0
