import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import measure  # noqa: E402
import update_gain  # noqa: E402


def case(name):
    return measure.read_wave(os.path.join(CASES, name))


def run_script(folder):
    script = os.path.join(HERE, "..", "bench", "update_gain.py")
    return subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def staged(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "wave.txt")
    return tmp_path


# readings

def test_readings_are_taken_before_turn_on_against_the_own_rail():
    wave = case("update_gain_lock.txt")
    values, limited = update_gain.readings(wave, "p")
    assert values[:4] == pytest.approx([0.85, 0.94, 1.03, 1.08], abs=1e-6)
    values, limited = update_gain.readings(wave, "n")
    assert values[:4] == pytest.approx([1.40, 1.32, 1.24, 1.195], abs=1e-6)
    assert not any(limited)


def test_turn_ons_are_the_gate_edges_towards_on():
    wave = case("update_gain_lock.txt")
    period = 1 / 6.78e6
    p = update_gain.turn_ons(wave, "p", 0.4e-6)
    n = update_gain.turn_ons(wave, "n", 0.4e-6)
    assert p[0] == pytest.approx(0.5e-6 + 10e-9, abs=0.2e-9)
    assert n[0] == pytest.approx(0.5e-6 + 84e-9, abs=0.2e-9)
    assert p[1] - p[0] == pytest.approx(period, abs=0.2e-9)


def test_a_limited_conduction_is_not_an_update():
    values, limited = update_gain.readings(case("update_gain_limited.txt"), "n")
    assert limited.count(True) == 1 and limited[5]
    steps = update_gain.update_steps(values, limited)
    assert len(steps) == len(values) - 2
    assert steps[:5] == pytest.approx([-0.08, -0.08, -0.045, -0.0315, -0.02205], abs=1e-6)


# gain

def scripted(tmp_path, name):
    result = run_script(staged(tmp_path, name))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_gain_of_a_known_sequence(tmp_path):
    output = scripted(tmp_path, "update_gain_lock.txt")
    assert output["update_gain_p"] == pytest.approx(0.4, abs=0.005)
    assert output["update_gain_n"] == pytest.approx(0.3, abs=0.005)
    assert output["limited_n"] == 0


def test_gain_skips_the_limited_conduction(tmp_path):
    output = scripted(tmp_path, "update_gain_limited.txt")
    assert output["update_gain_n"] == pytest.approx(0.3, abs=0.005)
    assert output["limited_n"] == 1


def test_gain_starts_at_the_first_step_below_the_slew_steps():
    steps = [0.09, 0.09, 0.05, 0.03, 0.018, 0.0108, 0.00648]
    gain, first, count = update_gain.update_gain(steps)
    assert (first, count) == (2, 4)
    assert gain == pytest.approx(0.4, abs=1e-9)


def test_gain_does_not_depend_on_the_direction_of_the_steps():
    steps = [0.06, 0.03, 0.021, 0.0147]
    falling = update_gain.update_gain([-step for step in steps])[0]
    assert update_gain.update_gain(steps)[0] == pytest.approx(falling)
    assert falling == pytest.approx(0.3, abs=1e-9)


def test_overshoot_gives_a_gain_above_one():
    gain = update_gain.update_gain([0.08, 0.04, -0.02, 0.01, -0.005])[0]
    assert gain == pytest.approx(1.5, abs=1e-9)


def test_steps_that_never_leave_the_slew_limit_fail():
    with pytest.raises(measure.MeasureError):
        update_gain.update_gain([0.09, 0.09, 0.088, 0.09, 0.089])


def test_too_few_linear_steps_fail():
    with pytest.raises(measure.MeasureError):
        update_gain.update_gain([0.09, 0.04, 0.001, 0.0005])


# lock

def test_lock_counts_updates_until_the_band_is_kept():
    values, limited = update_gain.readings(case("update_gain_lock.txt"), "p")
    assert update_gain.lock_updates(values, limited) == 9


def test_a_loop_still_moving_at_the_end_has_not_locked():
    values = [0.0, 0.05, 0.10, 0.15, 0.20]
    assert update_gain.lock_updates(values, [False] * 4) == 5


# inputs

def test_a_missing_waveform_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "update_gain_p" not in result.stdout


def test_a_garbled_waveform_fails(tmp_path):
    result = run_script(staged(tmp_path, "update_gain_garbled.txt"))
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "update_gain_p" not in result.stdout


def test_a_runaway_loop_has_no_gain_and_has_not_locked(tmp_path):
    output = scripted(tmp_path, "update_gain_runaway.txt")
    assert "update_gain_p" not in output
    assert output["update_gain_n"] == pytest.approx(0.3, abs=0.005)
    assert output["lock_updates_p"] == 14
