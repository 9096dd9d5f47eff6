import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seqbench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "seqbench"


@pytest.mark.parametrize("case, expected", [("clean.log", 0), ("two_failures.log", 2)])
def test_known_output(case, expected):
    assert seqbench.failures((CASES / case).read_text()) == expected


@pytest.mark.parametrize("case", ["garbled.log", "unfinished.log", "miscounted.log", "no_checks.log",
                                  "twice.log", "empty.log"])
def test_bad_output_fails(case):
    with pytest.raises(seqbench.SeqbenchError):
        seqbench.failures((CASES / case).read_text())


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "seqbench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert "failures" not in result.stdout


def test_simulated_summary_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(seqbench, "SOURCES", [str(CASES / "finishes.sv")])
    assert seqbench.failures(seqbench.simulate(tmp_path)) == 1


@pytest.mark.parametrize("sources", [["broken.sv"], ["finishes.sv", "no_such_file.sv"]])
def test_compile_error_fails(tmp_path, monkeypatch, sources):
    monkeypatch.setattr(seqbench, "SOURCES", [str(CASES / name) for name in sources])
    with pytest.raises(seqbench.SeqbenchError):
        seqbench.simulate(tmp_path)
