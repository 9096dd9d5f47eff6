import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
MODEL = ROOT / "model" / "porcim_model.sv"


def icarus(folder, source):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    (folder / "bench.sv").write_text(source)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(folder / "bench.sv"), str(MODEL)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


# erf

POINTS = (-3.0, -1.7, -0.8, -0.3, -0.05, 0.0, 0.05, 0.3, 0.8, 1.7, 3.0)


def test_erf_against_python(tmp_path):
    calls = "\n".join(f'    $display("%.12e %.12e", {x!r}, dut.erf({x!r}));' for x in POINTS)
    output = icarus(tmp_path, f"""`timescale 1ns / 1ps
module bench;
  logic dout;
  porcim_model dut (.CLK(1'b0), .A('0), .WLS('0), .WEN(1'b0), .DIN(1'b0), .TH('0), .DOUT(dout));
  initial begin
{calls}
    $finish(0);
  end
endmodule
""")
    rows = [line.split() for line in output.splitlines()]
    assert len(rows) == len(POINTS)
    for (x, value), point in zip(rows, POINTS):
        assert float(x) == pytest.approx(point)
        # Abramowitz and Stegun 7.1.26 holds 1.5e-7
        assert abs(float(value) - math.erf(point)) < 1.5e-7


# the model against its own equations in Python

PARAMETERS = {
    "VREF_I": 0.452, "VDD": 1.2, "CU": 26.0e-15, "CU_SLOPE": 0.4e-15, "CPAR": 70.0e-15, "CPAR_SLOPE": -8.0e-15,
    "VT_GND": 0.25, "VT_REF": 0.32, "BETA_GND": 60e-6, "BETA_REF": 45e-6, "CCH": 1.3e-15, "COL": 0.2e-15,
    "RAMP_GND": 1.0e9, "RAMP_REF": 1.2e9, "DROP_GND": -2.5e-3, "DROP_REF": -5e-3, "QSH0": 18e-15, "QSH1": -20e-15, "QSH2": 3e-15, "VCL0": -4e-3,
}


def expected_levels(p):
    def step(source, vt, beta, ramp):
        spread = math.sqrt(2 * ramp * p["CU"] / beta)
        overdrive = p["VDD"] - source - vt
        return (-(p["COL"] + p["CCH"] / 2) / p["CU"] * math.sqrt(math.pi) / 2 * spread * math.erf(overdrive / spread)
                - p["COL"] / p["CU"] * (source + vt))

    def unit(v):
        return p["CU"] * v + p["CU_SLOPE"] * v * v / 2

    def line(v):
        return p["CPAR"] * v + p["CPAR_SLOPE"] * v * v / 2

    def share(v):
        return p["QSH0"] + p["QSH1"] * v + p["QSH2"] * v * v

    source = p["VREF_I"] + p["DROP_REF"]
    high = source + step(source, p["VT_REF"], p["BETA_REF"], p["RAMP_REF"])
    low = p["DROP_GND"] + step(p["DROP_GND"], p["VT_GND"], p["BETA_GND"], p["RAMP_GND"])
    found = []
    for count in range(17):
        held = count * unit(high) + (16 - count) * unit(low) + line(p["VCL0"])
        bottom, top = -1.0, 2.0
        for _ in range(200):
            middle = (bottom + top) / 2
            if 16 * unit(middle) + line(middle) - share(middle) > held:
                top = middle
            else:
                bottom = middle
        found.append(middle)
    return found


def test_model_levels_follow_the_equations(tmp_path):
    levels = model.run_model(tmp_path, dict(PARAMETERS))
    for got, wanted in zip(levels, expected_levels(PARAMETERS)):
        assert got == pytest.approx(wanted, abs=2e-6)


def test_model_levels_plain_share_without_charge_terms(tmp_path):
    plain = dict(PARAMETERS, CU_SLOPE=0.0, CPAR_SLOPE=0.0, CCH=0.0, COL=0.0, DROP_GND=0.0, DROP_REF=0.0,
                 QSH0=0.0, QSH1=0.0, QSH2=0.0, VCL0=0.0)
    levels = model.run_model(tmp_path, plain)
    for count, got in enumerate(levels):
        assert got == pytest.approx(count * 0.452 * 26.0 / (16 * 26.0 + 70.0), abs=1e-7)


def test_decision_follows_the_count(tmp_path):
    # count 4 against code 10: the line lies at 96.7 mV against 70.6 mV, then count 2 at 48.4 mV lies below it
    output = icarus(tmp_path, """`timescale 1ns / 1ps
module bench;
  logic clk = 1'b0, wen = 1'b1, dout;
  logic [15:0] a = 16'h000f, wls = 16'h00ff;
  porcim_model #(.VREF_I(0.452), .CU(26e-15), .CPAR(70e-15), .CCH(0.0), .COL(0.0), .DROP_GND(0.0), .DROP_REF(0.0),
                 .QSH0(0.0), .QSH1(0.0), .VCL0(0.0))
      dut (.CLK(clk), .A(a), .WLS(wls), .WEN(wen), .DIN(1'b1), .TH(6'd10), .DOUT(dout));
  initial begin
    #5 clk = 1'b1;
    #14.9 $display("before %b", dout);
    #0.2 $display("after %b %.6f", dout, dut.line);
    clk = 1'b0;
    wen = 1'b0;
    a = 16'h0003;
    #5 clk = 1'b1;
    #15.1 $display("lower %b %.6f", dout, dut.line);
    $finish(0);
  end
endmodule
""")
    lines = output.splitlines()
    assert lines[0] == "before 0"
    assert lines[1].startswith("after 1 0.0967")
    assert lines[2].startswith("lower 0 0.0483")


# measurement code

def linear_sweep(beta, threshold, source, step=0.005, top=1.2):
    gate = [k * step for k in range(int(round(top / step)) + 1)]
    current = [max(0.0, beta * (g - source - threshold - model.DRAIN_STEP / 2) * model.DRAIN_STEP) for g in gate]
    return gate, current


@pytest.mark.parametrize("source", [0.0, 0.45])
def test_threshold_and_beta_known(source):
    gate, current = linear_sweep(50e-6, 0.3, source)
    threshold, beta = model.threshold_and_beta(gate, current, source)
    assert threshold == pytest.approx(0.3, abs=1e-9)
    assert beta == pytest.approx(50e-6, rel=1e-9)


def test_threshold_takes_the_steepest_point():
    # mobility loss flattens the top: the largest slope, at the knee, sets both figures
    gate, current = linear_sweep(50e-6, 0.3, 0.0)
    current = [i / (1 + 0.5 * max(0.0, g - 0.5)) for g, i in zip(gate, current)]
    threshold, beta = model.threshold_and_beta(gate, current, 0.0)
    assert threshold == pytest.approx(0.3, abs=1e-9)
    assert beta == pytest.approx(50e-6, rel=1e-6)


def test_threshold_sweep_must_rise_and_conduct():
    gate, current = linear_sweep(50e-6, 0.3, 0.0)
    with pytest.raises(model.ModelError):
        model.threshold_and_beta(gate[::-1], current[::-1], 0.0)
    with pytest.raises(model.ModelError):
        model.threshold_and_beta(gate, [0.0] * len(gate), 0.0)


def sequence_rows(start, vdd=1.2, ramp=1e9, line=-4e-3, plate=0.45, step=-6e-3):
    """CSF rises 1 ns into the cycle, CS falls from vdd at ramp, SH rises in 0.3 ns from 3 ns after CS reaches 0."""
    rise = start + 1e-9
    floor = rise + vdd / ramp
    share = floor + 3e-9
    rows = []
    for k in range(2001):
        t = start + k * 10e-12
        csf = vdd if t >= rise else 0.0
        cs = vdd if t < rise else max(0.0, vdd - ramp * (t - rise))
        sh = min(vdd, max(0.0, vdd * (t - share) / 0.3e-9))
        top = plate + (step if t >= floor else 0.0)
        rows.append([t, csf, cs, sh, line if t < share + 0.3e-9 else 0.2, top])
    return rows


@pytest.mark.parametrize("ramp", [0.8e9, 1.6e9])
def test_share_sequence_known(ramp):
    found = model.share_sequence(sequence_rows(20e-9, ramp=ramp), 1.2, 20e-9, 0.3)
    assert found["ramp"] == pytest.approx(ramp, rel=1e-6)
    assert found["line"] == pytest.approx(-4e-3, abs=1e-9)
    assert found["step"] == pytest.approx(-6e-3, abs=1e-9)


def test_share_sequence_without_a_ramp_fails():
    rows = sequence_rows(20e-9)
    for row in rows:
        row[model.CS] = 1.2
    with pytest.raises(model.ModelError):
        model.share_sequence(rows, 1.2, 20e-9, 0.3)


def test_quadratic_and_line_known():
    points = [(x, 2.0 - 3.0 * x + 0.5 * x * x) for x in model.LINE_POINTS]
    assert model.quadratic(points) == pytest.approx([2.0, -3.0, 0.5])
    assert model.line_fit([(x, 4.0 + 2.0 * x) for x in model.LINE_POINTS]) == pytest.approx((4.0, 2.0))


def ramp_levels(step=0.022, offset=0.03):
    return [offset + step * count for count in range(17)]


@pytest.mark.parametrize("first, second, worst", [(0.002, -0.001, 3), (0.001, -0.002, 12)])
def test_worst_error_in_both_orders(first, second, worst):
    spice = ramp_levels()
    shifted = list(spice)
    shifted[3] += first
    shifted[12] += second
    error, count, slope = model.worst_error(shifted, spice)
    assert slope == pytest.approx(0.022)
    assert count == worst
    assert error == pytest.approx(0.002 / 0.022)


def test_worst_error_is_in_transistor_lsb():
    # the same 2 mV against levels twice as steep is half the error
    spice = ramp_levels(step=0.044)
    error, _, _ = model.worst_error([v + 0.002 for v in spice], spice)
    assert error == pytest.approx(0.002 / 0.044)


def test_worst_error_needs_seventeen_levels():
    with pytest.raises(model.ModelError):
        model.worst_error(ramp_levels()[:16], ramp_levels())


# parsing

def test_model_output_known():
    levels, taps = model.model_output((CASES / "output.txt").read_text())
    assert levels[16] == pytest.approx(0.03 + 0.022 * 16)
    assert taps[63] == pytest.approx(63 * 0.45 / 64)


@pytest.mark.parametrize("case", ["output_garbled.txt", "output_level_missing.txt", "output_level_twice.txt"])
def test_bad_model_output_fails(case):
    with pytest.raises(model.ModelError):
        model.model_output((CASES / case).read_text())


def test_printed_values():
    log = "Note: no compatibility mode\nvref_i = 4.521000e-01\nshare_0             =  2.70914e-14 from=  5.00000e-10 to=  4.00000e-09\n"
    assert model.printed(log, ["vref_i", "share_0"]) == {"vref_i": 0.4521, "share_0": 2.70914e-14}


@pytest.mark.parametrize("log", ["vref_i = 4.5x-01\n", "other = 1\n", "vref_i = nan\n", "vref_i = failed\n", ""])
def test_printed_bad_or_missing_fails(log):
    with pytest.raises(model.ModelError):
        model.printed(log, ["vref_i"])


@pytest.mark.parametrize("case", ["sweep_garbled.txt", "sweep_short_row.txt", "no_such_file.txt"])
def test_bad_wrdata_fails(case):
    with pytest.raises(model.ModelError):
        model.read_columns(CASES / case, 2)


def test_tapped_array_exposes_the_plates():
    text = model.tapped_array((CASES / "array.spice").read_text())
    header = text.splitlines()[0].split()
    assert header[1] == "porcim_carray_taps"
    assert header[2:] == [f"D{k}" for k in range(16)] + ["CL", "CS", "SH", "RSTL", "VSS"] + [f"t{k}" for k in range(16)]
    assert text.rstrip().endswith(".ends porcim_carray_taps")


def test_tapped_array_needs_every_plate():
    with pytest.raises(model.ModelError):
        model.tapped_array((CASES / "array_plate_missing.spice").read_text())


def test_bench_without_its_corner_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py")], capture_output=True, text=True,
                          cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "err_lsb" not in done.stdout


def test_column_trim_known_and_missing():
    text = "xarray D0 CL CS SH RSTL VSS porcim_carray\nxtrim CL VSS cap_cmim w=3.65u l=3.65u\nxcmp CL VTH porcim_cmp\n"
    assert model.column_trim(text) == "cap_cmim w=3.65u l=3.65u"
    assert model.column_trim((ROOT / "netlist" / "porcim_column.spice").read_text()).startswith("cap_cmim")
    with pytest.raises(model.ModelError, match="0 line trims"):
        model.column_trim(text.replace("xtrim", "xtrimmed"))
    with pytest.raises(model.ModelError, match="2 line trims"):
        model.column_trim(text + "xtrim CL VSS cap_cmim w=1u l=1u\n")
