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


# return after a link drop-out

def measure_case(kind, name, folder):
    with open(os.path.join(CASES, name)) as source:
        (folder / "wave.txt").write_text(source.read())
    return run_measure(kind, str(folder))


def test_dropout_counts_from_the_link_return(tmp_path):
    result = measure_case("dropout", "dropout_pgood_low.txt", tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    # the overshoot to 3.4 V last leaves the 3.366 V band edge at 31.36 us, 4.36 us after the link returns
    assert float(figures["t_recover_us"]) == pytest.approx(4.3, abs=0.15)
    assert float(figures["vout_low"]) == pytest.approx(2.24, abs=0.01)
    assert figures["pgood_fell"] == "1"


def test_dropout_with_pgood_held_high(tmp_path):
    result = measure_case("dropout", "dropout_pgood_high.txt", tmp_path)
    assert result.returncode == 0
    assert "pgood_fell = 0" in result.stdout


def test_dropout_without_a_link_return_fails(tmp_path):
    result = measure_case("dropout", "dropout_no_return.txt", tmp_path)
    assert result.returncode != 0
    assert "never returns" in result.stderr


# reverse charge after a skip

def skip_and_release(wave):
    skip = measure.crossing_time(wave["time"], wave["v(en)"], 1.65, rising=False)
    release = measure.crossing_time(wave["time"], wave["v(en)"], 1.65, rising=True, after=skip)
    return skip, release


def test_reverse_takes_the_worse_switch_either_way():
    for name in ("reverse_p5_n12.txt", "reverse_p12_n5.txt"):
        wave = case(name)
        skip, release = skip_and_release(wave)
        assert skip == pytest.approx(27 / 6.78e6, abs=1e-9)
        assert release == pytest.approx(41 / 6.78e6, abs=1e-9)
        result = measure.reverse_figure(wave, skip, release)
        assert result.settled
        assert result.ratio == pytest.approx(12.0, rel=0.01)


def test_reverse_takes_the_worse_of_before_and_after_either_way():
    for name in ("reverse_before_p9.txt", "reverse_after_p9.txt"):
        wave = case(name)
        result = measure.reverse_figure(wave, *skip_and_release(wave))
        assert result.ratio == pytest.approx(9.0, rel=0.01)
    before = measure.reverse_figure(case("reverse_before_p9.txt"), *skip_and_release(case("reverse_before_p9.txt")))
    assert before.sides["p"]["worst_before"] == pytest.approx(9.0, rel=0.01)
    assert before.sides["p"]["first_after"] == pytest.approx(3.0, rel=0.01)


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


def test_trend_of_a_known_ramp():
    assert measure.trend([index * 1e-3 for index in range(10)]) == pytest.approx(10e-3)
    assert measure.trend([-index * 1e-3 for index in range(10)]) == pytest.approx(-10e-3)
    assert measure.trend([1.5] * 10) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.trend([1.5])


def test_reverse_gives_no_value_while_vea_drifts_either_way():
    for name in ("reverse_unsettled.txt", "reverse_drifting_down.txt"):
        wave = case(name)
        result = measure.reverse_figure(wave, *skip_and_release(wave))
        assert not result.settled
        assert abs(result.sides["p"]["trend"]) == pytest.approx(20e-3, rel=0.01)
        assert result.ratio == pytest.approx(12.0, rel=0.01)


def test_reverse_accepts_a_slow_trend():
    wave = case("reverse_slow_trend.txt")
    result = measure.reverse_figure(wave, *skip_and_release(wave))
    assert result.settled
    # the p side reads vout - vea, so a rising vea_p is a falling reading
    assert result.sides["p"]["trend"] == pytest.approx(-5e-3, rel=0.01)
    assert result.sides["p"]["spread"] == pytest.approx(4.5e-3, rel=0.01)


def test_vea_is_read_before_turn_on_against_the_die_ground():
    wave = case("reverse_ringing.txt")
    result = measure.reverse_figure(wave, *skip_and_release(wave))
    assert result.settled
    assert result.sides["p"]["spread"] == pytest.approx(0.0, abs=1e-6)
    readings = measure.vea_readings(wave, measure.conductions(wave, "p")[:3], "p")
    assert readings == pytest.approx([1.8, 1.8, 1.8], abs=1e-6)
    assert measure.vea_readings(wave, measure.conductions(wave, "n")[:3], "n") == pytest.approx([1.0, 1.0, 1.0], abs=1e-6)


def test_reverse_skips_a_limited_conduction():
    wave = case("reverse_limited.txt")
    result = measure.reverse_figure(wave, *skip_and_release(wave))
    assert result.ratio == pytest.approx(5.0, rel=0.01)


def test_reverse_prints_every_term(tmp_path):
    with open(os.path.join(CASES, "reverse_p5_n12.txt")) as source:
        (tmp_path / "wave.txt").write_text(source.read())
    result = run_measure("reverse", str(tmp_path))
    assert result.returncode == 0
    assert "q_ratio_pct = 12" in result.stdout
    assert "q_first_after_p_pct = 5" in result.stdout
    assert "q_worst_before_n_pct = 2" in result.stdout
    assert "updates_before_p = 27" in result.stdout


def test_reverse_prints_no_row_value_when_unsettled(tmp_path):
    with open(os.path.join(CASES, "reverse_unsettled.txt")) as source:
        (tmp_path / "wave.txt").write_text(source.read())
    result = run_measure("reverse", str(tmp_path))
    assert result.returncode == 0
    assert "q_ratio_pct" not in result.stdout.replace("q_ratio_unsettled_pct", "")
    assert "q_ratio_unsettled_pct = 12" in result.stdout


def test_reverse_without_the_die_ground_fails(tmp_path):
    lines = open(os.path.join(CASES, "reverse_p5_n12.txt")).read().splitlines()
    header = lines[1].split()
    keep = [index for index, name in enumerate(header) if name != "v(vss)"]
    text = [lines[0]] + [" ".join(line.split()[index] for index in keep) for line in lines[1:]]
    (tmp_path / "wave.txt").write_text("\n".join(text) + "\n")
    result = run_measure("reverse", str(tmp_path))
    assert result.returncode != 0
    assert "q_ratio" not in result.stdout


# offset loop lock

def test_lock_cycles_takes_the_later_switch_either_way():
    assert measure.lock_cycles(case("lock_p7_n12.txt"), 5e-9)[0] == 12
    assert measure.lock_cycles(case("lock_p12_n7.txt"), 5e-9)[0] == 12


def test_lock_cycles_count_from_the_fixture_release():
    # the same waveform counted from two cycles later locks two cycles sooner
    assert measure.lock_cycles(case("lock_p7_n12.txt"), 5e-9 + 2 / 6.78e6)[0] == 10


def test_lock_reads_vea_at_the_first_conduction():
    _, first = measure.lock_cycles(case("lock_p7_n12.txt"), 5e-9)
    assert first["p"] == pytest.approx(1.8, abs=1e-6)
    assert first["n"] == pytest.approx(1.0, abs=1e-6)


def test_offset_loop_takes_the_worse_start_either_way(tmp_path):
    for order in (("lock_p7_n12.txt", "lock_p12_n7.txt"), ("lock_p12_n7.txt", "lock_p7_n12.txt")):
        for source, target in zip(order, ("wave_zero.txt", "wave_full.txt")):
            with open(os.path.join(CASES, source)) as handle:
                (tmp_path / target).write_text(handle.read())
        result = run_measure("offset_loop", str(tmp_path))
        assert result.returncode == 0
        assert "lock_cycles = 12" in result.stdout
        assert "vea_first_n_full = 1" in result.stdout


def test_offset_loop_with_one_start_missing_fails(tmp_path):
    with open(os.path.join(CASES, "lock_p7_n12.txt")) as handle:
        (tmp_path / "wave_zero.txt").write_text(handle.read())
    result = run_measure("offset_loop", str(tmp_path))
    assert result.returncode != 0
    assert "lock_cycles =" not in result.stdout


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


def test_a_gate_already_on_at_the_start_is_not_a_conduction():
    # p gate low (on) from t = 0 to 10 ns, then one real conduction from 40 to 60 ns
    time = [0, 10e-9, 11e-9, 40e-9, 41e-9, 60e-9, 61e-9, 100e-9]
    gate = [0.0, 0.0, 3.3, 3.3, 0.0, 0.0, 3.3, 3.3]
    wave = {"time": time, "v(vout)": [3.3] * 8, "v(vss)": [0.0] * 8, "v(xdut.gp)": gate}
    windows = measure.conductions(wave, "p")
    assert len(windows) == 1
    assert time[windows[0][0]] == pytest.approx(41e-9)
