"""Drift over the fine temperature grid"""

import numpy as np
import pytest

from derelax import drift_grid
from derelax.measure import MeasureError

GRID = np.arange(-40.0, 86.0, 5.0)


def frequency(celsius):
    # falls by 10 ppm/C from 27 C, with a bump of 1000 ppm at 20 C that the six temperatures miss
    return 1e6 * (1 - 10e-6 * (celsius - 27) + 1000e-6 * (celsius == 20))


def write_chunks(folder, corner="slow", chunks=6, skip=()):
    for chunk in range(chunks):
        temperatures = [celsius for celsius in GRID[chunk::chunks] if celsius not in skip]
        run = folder / "spec" / "drift" / f"{corner}_chunk_{chunk}_chunks_{chunks}_tstep_5"
        run.mkdir(parents=True)
        lines = [f"drift_plan {len(temperatures)} 1e6"]
        for celsius in temperatures:
            offset = frequency(celsius) - 1e6
            lines += [f"drift_point {celsius:g} {offset:.6g}", f"drift_edges {celsius:g} " + " ".join(["0"] * 6)]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def test_figures_of_a_known_grid(tmp_path, capsys):
    write_chunks(tmp_path)
    assert drift_grid.main([str(tmp_path), "--corner", "slow"]) == 0
    printed = capsys.readouterr().out
    six = np.array(drift_grid.BENCH_TEMPERATURES, float)
    bench_box = (frequency(six).max() - frequency(six).min()) / frequency(six).mean() / 125 * 1e6
    grid_box = (frequency(GRID).max() - frequency(GRID).min()) / frequency(GRID).mean() / 125 * 1e6
    assert bench_box == pytest.approx(10.0, rel=0.01)
    assert grid_box == pytest.approx(13.2, rel=0.01)
    assert f"| slow | {grid_box:.2f} | {bench_box:.2f} |" in printed
    assert "20 C  1.001070 MHz" in printed


def test_points_come_back_in_grid_order_from_any_chunking(tmp_path):
    write_chunks(tmp_path / "six", chunks=6)
    write_chunks(tmp_path / "four", chunks=4)
    folders = [sorted((tmp_path / name / "spec" / "drift").iterdir()) for name in ("six", "four")]
    first = drift_grid.grid_points(folders[0])
    second = drift_grid.grid_points(folders[1][::-1])
    assert np.array_equal(first[0], GRID)
    assert np.allclose(first[1], second[1], rtol=0, atol=1e-3)


def test_a_missing_temperature_fails(tmp_path, capsys):
    write_chunks(tmp_path, skip=(45.0,))
    assert drift_grid.main([str(tmp_path), "--corner", "slow"]) == 1
    assert "no value at 45 C" in capsys.readouterr().err


def test_a_missing_corner_fails(tmp_path):
    write_chunks(tmp_path)
    assert drift_grid.main([str(tmp_path), "--corner", "slow", "--corner", "fast"]) == 1


def test_a_temperature_in_two_runs_fails(tmp_path):
    write_chunks(tmp_path / "a")
    folders = sorted((tmp_path / "a" / "spec" / "drift").iterdir())
    with pytest.raises(MeasureError):
        drift_grid.grid_points(folders + folders[:1])


def test_a_garbled_run_log_fails(tmp_path):
    write_chunks(tmp_path)
    log = tmp_path / "spec" / "drift" / "slow_chunk_0_chunks_6_tstep_5" / "run.log"
    log.write_text(log.read_text().replace("drift_point -40", "drift_point -4O"))
    assert drift_grid.main([str(tmp_path), "--corner", "slow"]) == 1
