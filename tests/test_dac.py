import math

import pytest

from bench_output import CASES, figures, run_script


def run(case):
    return run_script("dac.py", CASES / case)


def settle_ns(codes, tau_ns):
    return tau_ns * math.log(codes * 6.5 / 2.5)


# taps at k x 6.5 mV, vref_i 0.42 V, 80 uA; vth relaxes from the bit edge with a known tau per step
@pytest.mark.parametrize("case, up_tau, mid_tau, worst", [
    ("dac_mid_worst", 1.0, 1.5, "settle_0_32_ns"),
    ("dac_up_worst", 1.6, 1.0, "settle_0_63_ns"),
])
def test_known_taps_and_settling(case, up_tau, mid_tau, worst):
    result = run(case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["monotonic"] == 1
    assert values["lsb_mv"] == pytest.approx(6.5, rel=1e-3)
    assert values["tap63_mv"] == pytest.approx(409.5, rel=1e-3)
    assert values["string_pj"] == pytest.approx(0.672, rel=1e-3)
    assert values["settle_0_63_ns"] == pytest.approx(settle_ns(63, up_tau), abs=0.02)
    assert values["settle_63_0_ns"] == pytest.approx(settle_ns(63, 0.4), abs=0.02)
    assert values["settle_0_32_ns"] == pytest.approx(settle_ns(32, mid_tau), abs=0.02)
    assert values["settle_ns"] == values[worst]


def test_swapped_taps_are_not_monotonic():
    result = run("dac_nonmonotonic")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["monotonic"] == 0
    assert values["step_min_mv"] == pytest.approx(-6.5, rel=1e-3)


@pytest.mark.parametrize("case", ["dac_missing", "dac_garbled", "no_such_case"])
def test_bad_input_fails(case):
    result = run(case)
    assert result.returncode != 0
    assert "monotonic" not in result.stdout
