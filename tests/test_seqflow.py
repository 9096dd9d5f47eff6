import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seqflow  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"seqflow_{name}").read_text()


def test_clean_layout_gives_the_worst_slack_of_each_corner():
    violations, slacks = seqflow.figures(case("report.log"), case("route_clean.rpt"), case("drc_clean.lyrdb"))
    assert violations == 0
    assert slacks == {"slow": pytest.approx(0.0810), "fast": pytest.approx(0.1130)}


def test_worst_is_taken_in_both_orders():
    # setup below hold at the slow corner, hold below setup at the fast one
    report = case("report.log").replace("setup_slow_ns = 0.2140", "setup_slow_ns = -0.0500")
    report = report.replace("hold_fast_ns = 0.1130", "hold_fast_ns = -0.0200")
    _, slacks = seqflow.figures(report, case("route_clean.rpt"), case("drc_clean.lyrdb"))
    assert slacks == {"slow": pytest.approx(-0.05), "fast": pytest.approx(-0.02)}
    report = case("report.log").replace("hold_slow_ns = 0.0810", "hold_slow_ns = 0.3000")
    _, slacks = seqflow.figures(report, case("route_clean.rpt"), case("drc_clean.lyrdb"))
    assert slacks["slow"] == pytest.approx(0.2140)


def test_violations_add_up():
    report = case("report.log").replace("antenna_nets = 0", "antenna_nets = 4")
    violations, _ = seqflow.figures(report, case("route_two.rpt"), case("drc_three.lyrdb"))
    assert violations == 4 + 2 + 3


@pytest.mark.parametrize("old, new", [("hold_fast_ns = 0.1130\n", ""), ("setup_slow_ns = 0.2140", "setup_slow_ns = INF"),
                                      ("setup_fast_ns = 0.3825", "setup_fast_ns = 1e+30"),
                                      ("antenna_nets = 0", "antenna_nets = 1.5"), ("antenna_nets = 0\n", "")])
def test_missing_or_garbled_report_line_fails(old, new):
    with pytest.raises(seqflow.FlowError):
        seqflow.report_values(case("report.log").replace(old, new))


def test_a_slack_printed_twice_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.report_values(case("report.log") + "setup_slow_ns = 1.0\n")


def test_klayout_report_of_a_layout_without_fill():
    # a routed layout without fill, one density marker for each of 15 rules
    assert seqflow.drc_violations(case("drc_density.lyrdb")) == 15


def test_garbled_drc_reports_fail():
    with pytest.raises(seqflow.FlowError):
        seqflow.route_violations(case("route_garbled.rpt"))
    with pytest.raises(seqflow.FlowError):
        seqflow.drc_violations(case("drc_truncated.lyrdb"))
    with pytest.raises(seqflow.FlowError):
        seqflow.drc_violations("<report-database></report-database>")


def test_script_prints_figures_and_fails_on_a_missing_report(tmp_path):
    script = ROOT / "scripts/seqflow.py"
    names = [CASES / "seqflow_report.log", CASES / "seqflow_route_two.rpt", CASES / "seqflow_drc_clean.lyrdb"]
    result = subprocess.run([sys.executable, str(script), *map(str, names)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 2", "slack_slow_ns = 0.0810", "slack_fast_ns = 0.1130"]
    names[2] = tmp_path / "6_drc.lyrdb"
    result = subprocess.run([sys.executable, str(script), *map(str, names)], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
