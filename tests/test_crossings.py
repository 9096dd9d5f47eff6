import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"
COLUMN = {column.heading: column for column in crossings.COLUMNS}


@pytest.fixture
def bounds():
    return crossings.limits(ROOT / "signoff" / "porcim.toml")


@pytest.fixture
def known():
    return crossings.read_values(CASES / "values.csv")


def cells(lines, crossing):
    """{heading: cell} of one crossing's line of the table."""
    line = next(line for line in lines if line.startswith(f"| {crossing} ("))
    words = [word.strip() for word in line.strip("|").split("|")]
    return dict(zip([column.heading for column in crossings.COLUMNS] + ["result"], words[1:]))


def test_crossings_cover_the_window():
    assert len(crossings.CROSSINGS) == 6
    for where in crossings.CROSSINGS.values():
        assert where["process"] in ("ss", "ff") and where["passives"] in ("wcs", "bcs")
        assert where["vdd"] in (1.08, 1.32) and where["temp"] in (0, 85)
    assert crossings.CROSSINGS["ff_bcs_low_hot"] == {"process": "ff", "vdd": 1.08, "temp": 85, "passives": "bcs"}
    assert crossings.CROSSINGS["ss_bcs_hot"] == {"process": "ss", "vdd": 1.08, "temp": 85, "passives": "bcs"}


def test_configuration_runs_every_block_bench_at_the_crossings(monkeypatch):
    monkeypatch.chdir(ROOT)
    project = tomllib.loads((ROOT / "signoff" / "porcim.toml").read_text())
    config = tomllib.loads(crossings.configuration(project))
    assert {bench["name"] for bench in config["bench"]} == {
        "levels", "pedestal", "phase", "cycle", "dac", "comparator", "hnm", "write_skew"}
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ff_wcs_high_cold"]["vdd"] == 1.32 and corners["ff_wcs_high_cold"]["temp"] == 0
    assert {corners["ff_wcs_high_cold"][kind] for kind in ("res", "cap", "hbt")} == {"wcs"}
    assert [cell["name"] for cell in config["cell"]] == [cell["name"] for cell in project["cell"]]
    assert config["spice"]["options"] == project["spice"]["options"]
    assert all(spec["stretch"] and "max" not in spec and "min" not in spec for spec in config["spec"])
    assert "include" not in config


def test_configuration_without_a_bench_fails():
    project = tomllib.loads((ROOT / "signoff" / "porcim.toml").read_text())
    project["bench"] = [bench for bench in project["bench"] if bench["name"] != "hnm"]
    with pytest.raises(crossings.CrossingError, match="hnm"):
        crossings.configuration(project)


def test_limits_follow_the_include(monkeypatch):
    monkeypatch.chdir(ROOT)
    found = crossings.limits(CASES / "limits_top.toml")
    assert found == {"levels": (None, 0.25), "comparator_offset": (None, None), "range_margin": (2, None)}


def test_project_limits_of_the_judged_rows(bounds):
    assert bounds["levels"] == (None, 0.25)
    assert bounds["range_margin"] == (2, None)
    assert bounds["pedestal"] == (None, 0.25)
    assert bounds["cycle"] == (None, 20)
    assert bounds["dac_monotonic"] == (1, None)
    assert bounds["hold_margin"] == (120, None)
    assert bounds["write_skew"] == (1, None)
    assert bounds["comparator_offset"] == (None, None)


@pytest.mark.parametrize("case", ["limits_garbled.toml", "no_such_limits.toml"])
def test_bad_limits_fail(case):
    with pytest.raises(crossings.CrossingError):
        crossings.limits(CASES / case)


def test_known_values(known):
    assert known[("levels.inl_lsb", "ss_bcs_hot")] == 0.26
    assert known[("hnm.hnm_mv", "ff_bcs_low_hot")] == 402.7
    assert ("cycle.cycle_ns", "ff_bcs_low_cold") not in known
    # rows of the locked limits in the same file are not crossing figures
    assert not any(figure == "levels" for figure, _ in known)


@pytest.mark.parametrize("case, words", [
    ("garbled.csv", "not a number"),
    ("not_finite.csv", "not finite"),
    ("twice.csv", "twice"),
    ("foreign_corner.csv", "not a crossing"),
    ("headless.csv", "no row, where and value"),
    ("no_such_values.csv", "missing"),
])
def test_bad_values_fail(case, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.read_values(CASES / case)


def test_compute_phase_is_csf_rise_after_cs_rise(known):
    # 8.85 ns - 1.10 ns; a swapped subtraction gives -7.75
    assert crossings.figure(COLUMN["compute phase"], known, "ss_wcs_cold") == pytest.approx(7.75)
    assert crossings.figure(COLUMN["cycle"], known, "ff_bcs_low_cold") is None


@pytest.mark.parametrize("heading, value, text, status", [
    ("levels", 0.125, "0.125", "met"),
    ("levels", 0.25, "0.250", "met"),
    ("levels", 0.5, "0.500, over 0.25", "missed"),
    ("levels", -0.1, "-0.100, negative against a maximum", "missed"),
    ("range margin", 2.5, "2.50", "met"),
    ("range margin", 1.25, "1.25, under 2", "missed"),
    ("cycle", 19.9, "19.90", "met"),
    ("cycle", 40.0, "40.00, over 20", "missed"),
    ("hold margin", 240.0, "240", "met"),
    ("hold margin", 60.0, "60, under 120", "missed"),
    ("dac monotonic", 0, "0, under 1", "missed"),
    ("write skew", 1, "1", "met"),
    ("comparator offset", -0.42, "-0.42", "reported"),
    ("CMPCLK after CLK", 12.14, "12.14", "reported"),
    ("cycle", None, "no value", "no value"),
    ("comparator offset", None, "no value", "no value"),
])
def test_judge(bounds, heading, value, text, status):
    column = COLUMN[heading]
    limit = bounds[column.row] if column.row else (None, None)
    assert crossings.judge(column, value, limit) == (text, status)


def test_table_of_known_values(known, bounds):
    lines, failures = crossings.table(known, bounds)
    assert lines[0].startswith("| crossing | levels (LSB) | range margin (codes) |")
    assert lines[2].startswith("| limit | at most 0.25 | at least 2 | at most 0.25 | reported | reported | at most 20 |")
    cold = cells(lines, "ss_wcs_cold")
    assert cold["levels"] == "0.011" and cold["compute phase"] == "7.75" and cold["cycle"] == "17.72"
    assert cold["comparator offset"] == "-0.42" and cold["hold margin"] == "420"
    assert cold["result"] == "every figure met"
    assert cells(lines, "ss_bcs_hot")["result"] == "missed: levels, cycle"
    assert cells(lines, "ff_bcs_low_hot")["range margin"] == "1.90, under 2"
    assert cells(lines, "ff_wcs_high_cold")["result"] == "missed: dac monotonic"
    low_cold = cells(lines, "ff_bcs_low_cold")
    assert low_cold["cycle"] == "no value" and low_cold["result"] == "no value: cycle"
    assert sorted(failures) == sorted([
        ("ss_bcs_hot", "levels", "missed"), ("ss_bcs_hot", "cycle", "missed"),
        ("ff_bcs_low_hot", "range margin", "missed"), ("ff_wcs_high_cold", "dac monotonic", "missed"),
        ("ff_bcs_low_cold", "cycle", "no value")])
    bottom = dict(zip([column.heading for column in crossings.COLUMNS], [word.strip() for word in lines[-1].strip("|").split("|")][1:]))
    assert bottom["levels"] == "0.260 (ss_bcs_hot)"
    assert bottom["range margin"] == "1.90 (ff_bcs_low_hot)"
    assert bottom["hold margin"] == "395 (ss_wcs_hot)"
    assert bottom["comparator offset"] == "-0.42 to 0.40"
    assert bottom["dac monotonic"] == "0 (ff_wcs_high_cold)"
    assert bottom["compute phase"] == "7.12 to 8.73"


def test_a_column_without_its_row_fails(known, bounds):
    del bounds["hold_margin"]
    with pytest.raises(crossings.CrossingError, match="hold_margin"):
        crossings.table(known, bounds)


@pytest.mark.parametrize("first, second", [(0.10, 0.20), (0.20, 0.10)])
def test_worst_of_a_maximum_in_both_orders(bounds, first, second):
    values = {("levels.inl_lsb", "ss_wcs_cold"): first, ("levels.inl_lsb", "ff_bcs_low_hot"): second}
    where = "ss_wcs_cold" if first > second else "ff_bcs_low_hot"
    assert crossings.worst(COLUMN["levels"], values, bounds["levels"]) == f"0.200 ({where})"


@pytest.mark.parametrize("first, second", [(150.0, 300.0), (300.0, 150.0)])
def test_worst_of_a_minimum_in_both_orders(bounds, first, second):
    values = {("hnm.hnm_mv", "ss_bcs_hot"): first, ("hnm.hnm_mv", "ff_wcs_high_cold"): second}
    where = "ss_bcs_hot" if first < second else "ff_wcs_high_cold"
    assert crossings.worst(COLUMN["hold margin"], values, bounds["hold_margin"]) == f"150 ({where})"


def test_worst_names_every_crossing_that_shares_it(known, bounds):
    assert crossings.worst(COLUMN["write skew"], known, bounds["write_skew"]) == "1 (every crossing)"
    values = {("hnm.hnm_mv", "ss_wcs_hot"): 150.0, ("hnm.hnm_mv", "ss_bcs_hot"): 150.0, ("hnm.hnm_mv", "ss_wcs_cold"): 300.0}
    assert crossings.worst(COLUMN["hold margin"], values, bounds["hold_margin"]) == "150 (ss_wcs_hot, ss_bcs_hot)"


def test_worst_without_any_value(bounds):
    assert crossings.worst(COLUMN["cycle"], {}, bounds["cycle"]) == "no value"


def test_reasons_name_the_crossing_rows_alone():
    found = crossings.reasons((CASES / "sim.log").read_text())
    assert len(found) == 1
    assert found[0].startswith("crossing_cycle_cycle_ns: 1 of 6 runs gave no value: at ff_bcs_low_cold")


def test_report_lists_every_failure(known, bounds):
    text, failures = crossings.report(known, bounds, (CASES / "sim.log").read_text(), "commit abc1234")
    assert "on commit abc1234." in text
    assert "- ff_bcs_low_cold: cycle, no value" in text
    assert "- ss_bcs_hot: levels, missed" in text
    assert "- crossing_cycle_cycle_ns: 1 of 6 runs gave no value" in text
    assert len(failures) == 5


def test_failed_simulation_fails(tmp_path, bounds):
    with pytest.raises(crossings.CrossingError, match="ended with 2"):
        crossings.collect(tmp_path, "SIGNOFF ERROR: a bad key\n", 2, bounds, "commit abc1234")
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.collect(tmp_path, "", 0, bounds, "commit abc1234")
