import pytest

from bench_output import CASES, figures, run_script


def run(case):
    return run_script("hnm.py", CASES / case)


# ideal steps: curve A switches at Q = a, curve B at QB = b, rails at 1 V
# low lobe min(a, 1 - b), high lobe min(1 - a, b)
@pytest.mark.parametrize("case, low, high", [
    ("hnm_low_lobe", 300.0, 500.0),
    ("hnm_high_lobe", 500.0, 300.0),
])
def test_step_curves(case, low, high):
    result = run(case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hnm_lobe_low_mv"] == pytest.approx(low, abs=3)
    assert values["hnm_lobe_high_mv"] == pytest.approx(high, abs=3)
    assert values["hnm_mv"] == pytest.approx(300.0, abs=3)


@pytest.mark.parametrize("case", ["hnm_missing", "hnm_garbled", "no_such_case"])
def test_bad_input_fails(case):
    result = run(case)
    assert result.returncode != 0
    assert "hnm_mv" not in result.stdout
