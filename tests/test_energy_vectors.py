import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vectors  # noqa: E402


def test_every_pin_and_the_clock_have_one_inverter_on_the_supply():
    drivers = re.findall(r"(?m)^x\w+ (\S+) (\S+) (\S+) 0 sg13g2_inv_1$", vectors.energy_drive())
    assert sorted(pin for pin, _, _ in drivers) == sorted(vectors.PINS + ["CLK"])
    assert {supply for _, _, supply in drivers} == {"vdd"}
    resistors = re.findall(r"(?m)^x\w+ (\S+) (\S+) 0 rppd", vectors.energy_drive())
    assert resistors == [("vref_src", "VREF")]


def test_inverted_bridge_restores_the_register_level():
    drive = vectors.energy_drive()
    assert re.search(r"dac_bridge\(out_low=\{vdd\} out_high=0 ", drive)
    assert re.search(r"t_rise=\S+ t_fall=\S+", drive)
    assert "pulse({vdd} 0 " in drive


def test_random_operations_are_kept_ahead_of_full_activity():
    # the seeded operations of energy_pj as they were before the full-activity cycles were added
    lines = vectors.text(vectors.energy(), "energy").split("\n")[1:]
    kept = (ROOT / "tests" / "cases" / "energy_random.vec").read_text().split("\n")
    assert len(vectors.energy()) == 2 + 17 + 17 + 2 + 4
    assert lines[:36] == kept[:36] and len([line for line in kept if line]) == 36


def test_full_activity_flips_row_0_and_toggles_everything():
    setup, clear, *operations = vectors.full_activity()
    assert setup["WLS"] == [1] * 16 and setup["DIN"] == 1
    assert clear["WLS"] == [1] + [0] * 15 and clear["DIN"] == 0
    previous = clear
    for inputs in operations:
        assert inputs["WLS"] == [1] + [0] * 15 and inputs["WEN"] == 1
        assert inputs["DIN"] != previous["DIN"]
        assert all(now != before for now, before in zip(inputs["A"], previous["A"]))
        assert sorted([sum(inputs["TH"]), sum(previous["TH"])]) == [0, 6]
        previous = inputs
    assert [inputs["DIN"] for inputs in operations] == [1, 0, 1, 0]
    assert [sum(inputs["A"]) for inputs in operations] == [16, 0, 16, 0]
