import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def devices(text, subckt):
    """Device lines of one subcircuit, with runs of spaces closed up."""
    match = re.search(rf"^\.subckt {subckt}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {subckt}")
    return [" ".join(line.split()) for line in match.group(1).splitlines() if line[:1].upper() == "X"]


def test_carray_bench_drives_cs_with_the_gate_driver_as_drawn():
    leaf = ROOT / "build" / "porcim_gdrv.spice"
    assert leaf.is_file(), "make netlist first"
    copy = devices((ROOT / "benches" / "carray.sp").read_text(), "gate_driver")
    drawn = devices(leaf.read_text(), "porcim_gdrv")
    assert len(drawn) > 10
    assert copy == drawn


def test_a_changed_size_is_seen():
    text = "\n".join([".subckt a P", "XM1 P G S B sg13_lv_nmos w=1u l=2u", ".ends"])
    changed = text.replace("l=2u", "l=0.13u")
    assert devices(text, "a") != devices(changed, "a")


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices(".subckt b P\n.ends\n", "a")


def string_unit(text):
    """(w, l) of every rppd in the text."""
    return set(re.findall(r"rppd w=(\S+) l=(\S+)", text))


@pytest.mark.parametrize("bench, name", [("carray.sp", "string_eighth"), ("noise.sp", None)])
def test_benches_carry_the_threshold_string_unit(bench, name):
    leaf = ROOT / "build" / "porcim_dac.spice"
    assert leaf.is_file(), "make netlist first"
    units = {(w, l) for w, l in re.findall(r"^XR\[\d+\] \S+ \S+ VSS rppd w=(\S+) l=(\S+)", leaf.read_text(), re.M)}
    assert len(units) == 1
    text = (ROOT / "benches" / bench).read_text()
    if name:
        body = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.M | re.S).group(1)
    else:
        body = "\n".join(line for line in text.splitlines() if line.startswith("xunit") or line.startswith("xcopy"))
    assert string_unit(body) == units
