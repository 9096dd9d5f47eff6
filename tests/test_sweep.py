import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sweep  # noqa: E402


def sweep_text(first_low, skip=None, value=None):
    lines = []
    for count in range(sweep.COUNTS):
        for code in range(sweep.CODES):
            if (count, code) == skip:
                continue
            dout = int(code < first_low(count))
            if value and (count, code) == value[0]:
                dout = value[1]
            lines.append(f"sweep {count} {code} {dout}")
    return "\n".join(lines) + "\n"


def test_known_transfer():
    found = sweep.transitions(sweep.decisions(sweep_text(lambda count: 3 * count + 5)))
    assert [first for first, _ in found] == [3 * count + 5 for count in range(17)]
    assert all(clean for _, clean in found)


def test_never_low_and_always_low():
    found = sweep.transitions(sweep.decisions(sweep_text(lambda count: 64 if count == 16 else (0 if count == 0 else 20))))
    assert found[16] == (64, True)
    assert found[0] == (0, True)


def test_second_fall_is_flagged():
    text = sweep_text(lambda count: 30, value=((4, 10), 0))
    found = sweep.transitions(sweep.decisions(text))
    assert found[4] == (10, False)
    assert found[5] == (30, True)


def test_missing_point_fails():
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.decisions(sweep_text(lambda count: 30, skip=(16, 63)))


def test_unknown_dout_fails():
    text = sweep_text(lambda count: 30).replace("sweep 7 7 1", "sweep 7 7 x")
    with pytest.raises(sweep.SweepError, match="DOUT is x"):
        sweep.decisions(text)


def test_garbled_line_fails():
    text = sweep_text(lambda count: 30).replace("sweep 3 3 1", "sweep 3 three 1")
    with pytest.raises(sweep.SweepError, match="unparsed"):
        sweep.decisions(text)


def test_repeated_point_fails():
    text = sweep_text(lambda count: 30) + "sweep 2 2 1\n"
    with pytest.raises(sweep.SweepError, match="twice"):
        sweep.decisions(text)


def test_model_sweep_at_default_parameters(tmp_path):
    parameters = tmp_path / "given.svh"
    parameters.write_text(".VREF_I(4.5e-01)\n")
    found = sweep.transitions(sweep.run_model(parameters, tmp_path / "work"))
    firsts = [first for first, _ in found]
    assert all(clean for _, clean in found)
    assert all(low < high for low, high in zip(firsts, firsts[1:]))
    # level 0 near 33 mV and level 16 near 405 mV on taps of 7.03 mV
    assert 3 <= firsts[0] <= 7
    assert 55 <= firsts[16] <= 61
