import pytest

from bench_output import CASES, figures, run_script


def run(case):
    return run_script("comparator.py", CASES / case)


# one comparator: nine cycles at 0.05 V, a clearing cycle at -30 mV, nine at 0.41 V, another clearing cycle, nine
# at 0.23 V. each nine are +30, -30, 0 mV, then moves of 16 mV halving; trips at 0.6, -1.4 and 0.1 mV give
# brackets [0.5, 1], [-1.5, -1] and [0, 0.5] mV; delays after the clock's 50 % point as drawn
@pytest.mark.parametrize("case, low, high, mid, slow", [
    ("comparator_high_worst", 0.75, -1.25, 0.25, "high"),
    ("comparator_low_worst", -1.25, 0.75, 0.25, "low"),
    ("comparator_mid_worst", 0.75, 0.25, -1.25, "mid"),
])
def test_known_offsets_and_delays(case, low, high, mid, slow):
    result = run(case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_low_mv"] == pytest.approx(low, abs=0.01)
    assert values["offset_high_mv"] == pytest.approx(high, abs=0.01)
    assert values["offset_mid_mv"] == pytest.approx(mid, abs=0.01)
    assert values["offset_mv"] == pytest.approx(-1.25, abs=0.01)
    assert values["resolution_low_mv"] == pytest.approx(0.25, abs=0.01)
    assert values["correct_2mv"] == 1
    assert values[f"delay_fall_{slow}_ns"] == pytest.approx(1.2, abs=0.01)
    assert values[f"delay_rise_{slow}_ns"] == pytest.approx(0.9, abs=0.01)
    assert values[f"input_fall_{slow}_mv"] == pytest.approx(-30, abs=0.01)
    assert values["delay_ns"] == pytest.approx(1.2, abs=0.01)
    assert "hold_low" not in values


def test_trip_beyond_2mv_fails_the_check():
    result = run("comparator_offset_3mv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_low_mv"] == pytest.approx(2.75, abs=0.01)
    assert values["offset_mv"] == pytest.approx(2.75, abs=0.01)
    assert values["correct_2mv"] == 0


def test_dout_rising_in_reset_fails():
    result = run("comparator_hold_lost")
    assert result.returncode != 0
    assert "lost its decision" in result.stderr
    assert "offset_mv" not in result.stdout


@pytest.mark.parametrize("case", ["comparator_not_cleared", "comparator_mid_not_cleared"])
def test_clearing_cycle_decided_high_fails(case):
    result = run(case)
    assert result.returncode != 0
    assert "clearing cycle" in result.stderr


@pytest.mark.parametrize("case", ["comparator_disordered", "dac_missing", "comparator_garbled", "comparator_two_modes", "no_such_case"])
def test_bad_input_fails(case):
    result = run(case)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
