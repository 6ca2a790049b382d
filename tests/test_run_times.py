"""The run-time table reads each run folder's file times"""

import os

from derelax import run_times


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (seconds, seconds))


def test_span_of_each_run_folder(tmp_path):
    touch(tmp_path / "spec" / "trim" / "tt" / "run.sp", 1000)
    touch(tmp_path / "spec" / "trim" / "tt" / "run.log", 1000 + 12 * 60)
    touch(tmp_path / "spec" / "model" / "slow" / "command.log.cmd", 500)
    touch(tmp_path / "spec" / "model" / "slow" / "point" / "run.log", 500 + 3 * 60)
    found = {(bench, corner): minutes for bench, corner, minutes in run_times.runs(tmp_path)}
    assert found == {("trim", "tt"): 12.0, ("model", "slow"): 3.0}


def test_no_runs_fails(tmp_path, capsys):
    assert run_times.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err


def test_links_are_left_out(tmp_path):
    logic = tmp_path / "trim_ctrl.vvp"
    touch(logic, 100)
    touch(tmp_path / "spec" / "trim" / "tt" / "run.sp", 4000)
    touch(tmp_path / "spec" / "trim" / "tt" / "run.log", 4000 + 7 * 60)
    (tmp_path / "spec" / "trim" / "tt" / "cosim1").symlink_to(logic)
    assert run_times.runs(tmp_path) == [("trim", "tt", 7.0)]
