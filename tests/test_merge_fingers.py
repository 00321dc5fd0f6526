import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in merge_fingers.logical(text):
        parsed = merge_fingers.transistor(line)
        if parsed:
            name, nodes, model, values = parsed
            found[name] = (nodes, {key: float(value) for key, value in values.items()})
    return found


def merged_case():
    with open(os.path.join(CASES, "fingers_extracted.spice")) as handle:
        return devices(merge_fingers.merge(handle.read()))


def test_parallel_fingers_add_up():
    found = merged_case()
    nodes, values = found["X0"]
    assert nodes == ["ac", "gp", "vout", "nw"]
    assert values["w"] == pytest.approx(40)
    assert values["nf"] == pytest.approx(2)
    assert values["l"] == pytest.approx(0.5)


def test_turned_finger_keeps_its_areas_on_its_own_nets():
    nodes, values = merged_case()["X0"]
    assert values["ad"] == pytest.approx(11.6)
    assert values["as"] == pytest.approx(5.8)
    assert values["pd"] == pytest.approx(81.16)
    assert values["ps"] == pytest.approx(40.58)


def test_other_length_width_or_nets_stay_apart():
    found = merged_case()
    assert sorted(found) == ["X0", "X2", "X3", "X4"]
    assert found["X2"][1]["l"] == pytest.approx(1)
    assert found["X3"][1]["w"] == pytest.approx(10)
    assert found["X4"][0] == ["ac", "gn", "vss", "vss"]


def test_other_elements_pass_unchanged():
    with open(os.path.join(CASES, "fingers_extracted.spice")) as handle:
        text = merge_fingers.merge(handle.read())
    assert "Cw0 ac vss 1e-15" in text
    assert "R0 gp gn 1m" in text
    assert text.count(".ends cell") == 1


def test_command_writes_the_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "fingers_extracted.spice"), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "5 transistors joined into 4" in result.stdout
    assert len(devices(out.read_text())) == 4


def test_garbled_line_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "fingers_garbled.spice"), str(tmp_path / "x")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no l" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "nothing.spice"), str(tmp_path / "x")],
                            capture_output=True, text=True)
    assert result.returncode != 0
