import os

import pytest

import times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("*")
    (folder / "run.log").write_text("ok")
    os.utime(folder / "cells.spice", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_total_and_longest_in_both_orders(tmp_path):
    make_run(tmp_path / "calibrate" / "tt", 100, 160)
    make_run(tmp_path / "calibrate" / "ss_cold", 100, 130)
    make_run(tmp_path / "startup" / "tt", 100, 105)
    found = times.bench_times(tmp_path)
    assert found["calibrate"] == (2, pytest.approx(90), pytest.approx(60), 0)
    assert found["startup"] == (1, pytest.approx(5), pytest.approx(5), 0)


def test_a_run_without_a_log_is_counted_unfinished(tmp_path):
    (tmp_path / "drift" / "tt").mkdir(parents=True)
    (tmp_path / "drift" / "tt" / "cells.spice").write_text("*")
    assert times.bench_times(tmp_path)["drift"] == (1, 0, 0.0, 1)


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["times.py", str(tmp_path / "none")])
    with pytest.raises(SystemExit):
        times.main()
