"""Model bench tests"""

from pathlib import Path

import numpy as np
import pytest

from derelax import model_bench


def corner(tmp_path, name="slow", celsius=-40.0, vdda=3.0):
    return model_bench.Corner(name, celsius, vdda, 1.08, tmp_path / "header.spice",
                              tmp_path / "cells.spice", tmp_path)


# Decks

def test_deck_takes_the_corner_models_and_the_point_last(tmp_path):
    run = model_bench.Run("point", "model_point.sp", 85.0, 3.6, {"code": 127, "stop": 1.1e-5})
    folder = model_bench.write_deck(corner(tmp_path), tmp_path / "derelax_top.sp", run)
    lines = (folder / "run.sp").read_text().splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:3] == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                            str(tmp_path / "derelax_top.sp")]
    assert all(Path(path).is_absolute() for path in includes)
    assert lines[-3:] == [".temp 85", ".param vdd=3.6 vddd=1.08 celsius=85 code=127 stop=1.1e-05", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1


def test_supplies_hold_the_reference_once(tmp_path):
    assert corner(tmp_path).supplies == (3.0, 3.6)
    assert corner(tmp_path, "tt", 27.0, 3.3).supplies == (3.0, 3.3, 3.6)


def test_every_point_runs_past_five_periods_at_the_slowest_code():
    slowest = 0.6e6
    assert model_bench.stop_time(0) - model_bench.WINDOW_START > 5 / slowest
    assert model_bench.stop_time(0) > model_bench.stop_time(64) > model_bench.stop_time(127)


def test_points_lie_inside_the_calibration_points_too():
    inside = [(code, celsius, vdda) for code, celsius, vdda in model_bench.POINTS
              if celsius not in model_bench.TEMPERATURES and vdda not in model_bench.SUPPLY_ENDS + (3.3,)]
    assert any(0 < code < 64 for code, _, _ in inside)
    assert any(64 < code < 127 for code, _, _ in inside)


def test_transients_run_first_and_longest_first(tmp_path):
    runs = model_bench.plan(corner(tmp_path, "tt", 27.0, 3.3))
    points = [run for run in runs if run.deck == "model_point.sp"]
    assert runs[:len(points)] == points
    assert len(points) == len(model_bench.POINTS)
    stops = [run.params["stop"] for run in points]
    assert stops == sorted(stops, reverse=True)


# Core figures

def test_core_figures_give_back_a_known_capacitance_and_delay():
    capacitance, delay, swing, current = 2.5e-12, 14e-9, 0.94, 5e-6
    rate = current / capacitance
    period = 2 * capacitance * swing / current + 4 * delay
    assert model_bench.core_figures(period, current, rate * 1.01, rate * 0.99, swing) == \
        pytest.approx((capacitance, delay), rel=1e-3)


def test_core_figures_refuse_a_period_shorter_than_the_ramps():
    with pytest.raises(model_bench.ModelError):
        model_bench.core_figures(900e-9, 5e-6, 2e6, 2e6, 0.94)


def test_core_figures_refuse_a_missing_ramp():
    with pytest.raises(model_bench.ModelError):
        model_bench.core_figures(1e-6, 5e-6, 0.0, 2e6, 0.94)


# Comparison

def point_logs(tmp_path, frequencies):
    folders = {}
    for (code, celsius, vdda), frequency in zip(model_bench.POINTS, frequencies):
        name = f"point_{code}_{celsius:g}_{vdda:g}"
        folder = tmp_path / name
        folder.mkdir()
        if frequency is not None:
            (folder / "run.log").write_text(f"ngspice output\npoint_frequency {frequency:.6e}\n")
        else:
            (folder / "run.log").write_text("ngspice output\n")
        folders[name] = folder
    return folders


def model_rows(frequencies):
    return np.array([[code, celsius, vdda, frequency]
                     for (code, celsius, vdda), frequency in zip(model_bench.POINTS, frequencies)])


@pytest.mark.parametrize("errors, largest", [((0.5, -0.8), 0.8), ((-0.8, 0.5), 0.8), ((0.9, -0.2), 0.9)])
def test_comparison_takes_the_largest_error_of_either_sign(tmp_path, errors, largest):
    transistors = np.linspace(0.8e6, 1.2e6, len(model_bench.POINTS))
    model = transistors.copy()
    model[1] *= 1 + errors[0] / 100
    model[4] *= 1 + errors[1] / 100
    error = model_bench.compare(corner(tmp_path), point_logs(tmp_path, transistors), model_rows(model))
    assert error == pytest.approx(largest, rel=1e-4)


def test_comparison_refuses_a_point_with_no_frequency(tmp_path):
    transistors = [1e6] * len(model_bench.POINTS)
    model = model_rows(transistors)
    transistors[2] = None
    with pytest.raises(model_bench.ModelError):
        model_bench.compare(corner(tmp_path), point_logs(tmp_path, transistors), model)


def test_comparison_refuses_a_point_that_the_model_left_out(tmp_path):
    transistors = [1e6] * len(model_bench.POINTS)
    with pytest.raises(model_bench.ModelError):
        model_bench.compare(corner(tmp_path), point_logs(tmp_path, transistors), model_rows(transistors)[1:])


def test_environment_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(model_bench.ModelError):
        model_bench.Corner.from_environment()
