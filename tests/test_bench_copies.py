import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def sizes(text, names):
    """w, l and ng of each named device line, in the order given."""
    found = []
    for name in names:
        match = re.search(rf"(?mi)^{re.escape(name)} .*?w=(\S+) l=(\S+)(?: ng=(\d+))?", text)
        if not match:
            raise ValueError(f"no device {name}")
        found.append((match.group(1), match.group(2), match.group(3) or "1"))
    return found


def leaf(name):
    path = ROOT / "build" / f"{name}.spice"
    assert path.is_file(), "make netlist first"
    return path.read_text()


def test_sizes_known_and_a_change_is_seen():
    text = "XM1 d g s b sg13_lv_pmos w=16u l=0.3u ng=4 m=1\nxtail t 0 vdd vdd sg13_lv_pmos w=1.7u l=0.5u\n"
    assert sizes(text, ["XM1", "xtail"]) == [("16u", "0.3u", "4"), ("1.7u", "0.5u", "1")]
    assert sizes(text.replace("l=0.3u", "l=0.13u"), ["XM1"]) != [("16u", "0.3u", "4")]


def test_a_missing_device_fails():
    with pytest.raises(ValueError):
        sizes("XM1 d g s b sg13_lv_pmos w=1u l=1u\n", ["XM2"])


def string_unit(text):
    """(w, l) of every rppd in the text."""
    return set(re.findall(r"rppd w=(\S+) l=(\S+)", text))


@pytest.mark.parametrize("bench, name", [("carray.sp", "string_eighth"), ("noise.sp", None)])
def test_benches_carry_the_threshold_string_unit(bench, name):
    units = {(w, l) for w, l in re.findall(r"^XR\[\d+\] \S+ \S+ VSS rppd w=(\S+) l=(\S+)", leaf("porcim_dac"), re.M)}
    assert len(units) == 1
    text = (ROOT / "benches" / bench).read_text()
    if name:
        body = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.M | re.S).group(1)
    else:
        body = "\n".join(line for line in text.splitlines() if line.startswith("xunit") or line.startswith("xcopy"))
    assert string_unit(body) == units


def test_noise_bench_carries_the_comparator_tail_and_pair():
    bench = (ROOT / "benches" / "noise.sp").read_text()
    assert sizes(bench, ["xtail", "xpairp", "xpairn"]) == sizes(leaf("porcim_cmp"), ["XM0", "XM1", "XM2"])
