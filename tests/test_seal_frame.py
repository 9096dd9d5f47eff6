import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "seal_frame.py"

DRAW = """
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
top.shapes(layout.layer(8, 0)).insert(pya.Box(0, 0, 20000, 10000))
top.shapes(layout.layer(10, 0)).insert(pya.Box(5000, 2000, 6000, 30000))
if seal == "yes":
    top.shapes(layout.layer(39, 0)).insert(pya.Box(0, 0, 1000, 1000))
layout.write(output_file)
"""

SUMMARY = """
import pya
layout = pya.Layout()
layout.read(input_file)
top = layout.top_cells()[0]
for layer, datatype in ((8, 0), (10, 0), (39, 0)):
    region = pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
    print(layer, region.area(), region.bbox(), region.holes().bbox())
"""


def klayout(tmp_path, script, **values):
    path = tmp_path / "script.py"
    path.write_text(script)
    command = ["klayout", "-zz"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command + ["-r", str(path)], capture_output=True, text=True, timeout=60)


def frame(tmp_path, mode, source, target):
    command = ["klayout", "-zz", "-rd", f"mode={mode}", "-rd", f"input_file={source}", "-rd", f"output_file={target}",
               "-r", str(SCRIPT)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def summary(tmp_path, gds):
    run = klayout(tmp_path, SUMMARY, input_file=gds)
    assert run.returncode == 0, run.stderr
    return {int(line.split()[0]): line.split(" ", 1)[1] for line in run.stdout.splitlines()}


@pytest.fixture
def block(tmp_path):
    gds = tmp_path / "block.gds"
    assert klayout(tmp_path, DRAW, seal="no", output_file=gds).returncode == 0
    return gds


def test_frame_hole_is_the_block_and_nothing_else_changes(tmp_path, block):
    framed = tmp_path / "framed.gds"
    assert frame(tmp_path, "add", block, framed).returncode == 0
    before, after = summary(tmp_path, block), summary(tmp_path, framed)
    assert after[8] == before[8] and after[10] == before[10]

    # block bbox is (0,0;20,30) um, frame 10 um wide around it
    assert after[39] == "1400000000 (-10000,-10000;30000,40000) (0,0;20000,30000)"


def test_removal_leaves_the_block_as_drawn(tmp_path, block):
    framed, cleared = tmp_path / "framed.gds", tmp_path / "cleared.gds"
    assert frame(tmp_path, "add", block, framed).returncode == 0
    assert frame(tmp_path, "remove", framed, cleared).returncode == 0
    assert summary(tmp_path, cleared) == summary(tmp_path, block)


def test_existing_seal_missing_frame_or_input_fails(tmp_path, block):
    sealed = tmp_path / "sealed.gds"
    assert klayout(tmp_path, DRAW, seal="yes", output_file=sealed).returncode == 0
    assert frame(tmp_path, "add", sealed, tmp_path / "out.gds").returncode != 0
    assert frame(tmp_path, "remove", block, tmp_path / "out.gds").returncode != 0
    assert frame(tmp_path, "add", tmp_path / "none.gds", tmp_path / "out.gds").returncode != 0
    assert frame(tmp_path, "other", block, tmp_path / "out.gds").returncode != 0
    assert not (tmp_path / "out.gds").exists()
