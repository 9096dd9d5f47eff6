import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_wrapper_sequence_passes_around_a_behavioural_column(tmp_path):
    program = tmp_path / "function.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(CASES / "function_column.sv"),
                    str(ROOT / "benches/porcim_function.sv"), str(ROOT / "benches/column_stub.sv"),
                    str(ROOT / "rtl/porcim_seq.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout
    lines = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert lines["ok"] == "1" and lines["test_pass"] == "1" and lines["readback_errors"] == "0"
    assert [lines[f"c_{count}"] for count in (1, 8, 16)] == ["7", "26", "49"]
    # the deck takes the phase edges of the test mode's write from the CLK rise at 120 ns
    assert lines["first_write_ns"] == "120.05"
    # the deck stops its transient at 2530 ns, so the report must come before
    assert float(lines["report_ns"]) < 2530.0
