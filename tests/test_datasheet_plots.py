import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402

TABLE = """| corner | RB l (um) | ramp (V/ns) | turn-off (ns) | vref step (mV) | ground step (mV) | pedestal (LSB) |
|---|---|---|---|---|---|---|
| ss | 90 | 0.671 | 2.10 | -9.59 | -14.88 | 0.188 |
| ff | 380 | 0.664 | 1.81 | -24.58 | -17.39 | 0.260 |
"""


def test_ramp_table_known_rows(tmp_path):
    path = tmp_path / "ramp.md"
    path.write_text(TABLE)
    assert plots.ramp_table(path) == [("ss", 0.671, 0.188), ("ff", 0.664, 0.260)]


def test_ramp_table_garbled_row_fails(tmp_path):
    path = tmp_path / "ramp.md"
    path.write_text(TABLE.replace("0.260", "n/a"))
    with pytest.raises(plots.PlotError, match="unparsed"):
        plots.ramp_table(path)


def test_ramp_table_empty_fails(tmp_path):
    path = tmp_path / "ramp.md"
    path.write_text(TABLE.splitlines()[0] + "\n")
    with pytest.raises(plots.PlotError, match="no rows"):
        plots.ramp_table(path)


def test_printed_values_and_missing_file(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("wlp_rise_ns = 1.4163\nnoise line\nsh_fall_ns = -3.0e-01\n")
    found = plots.printed(path)
    assert found == {"wlp_rise_ns": 1.4163, "sh_fall_ns": -0.3}
    with pytest.raises(plots.PlotError, match="no cmpclk_rise_ns"):
        plots.need(found, "cmpclk_rise_ns", "phase tt")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.printed(tmp_path / "absent.log")


def test_sample_values_takes_samples_only(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlevels,tt,0.5,LSB,schematic\n"
                    "levels_mismatch,ss temp=0 sample 1,0.02,LSB,schematic\n"
                    "levels_mismatch,ss temp=85 sample 2,0.01,LSB,schematic\n")
    assert plots.sample_values(path, "levels_mismatch") == [0.02, 0.01]
    with pytest.raises(plots.PlotError, match="no samples"):
        plots.sample_values(path, "levels")
