import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seqreset  # noqa: E402

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / f"seqreset_{name}.log").read_text()


def test_counts_are_read():
    assert seqreset.unknown_outputs(log("functional"), "functional") == 3
    assert seqreset.unknown_outputs(log("test"), "test") == 0


def test_a_log_of_the_other_run_fails():
    with pytest.raises(seqreset.ResetError):
        seqreset.unknown_outputs(log("functional"), "test")
    with pytest.raises(seqreset.ResetError):
        seqreset.unknown_outputs(log("test"), "functional")


@pytest.mark.parametrize("name, run", [("not_done", "test"), ("not_cleared", "functional"),
                                       ("garbled", "functional"), ("missing", "functional")])
def test_unfinished_garbled_or_missing_fails(name, run):
    with pytest.raises(seqreset.ResetError):
        seqreset.unknown_outputs(log(name), run)


def test_a_count_printed_twice_fails():
    with pytest.raises(seqreset.ResetError):
        seqreset.unknown_outputs(log("test") + "unknown_outputs = 0\n", "test")


def simulate(tmp_path, rtl, run):
    program = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "benches/porcim_reset.sv"),
                    str(ROOT / "benches/column_stub.sv"), str(rtl)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+{run}"], capture_output=True, text=True, check=True)
    return result.stdout


def test_sequencer_leaves_no_output_unknown(tmp_path):
    rtl = ROOT / "rtl/porcim_seq.sv"
    assert seqreset.unknown_outputs(simulate(tmp_path, rtl, "functional"), "functional") == 0
    assert seqreset.unknown_outputs(simulate(tmp_path, rtl, "test"), "test") == 0


def test_a_register_left_out_of_reset_is_counted(tmp_path):
    # A loses its reset value: its sixteen bits stay unknown until the first rise after the release
    text = (ROOT / "rtl/porcim_seq.sv").read_text()
    assert "      A     <= '0;\n" in text
    rtl = tmp_path / "porcim_seq.sv"
    rtl.write_text(text.replace("      A     <= '0;\n", "", 1))
    output = simulate(tmp_path, rtl, "test")
    assert seqreset.unknown_outputs(output, "test") == 16
    assert "unknown A[15]" in output and "unknown WLS[0]" not in output


def test_script_prints_the_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/seqreset.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "unknown_outputs = 0"


def test_script_without_a_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/seqreset.py"), str(tmp_path / "absent")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/usr/local/bin"})
    assert result.returncode != 0 and "unknown_outputs" not in result.stdout
