#!/usr/bin/env python3
"""The real-number model of the column (model/porcim_model.sv) against the transistor levels at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import levels  # noqa: E402

UNITS = 16
COUNTS = 17
TAPS = 64
LINE_POINTS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
AC_HZ = 1e6
DRAIN_STEP = 0.01
RAMP_WINDOW = 0.2
SPICE_MINUTES = 10
LEVELS_MINUTES = 20

# MC as the array draws it
MC = "sg13_lv_nmos w=0.3u l=0.5u ad=0.102p pd=1.28u as=0.102p ps=1.28u"
COLUMN = ROOT / "netlist" / "porcim_column.spice"

# the levels deck's own code, 32, on the comparator's other input
THRESHOLD_CODE = 32


class ModelError(Exception):
    pass


# ngspice and Icarus output

# print gives 'name = value', meas 'name = value from= ... to= ...'
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)(\s.*)?$", re.I)


def printed(log, names):
    """{name: value} for each name that the log prints as 'name = number'; every name must be there."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{match.group(1)}: not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{match.group(1)}: not a finite number")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the run printed no {', '.join(missing)}")
    return found


def read_columns(path, count):
    """Rows [scale, value, ...] of an ngspice wrdata file of count vectors."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ModelError(f"{path}:{number}: {len(fields)} columns, not {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: not a finite number")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 3:
        raise ModelError(f"{path}: {len(rows)} rows")
    return rows


def model_output(text):
    """Levels 0 to 16 and taps 0 to 63 from the model's testbench, each exactly once."""
    found = {"level": {}, "tap": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in found:
            raise ModelError(f"model output line {number}: {line!r}")
        try:
            index, volts = int(words[1]), float(words[2])
        except ValueError:
            raise ModelError(f"model output line {number}: {line!r}") from None
        if not math.isfinite(volts) or index in found[words[0]]:
            raise ModelError(f"model output line {number}: {line!r}")
        found[words[0]][index] = volts
    for kind, size in (("level", COUNTS), ("tap", TAPS)):
        if sorted(found[kind]) != list(range(size)):
            raise ModelError(f"the model printed {kind}s {sorted(found[kind])}, not 0 to {size - 1}")
    return [found["level"][count] for count in range(COUNTS)], [found["tap"][code] for code in range(TAPS)]


# measurements

def threshold_and_beta(gate, current, source, drain_step=DRAIN_STEP):
    """MC's threshold (gate to source) and beta from a linear-region sweep, by the line through the
    point of largest transconductance: I / Vds = beta (Vgs - Vt - Vds / 2)."""
    if len(gate) != len(current) or len(gate) < 5:
        raise ModelError("a threshold sweep needs five points or more")
    if any(later <= earlier for earlier, later in zip(gate, gate[1:])):
        raise ModelError("the gate sweep does not rise")
    conductance = [value / drain_step for value in current]
    slopes = [(conductance[k + 1] - conductance[k - 1]) / (gate[k + 1] - gate[k - 1]) for k in range(1, len(gate) - 1)]
    best = max(range(len(slopes)), key=lambda k: slopes[k])
    beta = slopes[best]
    if not beta > 0:
        raise ModelError("the channel never conducts")
    point = best + 1
    threshold = gate[point] - conductance[point] / beta - drain_step / 2 - source
    if not 0 < threshold < gate[-1] - source:
        raise ModelError(f"a threshold of {threshold:.3f} V lies outside the sweep")
    return threshold, beta


def crossing(rows, column, level, start, falling):
    """First time after start at which a column crosses level in the given sense, interpolated."""
    for before, after in zip(rows, rows[1:]):
        if after[0] <= start:
            continue
        low, high = before[column], after[column]
        if (falling and low > level >= high) or (not falling and low < level <= high):
            return before[0] + (level - low) / (high - low) * (after[0] - before[0])
    raise ModelError(f"column {column} does not cross {level:.4f} V after {start * 1e9:.2f} ns")


def value_at(rows, column, moment):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= moment <= after[0]:
            if after[0] == before[0]:
                return after[column]
            return before[column] + (moment - before[0]) / (after[0] - before[0]) * (after[column] - before[column])
    raise ModelError(f"no sample at {moment * 1e9:.3f} ns")


# columns of the share sequence's wrdata file
TIME, CSF, CS, SH, CL, TOP = range(6)


def share_sequence(rows, vdd, start, cut_off, window=RAMP_WINDOW):
    """CS fall rate over the window above a unit's cut-off, the line before the share, and the unit's own
    turn-off step, in the cycle that begins at start."""
    ramp_start = crossing(rows, CSF, vdd / 2, start, falling=False)
    high = min(cut_off + window, 0.95 * vdd)
    if not high > cut_off:
        raise ModelError(f"a cut-off at {cut_off:.3f} V leaves no ramp to measure")
    upper = crossing(rows, CS, high, ramp_start, falling=True)
    lower = crossing(rows, CS, cut_off, upper, falling=True)
    share = crossing(rows, SH, 0.1 * vdd, lower, falling=False)
    return {
        "ramp": (high - cut_off) / (lower - upper),
        "line": value_at(rows, CL, share),
        "step": value_at(rows, TOP, share) - value_at(rows, TOP, ramp_start),
    }


def quadratic(points):
    """Least-squares c0, c1, c2 of c0 + c1 x + c2 x^2 through (x, y) points."""
    if len(points) < 3:
        raise ModelError("a quadratic needs three points")
    sums = [sum(x ** power for x, _ in points) for power in range(5)]
    moments = [sum(y * x ** power for x, y in points) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] + [moments[row]] for row in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        if abs(matrix[pivot][pivot]) < 1e-300:
            raise ModelError("the quadratic fit is singular")
        for row in range(3):
            if row != pivot:
                share = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[pivot])]
    return [matrix[row][3] / matrix[row][row] for row in range(3)]


def line_fit(points):
    """Least-squares intercept and slope."""
    count = len(points)
    if count < 2:
        raise ModelError("a line needs two points")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def worst_error(model, spice):
    """Worst |model - transistor| over the counts, in LSB of the transistor levels' fitted slope, and its count."""
    if len(model) != COUNTS or len(spice) != COUNTS:
        raise ModelError(f"{len(model)} model levels and {len(spice)} transistor levels, not {COUNTS} each")
    slope, _ = levels.fit({count: [volts] for count, volts in enumerate(spice)})
    if not slope > 0:
        raise ModelError("the transistor levels fall with the count")
    errors = [abs(a - b) / slope for a, b in zip(model, spice)]
    worst = max(range(COUNTS), key=lambda count: errors[count])
    return errors[worst], worst, slope


# decks

def head(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", ""]


def column_trim(netlist):
    """The device of the column's line trim, as netlist/porcim_column.spice places it."""
    found = re.findall(r"^xtrim\s+CL\s+VSS\s+(\S.*?)\s*$", netlist, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"the column netlist holds {len(found)} line trims")
    return found[0]


def tapped_array(netlist):
    """porcim_carray as the netlist holds it, renamed porcim_carray_taps with its top plates t0 to t15 as ports."""
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"^\.subckt\s+porcim_carray\s+([^\n]*)\n(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise ModelError("the netlist holds no porcim_carray")
    body = match.group(2)
    plates = [f"t{unit}" for unit in range(UNITS)]
    missing = [plate for plate in plates if not re.search(rf"\s{plate}(\s|$)", body, re.M)]
    if missing:
        raise ModelError(f"porcim_carray has no net {', '.join(missing)}")
    return f".subckt porcim_carray_taps {match.group(1).strip()} {' '.join(plates)}\n{body}.ends porcim_carray_taps\n"


def array_line(name, drive, line, gates, plates):
    """An instance of the tapped array. gates is (CS, SH, RSTL)."""
    ports = [drive] * UNITS + [line, *gates, "0"] + [plates] * UNITS
    return f"{name} {' '.join(ports)} porcim_carray_taps"


def reference_deck():
    lines = head("porcim model: vref_i under the threshold string")
    lines += [
        "vdd vdd 0 {vdd}",
        "vref vref_src 0 {vref}",
        "xsource vref_src VREF 0 rppd w=1u l=3.6u",
        "vlow low 0 0",
        "xdac low low low low low vdd VREF vth vdd 0 porcim_dac",
        ".control",
        "op",
        "let vref_i = v(VREF)",
        "print vref_i",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_text(vref_i, vdd):
    lines = head("porcim model: the compute switch MC")
    lines += ["vgate gate 0 dc 0 ac 1"]
    for name, source in (("gnd", 0.0), ("ref", vref_i)):
        lines += [
            f"vs_{name} s_{name} 0 {source:.6f}",
            f"vd_{name} d_{name} 0 {source + DRAIN_STEP:.6f}",
            f"xmc_{name} d_{name} gate s_{name} 0 {MC}",
        ]
    omega = 2 * math.pi * AC_HZ
    lines += [".control", f"dc vgate 0 {vdd:.4f} 0.005", "let id_gnd = -i(vd_gnd)", "let id_ref = -i(vd_ref)",
              "wrdata mc_sweep.txt id_gnd id_ref"]
    for state, gate in (("off", 0.0), ("on", vdd)):
        lines += [f"alter vgate dc = {gate:.4f}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        for name in ("gnd", "ref"):
            lines += [
                f"let gd_{state}_{name} = imag(i(vd_{name})) / {omega:.6e}",
                f"let gs_{state}_{name} = imag(i(vs_{name})) / {omega:.6e}",
                f"print gd_{state}_{name}",
                f"print gs_{state}_{name}",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_text(array, vref_i, vdd, trim):
    """Three copies of the line at each DC level: the top plates driven, the line driven and CS driven, AC."""
    lines = head("porcim model: capacitances of the extracted line")
    lines += [array, "vdd vdd 0 {vdd}", "vlow low 0 0", f"vthreshold vth 0 {THRESHOLD_CODE / TAPS * vref_i:.6f}"]
    omega = 2 * math.pi * AC_HZ
    control = []
    for index, volts in enumerate(LINE_POINTS):
        for copy in ("plates", "line", "gate"):
            name = f"{copy}{index}"
            lines += [
                f"vt_{name} t_{name} 0 dc {volts:.4f}" + (" ac 1" if copy == "plates" else ""),
                f"vc_{name} c_{name} 0 dc {volts:.4f}" + (" ac 1" if copy == "line" else ""),
                f"vg_{name} g_{name} 0 dc 0" + (" ac 1" if copy == "gate" else ""),
                array_line(f"xarray_{name}", "low", f"c_{name}", (f"g_{name}", "low", "low"), f"t_{name}"),
                f"xtrim_{name} c_{name} 0 {trim}",
                f"xcmp_{name} c_{name} vth low out_{name} vdd 0 porcim_cmp",
            ]
        control += [
            f"let plates_{index} = -imag(i(vt_plates{index})) / {omega:.6e}",
            f"let cross_{index} = imag(i(vc_plates{index})) / {omega:.6e}",
            f"let line_{index} = -imag(i(vc_line{index})) / {omega:.6e}",
            f"let overlap_{index} = imag(i(vt_gate{index})) / {omega:.6e}",
            *(f"print {kind}_{index}" for kind in ("plates", "cross", "line", "overlap")),
        ]
    lines += [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def share_text(array, vdd):
    """One copy of the array at each DC level, top plates and line held by a source while SH rises."""
    lines = head("porcim model: charge of the share switches")
    lines += [array, "vlow low 0 0", f"vsh sh 0 pulse(0 {vdd:.4f} 1n 0.3n 0.3n 10n 20n)"]
    control = []
    for index, volts in enumerate(LINE_POINTS):
        lines += [
            f"vnet{index} net{index} 0 {volts:.4f}",
            array_line(f"xarray{index}", "low", f"net{index}", ("low", "sh", "low"), f"net{index}"),
        ]
        control += [
            f"meas tran share_{index} integ i(vnet{index}) from=0.5n to=4n",
            f"meas tran leak_{index} integ i(vnet{index}) from=0.1n to=0.9n",
        ]
    lines += [".tran 5p 4n 0 5p", ".control", "run", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sequence_text(vref_i, trim):
    """The phase generator, the gate driver, the extracted array, trim and comparator; the rows held by ideal
    sources at vref_i in the second cycle and at ground in the third."""
    lines = head("porcim model: the CS ramp and the line reset in the column's own sequence")
    lines += [
        "vdd vdd 0 {vdd}",
        "vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)",
        "xrclk clk_src clk 0 rppd w=1u l=3.6u",
        "vlow low 0 0",
        f"vrows rows 0 pwl(0 0 20.5n 0 20.7n {vref_i:.6f} 40.5n {vref_i:.6f} 40.7n 0)",
        f"vthreshold vth 0 {THRESHOLD_CODE / TAPS * vref_i:.6f}",
        "xphase clk low cs csf wlp rstl sh cmpclk vdd 0 porcim_phase",
        "xgate csf cs vdd 0 porcim_gdrv",
        "xarray " + " ".join(["rows"] * UNITS) + " cl cs sh rstl 0 porcim_carray",
        f"xtrim cl 0 {trim}",
        "xcmp cl vth cmpclk dout vdd 0 porcim_cmp",
        "xwire_wlp wlp 0 cparasitic c=22f",
        ".nodeset v(xphase.run)=0 v(xphase.run_b)={vdd} v(xphase.line)={vdd} v(xphase.line_end)={vdd}",
        ".nodeset v(xphase.arm)=0 v(xphase.arm_b)={vdd} v(dout)=0",
        ".save v(csf) v(cs) v(sh) v(cl) v(xarray.t0)",
        ".tran 0.05n 60n 0 0.05n",
        ".control",
        "run",
        "wrdata sequence.txt v(csf) v(cs) v(sh) v(cl) v(xarray.t0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def row_text(vref_i, vdd, cut_offs, ramps):
    """A weight-1 row at each level through its own bitcell and row driver, its unit opened by a straight CS
    ramp at the rate measured for that level; the row's level where CS passes the unit's cut-off."""
    lines = head("porcim model: a row's level as its unit opens")
    lines += ["vdd vdd 0 {vdd}", f"vreference vref_i 0 {vref_i:.6f}", "vlow low 0 0"]
    control = []
    for side, active in (("gnd", "low"), ("ref", "vdd")):
        fall = vdd / ramps[side]
        lines += [
            f"vcs_{side} cs_{side} 0 pwl(0 {vdd:.4f} 2n {vdd:.4f} {2e-9 + fall:.6e} 0)",
            f"xrow_{side} {active} low low al_{side} wl_{side} vref_i vdd 0 porcim_rowdrv",
            f"xcell_{side} wl_{side} vdd vdd al_{side} d_{side} vdd 0 porcim_bitcell",
            f"xunit_{side} d_{side} t_{side} low cs_{side} low 0 porcim_ccell",
            f"xwire_al_{side} al_{side} 0 cparasitic c=2f",
            f"xwire_d_{side} d_{side} 0 cparasitic c=2f",
            f".nodeset v(xcell_{side}.q)={{vdd}} v(xcell_{side}.qb)=0",
        ]
        control += [
            f"meas tran cut_{side} when v(cs_{side})={cut_offs[side]:.6f} fall=1",
            f"meas tran settled_{side} find v(d_{side}) at=1.9n",
            f"meas tran row_{side} find v(d_{side}) at=cut_{side}",
            f"let drop_{side} = row_{side} - settled_{side}",
            f"print drop_{side}",
        ]
    end = 2e-9 + vdd / min(ramps.values()) + 1e-9
    lines += [f".tran 5p {end:.6e} 0 5p", ".control", "run", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels_text():
    """benches/levels.sp with the corner's header and cells, as signoff would run it."""
    deck = (ROOT / "benches" / "levels.sp").read_text().splitlines()
    include = ".include column_drive.spice"
    if include not in deck:
        raise ModelError(f"benches/levels.sp: no '{include}'")
    body = [f".include {ROOT / 'benches' / 'column_drive.spice'}" if line.strip() == include else line for line in deck[1:]]
    return "\n".join(head(deck[0]) + body).replace("$ROOT", str(ROOT)) + "\n"


def failed(log):
    return re.search(r"(?im)^\s*error|timestep too small|aborted|singular matrix", log)


def simulate(folder, name, text, minutes=SPICE_MINUTES):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or failed(log):
        raise ModelError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


# parameters from the decks

def measure(folder, vdd):
    found = {}
    reference = printed(simulate(folder, "reference", reference_deck()), ["vref_i"])
    vref_i = found["VREF_I"] = reference["vref_i"]
    found["VDD"] = vdd

    names = [f"{kind}_{state}_{side}" for kind in ("gd", "gs") for state in ("off", "on") for side in ("gnd", "ref")]
    device = printed(simulate(folder, "device", device_text(vref_i, vdd)), names)
    sweep = read_columns(folder / "mc_sweep.txt", 2)
    gate = [row[0] for row in sweep]
    for column, (side, source) in enumerate((("GND", 0.0), ("REF", vref_i)), 1):
        threshold, beta = threshold_and_beta(gate, [row[column] for row in sweep], source)
        found[f"VT_{side}"], found[f"BETA_{side}"] = threshold, beta
    channel = [device[f"gd_on_{side}"] + device[f"gs_on_{side}"] - device[f"gd_off_{side}"] - device[f"gs_off_{side}"]
               for side in ("gnd", "ref")]
    found["CCH"] = sum(channel) / 2
    if not found["CCH"] > 0:
        raise ModelError("MC shows no channel capacitance")

    array = tapped_array(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    trim = column_trim(COLUMN.read_text())
    names = [f"{kind}_{index}" for index in range(len(LINE_POINTS)) for kind in ("plates", "cross", "line", "overlap")]
    capacitance = printed(simulate(folder, "capacitance", capacitance_text(array, vref_i, vdd, trim)), names)
    units, line, overlap = [], [], []
    for index, volts in enumerate(LINE_POINTS):
        cross = capacitance[f"cross_{index}"]
        units.append((volts, (capacitance[f"plates_{index}"] - cross) / UNITS))
        line.append((volts, capacitance[f"line_{index}"] - cross))
        overlap.append(capacitance[f"overlap_{index}"] / UNITS)
    found["CU"], found["CU_SLOPE"] = line_fit(units)
    found["CPAR"], found["CPAR_SLOPE"] = line_fit(line)
    found["COL"] = sum(overlap) / len(overlap)
    if not (found["CU"] > 0 and found["CPAR"] > 0 and found["COL"] > 0):
        raise ModelError("a capacitance of the line came out negative")

    names = [f"{kind}_{index}" for index in range(len(LINE_POINTS)) for kind in ("share", "leak")]
    share = printed(simulate(folder, "share", share_text(array, vdd)), names)
    points = []
    for index, volts in enumerate(LINE_POINTS):
        # the source's own leakage over the 3.5 ns window, from 0.8 ns before the edge
        points.append((volts, share[f"share_{index}"] - share[f"leak_{index}"] * 3.5 / 0.8))
    found["QSH0"], found["QSH1"], found["QSH2"] = quadratic(points)

    simulate(folder, "sequence", sequence_text(vref_i, trim))
    rows = read_columns(folder / "sequence.txt", 5)
    at_reference = share_sequence(rows, vdd, 20e-9, vref_i + found["VT_REF"])
    at_ground = share_sequence(rows, vdd, 40e-9, found["VT_GND"])
    found["RAMP_REF"], found["RAMP_GND"] = at_reference["ramp"], at_ground["ramp"]
    found["VCL0"] = (at_reference["line"] + at_ground["line"]) / 2

    cut_offs = {"gnd": found["VT_GND"], "ref": vref_i + found["VT_REF"]}
    ramps = {"gnd": found["RAMP_GND"], "ref": found["RAMP_REF"]}
    drops = printed(simulate(folder, "row", row_text(vref_i, vdd, cut_offs, ramps)), ["drop_gnd", "drop_ref"])
    found["DROP_GND"], found["DROP_REF"] = drops["drop_gnd"], drops["drop_ref"]
    steps = {"step_ref_mv": at_reference["step"] * 1e3, "step_gnd_mv": at_ground["step"] * 1e3}
    return found, steps


def run_model(folder, parameters):
    (folder / "model_parameters.svh").write_text(",\n".join(f".{name}({value:.9e})" for name, value in parameters.items()) + "\n")
    program = folder / "model_levels.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program),
                               str(ROOT / "benches" / "model_column.sv"), str(ROOT / "model" / "porcim_model.sv")],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program), "+levels"], capture_output=True, text=True, timeout=120)
    (folder / "model_levels.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"vvp failed: {done.stderr.strip()}")
    model, taps = model_output(done.stdout)
    step = parameters["VREF_I"] / TAPS
    if any(abs(volts - code * step) > 1e-9 for code, volts in enumerate(taps)):
        raise ModelError("the model's taps are not code / 64 of vref_i")
    return model


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        (folder / "levels.sp").write_text(levels_text())
        with open(folder / "levels.log", "w") as log:
            transistors = subprocess.Popen(["ngspice", "-b", "levels.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            parameters, steps = measure(folder, vdd)
            model = run_model(folder, parameters)
            transistors.wait(timeout=60 * LEVELS_MINUTES)
        finally:
            if transistors.poll() is None:
                transistors.kill()
        text = (folder / "levels.log").read_text()
        if transistors.returncode != 0 or failed(text):
            raise ModelError(f"ngspice failed in levels; see {folder / 'levels.log'}")
        found = levels.read_levels(ROOT / "benches" / "levels.vec", folder / "levels.txt")
        spice = [sum(found[count]) / len(found[count]) for count in range(COUNTS)]
        error, count, slope = worst_error(model, spice)
    except (ModelError, levels.LevelsError, KeyError, ValueError, subprocess.TimeoutExpired) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for name, value in steps.items():
        print(f"{name} = {value:.4f}")
    for number in range(COUNTS):
        print(f"level_{number}_model_mv = {model[number] * 1e3:.4f}")
        print(f"level_{number}_spice_mv = {spice[number] * 1e3:.4f}")
    print(f"step_mv = {slope * 1e3:.4f}")
    print(f"worst_count = {count}")
    print(f"err_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
