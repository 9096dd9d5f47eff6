import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cycle  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_codes_leave_two_millivolts():
    # taps of 6.25 mV: 100 mV sits on code 16, so the neighbours with 2 mV to spare are 15 and 17
    assert cycle.choose_codes(0.100, 0.400) == (15, 17)
    # 101 mV: code 16 is only 1 mV below, code 17 is 5.25 mV above
    assert cycle.choose_codes(0.101, 0.400) == (15, 17)
    # 103 mV: code 16 is 3 mV below
    assert cycle.choose_codes(0.103, 0.400) == (16, 17)


def test_codes_outside_the_range_fail():
    with pytest.raises(cycle.CycleError):
        cycle.choose_codes(0.001, 0.400)
    with pytest.raises(cycle.CycleError):
        cycle.choose_codes(0.397, 0.400)


def test_cases_expect_high_below_and_low_above():
    assert cycle.cases({1: 0.025, 16: 0.390}, 0.448) == [(1, 3, 1), (1, 4, 0), (16, 55, 1), (16, 56, 0)]


def test_measured_cycles_clear_a_row_and_write_it_back():
    cycles = cycle.measured_cycles([(1, 3, 1), (16, 56, 0)])
    assert cycles[0]["WEN"] == 0 and sum(cycles[0]["A"]) == 0
    assert cycles[1]["WEN"] == 1 and all(cycles[1]["WLS"])
    far, measured = cycles[2], cycles[3]
    assert far["TH"] == [1] * 6 and far["WEN"] == 1 and far["DIN"] == 0 and far["WLS"][0] == 1
    assert measured["TH"] == [1, 1, 0, 0, 0, 0] and measured["WEN"] == 1 and measured["DIN"] == 1
    assert measured["WLS"] == [1] + [0] * 15 and measured["A"] == [1] + [0] * 15
    far, measured = cycles[4], cycles[5]
    assert far["TH"] == [0] * 6 and far["DIN"] == 0 and far["WLS"][15] == 1 and sum(far["WLS"]) == 1
    assert measured["DIN"] == 1 and measured["WLS"][15] == 1 and sum(measured["A"]) == 16


def found(line, threshold, final, clock, dout, index=2, slew=0.1e-9):
    return {f"line_{index}": line, f"threshold_{index}": threshold, f"final_{index}": final,
            f"clock_{index}": clock, f"dout_{index}": dout, f"lower_{index}": dout - slew / 2,
            f"upper_{index}": dout + slew / 2}


def no_setup(slew):
    return 0.0


def test_setup_time_is_added_at_the_measured_slew():
    # a setup of twice the slew: 0.3 ns of slew adds 0.6 ns to 12 ns
    got = cycle.judge(found(0.025, 0.020, 1.2, 40e-9, 52e-9, slew=0.3e-9), [(1, 3, 1)], [2], 1.2, lambda slew: 2 * slew)
    assert got == pytest.approx(12.6)
    # a falling DOUT crosses 80 % first, and its slew is still positive
    falling = found(0.025, 0.030, 0.0, 40e-9, 52e-9, slew=-0.3e-9)
    assert cycle.judge(falling, [(1, 4, 0)], [2], 1.2, lambda slew: 2 * slew) == pytest.approx(12.6)


@pytest.mark.parametrize("name", ["rise_worse.lib", "fall_worse.lib"])
def test_setup_from_liberty_worst_edge_and_clock_slew(name):
    liberty = (CASES / "cycle_liberty" / name).read_text()
    # midway between the rows: 0.3 on the worse edge at the fastest clock, the hold table ignored
    assert cycle.setup_time(liberty, 0.3, "reg_cell", "D") == pytest.approx(0.3)
    assert cycle.setup_time(liberty, 0.1, "reg_cell", "D") == pytest.approx(0.25)
    assert cycle.setup_time(liberty, 0.5, "reg_cell", "D") == pytest.approx(0.4)


@pytest.mark.parametrize("name", ["garbled.lib", "no_setup.lib", "short_table.lib"])
def test_bad_liberty_fails(name):
    liberty = (CASES / "cycle_liberty" / name).read_text()
    with pytest.raises(cycle.CycleError):
        cycle.setup_time(liberty, 0.3, "reg_cell", "D")


def test_liberty_outside_its_table_or_without_the_cell_fails():
    liberty = (CASES / "cycle_liberty" / "rise_worse.lib").read_text()
    with pytest.raises(cycle.CycleError):
        cycle.setup_time(liberty, 0.6, "reg_cell", "D")
    with pytest.raises(cycle.CycleError):
        cycle.setup_time(liberty, 0.3, "other_cell", "D")
    with pytest.raises(cycle.CycleError):
        cycle.liberty_for(1.5)


def test_slowest_of_two_in_both_orders():
    chosen = [(1, 3, 1), (1, 4, 0)]
    fast = found(0.025, 0.020, 1.2, 40e-9, 52e-9, 2)
    slow = found(0.025, 0.030, 0.0, 80e-9, 96.5e-9, 4)
    assert cycle.judge(fast | slow, chosen, [2, 4], 1.2, no_setup) == pytest.approx(16.5)
    slow = found(0.025, 0.020, 1.2, 40e-9, 56.5e-9, 2)
    fast = found(0.025, 0.030, 0.0, 80e-9, 92e-9, 4)
    assert cycle.judge(fast | slow, chosen, [2, 4], 1.2, no_setup) == pytest.approx(16.5)


def test_wrong_decision_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.025, 0.020, 0.0, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup)


def test_line_on_the_wrong_side_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.020, 0.025, 1.2, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup)


def test_small_input_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.0215, 0.020, 1.2, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup)


def test_decision_after_the_next_edge_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.025, 0.020, 1.2, 40e-9, 61e-9), [(1, 3, 1)], [2], 1.2, no_setup)


def test_log_values_and_missing_names():
    log = (CASES / "cycle_run.log").read_text()
    got = cycle.values(log)
    assert got["line_2"] == pytest.approx(0.0251)
    assert "threshold_2" not in got
    with pytest.raises(cycle.CycleError):
        cycle.need(got, "threshold_2")
