import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cycle  # noqa: E402

CASES = Path(__file__).parent / "cases"


QUARTER = 0.023 / 4


def test_codes_leave_the_margin():
    # taps of 6.25 mV: 100 mV sits on code 16, so the neighbours with 2 mV to spare are 15 and 17
    assert cycle.choose_codes(0.100, 0.400, 0.002) == (15, 17)
    # 103 mV: code 16 is 3 mV below, enough for 2 mV but not for a quarter of a 23 mV step
    assert cycle.choose_codes(0.103, 0.400, 0.002) == (16, 17)
    assert cycle.choose_codes(0.103, 0.400, QUARTER) == (15, 18)
    # 106 mV: code 16 is 6 mV below and code 17 marks 0.25 mV above
    assert cycle.choose_codes(0.106, 0.400, QUARTER) == (16, 18)


def test_codes_outside_the_range_fail():
    with pytest.raises(cycle.CycleError):
        cycle.choose_codes(0.004, 0.400, QUARTER)
    with pytest.raises(cycle.CycleError):
        cycle.choose_codes(0.391, 0.400, QUARTER)


def test_level_step_is_the_fitted_slope():
    assert cycle.level_step({1: 0.050, 8: 0.211, 16: 0.395}) == pytest.approx(0.023)
    # level 8 lifted by 9 mV sits a third of a count below the mean count, and tilts the fit by 9 mV / 338
    assert cycle.level_step({1: 0.050, 8: 0.220, 16: 0.395}) == pytest.approx(0.023 - 0.009 / 338, abs=1e-8)
    assert cycle.level_step({16: 0.395, 1: 0.050}) == pytest.approx(0.023)


@pytest.mark.parametrize("levels", [{1: 0.050}, {1: 0.395, 8: 0.211, 16: 0.050}, {1: 0.2, 16: 0.2}])
def test_level_step_needs_rising_levels(levels):
    with pytest.raises(cycle.CycleError):
        cycle.level_step(levels)


def test_cases_expect_high_below_and_low_above():
    # taps of 7 mV and a margin of 5.75 mV: 25 mV lies 4 mV above code 3 and 3 mV below code 4
    got = cycle.cases({1: 0.025, 8: 0.2065, 16: 0.390}, 0.448, QUARTER)
    assert got == [(1, 2, 1), (1, 5, 0), (8, 28, 1), (8, 31, 0), (16, 54, 1), (16, 57, 0)]


def test_mid_scale_follows_the_dac_largest_step():
    cycles = cycle.measured_cycles([(8, 28, 1), (8, 31, 0)])
    codes = [sum(bit << place for place, bit in enumerate(inputs["TH"])) for inputs in cycles[2:]]
    assert codes == [63, 28, 0, 31]
    assert all(sum(inputs["A"]) == 8 for inputs in cycles[2:])


def test_probe_levels_from_a_log():
    got, reference = cycle.probe_levels(cycle.values((CASES / "cycle_probe.log").read_text()))
    assert got == {1: pytest.approx(0.0501), 8: pytest.approx(0.2114), 16: pytest.approx(0.3952)}
    assert reference == pytest.approx(0.4402)


@pytest.mark.parametrize("name", ["cycle_probe_missing.log", "cycle_probe_garbled.log"])
def test_probe_without_a_level_fails(name):
    with pytest.raises(cycle.CycleError):
        cycle.probe_levels(cycle.values((CASES / name).read_text()))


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
    got = cycle.judge(found(0.025, 0.020, 1.2, 40e-9, 52e-9, slew=0.3e-9), [(1, 3, 1)], [2], 1.2, lambda slew: 2 * slew, 0.002)
    assert got == pytest.approx(12.6)
    # a falling DOUT crosses 80 % first, and its slew is still positive
    falling = found(0.025, 0.030, 0.0, 40e-9, 52e-9, slew=-0.3e-9)
    assert cycle.judge(falling, [(1, 4, 0)], [2], 1.2, lambda slew: 2 * slew, 0.002) == pytest.approx(12.6)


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
    assert cycle.judge(fast | slow, chosen, [2, 4], 1.2, no_setup, 0.002) == pytest.approx(16.5)
    slow = found(0.025, 0.020, 1.2, 40e-9, 56.5e-9, 2)
    fast = found(0.025, 0.030, 0.0, 80e-9, 92e-9, 4)
    assert cycle.judge(fast | slow, chosen, [2, 4], 1.2, no_setup, 0.002) == pytest.approx(16.5)


def test_wrong_decision_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.025, 0.020, 0.0, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup, 0.002)


def test_line_on_the_wrong_side_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.020, 0.025, 1.2, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup, 0.002)


def test_small_input_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.0215, 0.020, 1.2, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup, 0.002)


def test_input_under_a_quarter_step_fails_on_either_side():
    # 5 mV of input passes a 2 mV margin and fails a quarter of 23 mV, above and below the threshold
    assert cycle.judge(found(0.025, 0.020, 1.2, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup, 0.002) == pytest.approx(12)
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.025, 0.020, 1.2, 40e-9, 52e-9), [(1, 3, 1)], [2], 1.2, no_setup, QUARTER)
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.025, 0.030, 0.0, 40e-9, 52e-9), [(1, 4, 0)], [2], 1.2, no_setup, QUARTER)
    assert cycle.judge(found(0.025, 0.031, 0.0, 40e-9, 52e-9), [(1, 4, 0)], [2], 1.2, no_setup, QUARTER) == pytest.approx(12)


def test_slowest_mid_scale_case_in_both_orders():
    chosen = [(1, 2, 1), (8, 31, 0), (16, 56, 0)]
    early = found(0.050, 0.042, 1.2, 40e-9, 56e-9, 3)
    late = found(0.211, 0.218, 0.0, 80e-9, 97.2e-9, 5)
    other = found(0.395, 0.403, 0.0, 120e-9, 136.5e-9, 7)
    assert cycle.judge(early | late | other, chosen, [3, 5, 7], 1.2, no_setup, QUARTER) == pytest.approx(17.2)
    early = found(0.050, 0.042, 1.2, 40e-9, 57.3e-9, 3)
    late = found(0.211, 0.218, 0.0, 80e-9, 96.1e-9, 5)
    assert cycle.judge(early | late | other, chosen, [3, 5, 7], 1.2, no_setup, QUARTER) == pytest.approx(17.3)


def test_cases_and_cycles_must_pair():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.025, 0.020, 1.2, 40e-9, 52e-9), [(1, 3, 1), (1, 4, 0)], [2], 1.2, no_setup, 0.002)
    with pytest.raises(cycle.CycleError):
        cycle.judge({}, [], [], 1.2, no_setup, 0.002)


def test_decision_after_the_next_edge_fails():
    with pytest.raises(cycle.CycleError):
        cycle.judge(found(0.025, 0.020, 1.2, 40e-9, 61e-9), [(1, 3, 1)], [2], 1.2, no_setup, 0.002)


def test_log_values_and_missing_names():
    log = (CASES / "cycle_run.log").read_text()
    got = cycle.values(log)
    assert got["line_2"] == pytest.approx(0.0251)
    assert "threshold_2" not in got
    with pytest.raises(cycle.CycleError):
        cycle.need(got, "threshold_2")
