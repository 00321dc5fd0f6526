import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "bench", "charge_bound.py")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import charge_bound  # noqa: E402
import measure  # noqa: E402


def case(name):
    return measure.read_wave(os.path.join(CASES, name))


def run_post(folder, vpk="3.0"):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VPK": vpk}
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def staged(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "wave.txt")
    return tmp_path


# charge of one conduction

def test_known_charges_and_their_split():
    bounded, natural = charge_bound.split(case("bound_p_low.txt"))
    # 100 mA for 20 ns on p, 140 mA for 20 ns on n, then 120 mA for 15 ns and 100 mA for 20 ns
    assert sorted(bounded) == pytest.approx([2.0e-9, 2.8e-9], rel=2e-3)
    assert sorted(natural) == pytest.approx([1.8e-9, 2.0e-9], rel=2e-3)


def test_n_side_counts_current_leaving_its_pin():
    wave = case("bound_p_low.txt")
    spans = charge_bound.windows(wave, "n")
    assert charge_bound.forward_charge(wave, spans[0], "n") == pytest.approx(2.8e-9, rel=2e-3)


def test_ringing_gate_is_no_conduction():
    wave = case("bound_p_low.txt")
    assert len(charge_bound.windows(wave, "p")) == 2


@pytest.mark.parametrize("name", ["bound_p_low.txt", "bound_n_low.txt"])
def test_worst_limited_charges_in_both_orders(tmp_path, name):
    done = run_post(staged(tmp_path, name))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["charge_limited_min_nc"] == pytest.approx(2.0, rel=2e-3)
    assert values["charge_limited_max_nc"] == pytest.approx(2.8, rel=2e-3)
    assert values["charge_natural_max_nc"] == pytest.approx(2.0, rel=2e-3)
    assert values["conductions_limited"] == 2


# failures

def test_no_limited_conduction_on_the_strong_link_fails(tmp_path):
    done = run_post(staged(tmp_path, "bound_none.txt"), vpk="3.0")
    assert done.returncode != 0
    assert "charge_limited" not in done.stdout


def test_no_limited_conduction_on_a_weaker_link_prints_no_bound(tmp_path):
    done = run_post(staged(tmp_path, "bound_none.txt"), vpk="2.6")
    assert done.returncode == 0, done.stderr
    assert "charge_limited" not in done.stdout
    assert figures(done.stdout)["charge_natural_max_nc"] == pytest.approx(2.8, rel=2e-3)


def test_missing_wave_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "charge_limited" not in done.stdout


def test_garbled_wave_fails(tmp_path):
    folder = staged(tmp_path, "bound_p_low.txt")
    with open(folder / "wave.txt", "a") as handle:
        handle.write("5.1e-07 0.0 nan? 3.3\n")
    done = run_post(folder)
    assert done.returncode != 0
    assert "charge_limited" not in done.stdout


def test_missing_link_amplitude_fails(tmp_path):
    folder = staged(tmp_path, "bound_p_low.txt")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VPK"}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def test_collapsed_output_fails():
    wave = case("bound_p_low.txt")
    wave["vout_die"] = [0.2] * len(wave["time"])
    with pytest.raises(measure.MeasureError):
        charge_bound.split(wave)
