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
