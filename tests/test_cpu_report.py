import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import cpu_report  # noqa: E402


def write_log(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_seconds_add_up_by_bench(tmp_path):
    write_log(tmp_path, "regulation", "tt_a", "stuff\nTotal elapsed time (seconds) = 120.5 \n")
    write_log(tmp_path, "regulation", "ss_b", "Total elapsed time (seconds) = 30 \n")
    write_log(tmp_path, "iq", "tt", "Total elapsed time (seconds) = 7.25 \n")
    totals = cpu_report.bench_seconds(str(tmp_path))
    assert totals["regulation"] == (2, pytest.approx(150.5))
    assert totals["iq"] == (1, pytest.approx(7.25))


def test_a_deck_with_two_analyses_counts_its_whole_process(tmp_path):
    text = ("Total analysis time (seconds) = 40\nTotal elapsed time (seconds) = 41\n"
            "Total analysis time (seconds) = 55\nTotal elapsed time (seconds) = 97.5\n")
    write_log(tmp_path, "offset_loop", "tt", text)
    write_log(tmp_path, "offset_loop", "ff", "Total elapsed time (seconds) = 97.5\nTotal elapsed time (seconds) = 41\n")
    assert cpu_report.bench_seconds(str(tmp_path))["offset_loop"] == (2, pytest.approx(195.0))


def test_analysis_time_alone_is_not_counted(tmp_path):
    write_log(tmp_path, "startup", "tt", "Total analysis time (seconds) = 40\n")
    with pytest.raises(ValueError):
        cpu_report.bench_seconds(str(tmp_path))


def test_log_without_time_fails(tmp_path):
    folder = tmp_path / "spec" / "reg" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice stopped\n")
    with pytest.raises(ValueError):
        cpu_report.bench_seconds(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    assert cpu_report.main(["cpu_report.py", str(tmp_path / "absent")]) == 2
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) == 2
