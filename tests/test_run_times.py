"""Tests of bench/run_times.py on run folders with known times."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import run_times as rt  # noqa: E402


def make_run(spec, bench, run, start, end):
    d = spec / bench / run
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* deck\n")
    (d / "run.log").write_text("log\n")
    os.utime(d / "run.sp", (start, start))
    os.utime(d / "run.log", (end, end))


def test_known_times_and_samples_summed(tmp_path):
    make_run(tmp_path, "inject", "tt", 1000, 1060)
    make_run(tmp_path, "inject", "tt_sample_1", 1000, 1030)
    make_run(tmp_path, "inject", "tt_sample_10", 1000, 1010)
    make_run(tmp_path, "inject", "fast", 2000, 2100)
    make_run(tmp_path, "whole", "tt", 0, 900)
    t = rt.runs(str(tmp_path))
    assert sorted(t[("inject", "tt")]) == pytest.approx([10, 30, 60])
    assert t[("inject", "fast")] == pytest.approx([100])
    lines = rt.report(t)
    assert lines[-1].split()[-2] == "1100.0"
    assert any(line.split()[:2] == ["inject", "all"] and line.split()[-2] == "200.0" for line in lines)


def test_missing_log_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        rt.runs(str(tmp_path))
    make_run(tmp_path, "whole", "tt", 0, 10)
    os.remove(tmp_path / "whole" / "tt" / "run.log")
    with pytest.raises(ValueError):
        rt.runs(str(tmp_path))
    assert rt.main([str(tmp_path)]) == 1
    assert rt.main([str(tmp_path / "nowhere")]) == 1
    assert rt.main([]) == 1
