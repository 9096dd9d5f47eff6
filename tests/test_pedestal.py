import pytest

import bench_output
from bench_output import figures, run_script

CASES = bench_output.CASES / "pedestal"


def run(*arguments, environment=None):
    return run_script("pedestal.py", *arguments, environment=environment)


printed = figures


def test_known_answer():
    # units 0-7 step 4 mV further at vref than at ground, units 8-15 step 1 mV less, over a 0.5 V swing
    result = run(str(CASES / "known.dat"))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["pedestal_lsb"] == pytest.approx(0.048, abs=1e-6)
    assert figures["step_vref_mv"] == pytest.approx(-4.5, abs=1e-6)
    assert figures["step_ground_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["ramp_v_per_ns"] == pytest.approx(1.0, rel=1e-6)
    assert figures["turnoff_ns"] == pytest.approx(1.6, rel=1e-6)
    assert figures["cs_end_mv"] == pytest.approx(0.2, rel=1e-6)


def test_reads_signoff_dir(tmp_path):
    (tmp_path / "pedestal.dat").write_text((CASES / "known.dat").read_text())
    result = run(environment={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["pedestal_lsb"] == pytest.approx(0.048, abs=1e-6)


@pytest.mark.parametrize("case", ["missing.dat", "garbled.dat", "failed_measure.dat", "short.dat"])
def test_bad_input_fails(case):
    result = run(str(CASES / case))
    assert result.returncode != 0
    assert "pedestal_lsb" not in result.stdout
