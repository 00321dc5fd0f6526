import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "wiring_caps.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import wiring_caps  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_known_caps_per_net():
    totals = wiring_caps.net_caps(os.path.join(CASES, "extracted_small.spice"))
    assert totals["ac"] == pytest.approx(12.5e-15)
    assert totals["gp"] == pytest.approx(3.5e-15)
    assert totals["vss"] == pytest.approx(11e-15)


def test_printed_in_femtofarads():
    result = run(os.path.join(CASES, "extracted_small.spice"), "gp", "ac")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["gp_wiring_ff = 3.50", "ac_wiring_ff = 12.50"]


def test_suffixes():
    assert wiring_caps.value("2.5f") == pytest.approx(2.5e-15)
    assert wiring_caps.value("1.2p") == pytest.approx(1.2e-12)
    assert wiring_caps.value("3meg") == pytest.approx(3e6)
    assert wiring_caps.value("4e-15") == pytest.approx(4e-15)


def test_unknown_net_fails():
    result = run(os.path.join(CASES, "extracted_small.spice"), "ac", "qi")
    assert result.returncode != 0
    assert "qi" in result.stderr


def test_garbled_value_fails():
    result = run(os.path.join(CASES, "extracted_garbled.spice"), "ac")
    assert result.returncode != 0


def test_missing_file_fails():
    result = run(os.path.join(CASES, "no_such_netlist.spice"), "ac")
    assert result.returncode != 0
