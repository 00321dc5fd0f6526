import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import measure  # noqa: E402


def case(name):
    return measure.read_wave(os.path.join(CASES, name))


def run_measure(kind, folder):
    script = os.path.join(HERE, "..", "bench", "measure.py")
    return subprocess.run([sys.executable, script, kind], env={**os.environ, "SIGNOFF_DIR": folder},
                          capture_output=True, text=True)


# start-up settling

def test_settle_is_the_last_entry_into_the_band():
    wave = case("startup_overshoot.txt")
    settle, final = measure.settle_time(wave["time"], wave["v(vout_probe)"], 0.0)
    assert final == pytest.approx(3.3, abs=1e-6)
    # the overshoot to 3.5 V leaves the 3.366 V band edge at 26.7 us on its way down
    assert settle == pytest.approx(26.6e-6, abs=0.15e-6)


def test_settle_of_a_run_that_never_regulates_is_the_whole_run():
    time = [index * 1e-6 for index in range(61)]
    settle, final = measure.settle_time(time, [0.2] * 61, 0.0)
    assert final == pytest.approx(0.2)
    assert settle == pytest.approx(60e-6)


def test_settle_of_a_flat_run_is_zero():
    time = [index * 1e-6 for index in range(20)]
    settle, _ = measure.settle_time(time, [3.3] * 20, 0.0, window=5e-6)
    assert settle == 0.0


def test_startup_prints_settle_and_ref_ok(tmp_path):
    with open(os.path.join(CASES, "startup_overshoot.txt")) as source:
        (tmp_path / "wave.txt").write_text(source.read())
    result = run_measure("startup", str(tmp_path))
    assert result.returncode == 0
    assert "t_settle_us = 26.6" in result.stdout
    assert "t_ref_ok_us = 11.95" in result.stdout


# reverse charge after a skip

def test_reverse_takes_the_worse_switch_either_way():
    for name in ("reverse_p5_n12.txt", "reverse_p12_n5.txt"):
        wave = case(name)
        skip = measure.crossing_time(wave["time"], wave["v(en)"], 1.65, rising=False)
        release = measure.crossing_time(wave["time"], wave["v(en)"], 1.65, rising=True, after=skip)
        assert skip == pytest.approx(27 / 6.78e6, abs=1e-9)
        assert release == pytest.approx(41 / 6.78e6, abs=1e-9)
        value, settled = measure.reverse_figure(wave, release)
        assert settled
        assert value == pytest.approx(12.0, rel=0.01)


def test_reverse_sign_of_each_switch():
    wave = case("reverse_p5_n12.txt")
    first_p = measure.conductions(wave, "p")[0]
    first_n = measure.conductions(wave, "n")[0]
    forward_p, reverse_p = measure.charges(wave, first_p, "p")
    forward_n, reverse_n = measure.charges(wave, first_n, "n")
    assert forward_p == pytest.approx(2e-9, rel=0.01)
    assert forward_n == pytest.approx(2e-9, rel=0.01)
    assert reverse_p == pytest.approx(0.04e-9, rel=0.01)
    assert reverse_n == pytest.approx(0.04e-9, rel=0.01)


def test_reverse_gives_no_value_before_vea_settles():
    wave = case("reverse_unsettled.txt")
    release = measure.crossing_time(wave["time"], wave["v(en)"], 1.65, rising=True, after=1e-6)
    value, settled = measure.reverse_figure(wave, release)
    assert not settled
    assert value == pytest.approx(12.0, rel=0.01)


def test_reverse_skips_a_limited_conduction():
    wave = case("reverse_limited.txt")
    release = measure.crossing_time(wave["time"], wave["v(en)"], 1.65, rising=True, after=1e-6)
    assert measure.reverse_figure(wave, release)[0] == pytest.approx(5.0, rel=0.01)


def test_reverse_release_is_after_the_skip(tmp_path):
    with open(os.path.join(CASES, "reverse_p5_n12.txt")) as source:
        text = source.read()
    (tmp_path / "wave.txt").write_text(text)
    result = run_measure("reverse", str(tmp_path))
    assert result.returncode == 0
    assert "q_ratio_pct = 12" in result.stdout


def test_reverse_prints_no_row_value_when_unsettled(tmp_path):
    with open(os.path.join(CASES, "reverse_unsettled.txt")) as source:
        (tmp_path / "wave.txt").write_text(source.read())
    result = run_measure("reverse", str(tmp_path))
    assert result.returncode == 0
    assert "q_ratio_pct" not in result.stdout.replace("q_ratio_unsettled_pct", "")


# offset loop lock

def test_lock_cycles_takes_the_later_switch_either_way():
    assert measure.lock_cycles(case("lock_p7_n12.txt")) == 12
    assert measure.lock_cycles(case("lock_p12_n7.txt")) == 12


def test_offset_loop_takes_the_worse_start(tmp_path):
    for source, target in (("lock_p7_n12.txt", "wave_rest.txt"), ("lock_p12_n7.txt", "wave_full.txt")):
        with open(os.path.join(CASES, source)) as handle:
            (tmp_path / target).write_text(handle.read())
    result = run_measure("offset_loop", str(tmp_path))
    assert result.returncode == 0
    assert "lock_cycles = 12" in result.stdout


# bias start-up

def test_bias_settle_from_the_supply_crossing():
    wave = case("bias_ramp.txt")
    # the supply passes 2.5 V at 7.58 us and vref enters 1% of 1.2 V at 9 us
    assert measure.bias_settle(wave) == pytest.approx(1.42e-6, abs=0.1e-6)


# broken inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(tmp_path / "absent.txt"))
    result = run_measure("startup", str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vout_pin)\n0 0\n1e-6 x3.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vout_pin) v(pgood)\n0 0 0\n1e-6 3.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(path))


def test_missing_vector_fails():
    wave = case("bias_ramp.txt")
    with pytest.raises(measure.MeasureError):
        measure.column(wave, "v(vout_pin)")


def test_unknown_figure_group_fails(tmp_path):
    result = run_measure("ripple", str(tmp_path))
    assert result.returncode != 0
