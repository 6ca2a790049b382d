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


@pytest.mark.parametrize("number, slowest", [(1, 0.6e6), (2, 0.15e6)])
def test_every_point_runs_past_five_periods_at_the_slowest_code(number, slowest):
    stop = model_bench.stop_time
    assert stop(0, number) - model_bench.WINDOW_START > 5 / slowest
    assert stop(0, number) > stop(64, number) > stop(127, number)


def test_range2_core_runs_past_its_window_at_the_slowest_mid_code():
    periods = model_bench.CORE_PERIODS[2]
    stop = model_bench.stop_time(64, 2, periods)
    assert stop - model_bench.WINDOW_START > (periods + 1) / 0.2125e6


@pytest.mark.parametrize("number", model_bench.RANGES)
def test_points_lie_inside_the_calibration_points_too(number):
    inside = [code for code, celsius, vdda, point_range in model_bench.POINTS
              if point_range == number and celsius not in model_bench.TEMPERATURES
              and vdda not in model_bench.SUPPLY_ENDS + (3.3,)]
    assert any(0 < code < 64 for code in inside)
    assert any(64 < code < 127 for code in inside)


@pytest.mark.parametrize("number", model_bench.RANGES)
def test_points_reach_both_code_ends_in_each_range(number):
    codes = {code for code, _, _, point_range in model_bench.POINTS if point_range == number}
    assert {0, 127} <= codes


def test_runs_queue_longest_first(tmp_path):
    runs = model_bench.plan(corner(tmp_path, "tt", 27.0, 3.3))
    efforts = [model_bench.effort(run) for run in runs]
    assert efforts == sorted(efforts, reverse=True)
    assert runs[0].deck == "model_fold.sp" and runs[0].celsius == -40.0
    assert runs[-1].deck == "dac.sp"


def test_plan_runs_each_point_and_range_2_block(tmp_path):
    runs = {run.name: run for run in model_bench.plan(corner(tmp_path, "tt", 27.0, 3.3))}
    for code, celsius, vdda, number in model_bench.POINTS:
        run = runs[model_bench.point_name(code, celsius, vdda, number)]
        assert run.params["range2"] == number - 1 and run.params["code"] == code
    second = [run for run in runs.values() if run.params.get("range2") == 1]
    assert sorted((run.deck, run.celsius, run.vdda) for run in second if run.deck != "model_point.sp") == [
        ("model_core.sp", -40.0, 3.3), ("model_core.sp", 27.0, 3.0), ("model_core.sp", 27.0, 3.3),
        ("model_core.sp", 27.0, 3.6), ("model_core.sp", 85.0, 3.3), ("model_fold.sp", 27.0, 3.3)]
    assert all(run.params["periods"] == model_bench.CORE_PERIODS[2]
               for run in second if run.deck == "model_core.sp")


def test_plan_runs_range_2_core_over_temperature_and_supply_at_slow(tmp_path):
    runs = model_bench.plan(corner(tmp_path))
    cores = [(run.celsius, run.vdda) for run in runs if run.deck == "model_core.sp" and run.params["range2"]]
    assert sorted(cores) == [(-40.0, 3.0), (-40.0, 3.6), (27.0, 3.0), (85.0, 3.0)]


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


def test_range2_figures_give_back_a_known_resistance_and_delay():
    capacitance, capacitance_2, resistance, delay = 2.5e-12, 7.5e-12, 400.0, 18e-9
    swing, current = 0.99, 5e-6
    effective = capacitance + capacitance_2
    rate = current / effective
    lag = resistance * capacitance_2 * rate
    period = 2 * effective * swing / current - 4 * resistance * capacitance_2 ** 2 / effective + 4 * delay
    figures = model_bench.range2_figures(period, current, rate * 1.01, rate * 0.99, lag, -lag, swing,
                                         capacitance, capacitance_2)
    assert figures == pytest.approx((resistance, delay), rel=1e-3)


def test_range2_thresholds_scale_their_step_with_absolute_temperature():
    shifted = model_bench.threshold_shift((0.47, -0.47), (0.46, -0.46), (0.475, -0.475), 85.0)
    scale = (85.0 + 273.15) / (27.0 + 273.15)
    assert shifted == pytest.approx((0.47 + 0.015 * scale, -0.47 - 0.015 * scale), rel=1e-12)
    assert model_bench.threshold_shift((0.46, -0.46), (0.46, -0.46), (0.475, -0.475), 27.0) == \
        pytest.approx((0.475, -0.475), rel=1e-12)


def test_switch_resistance_refuses_plates_that_lead():
    with pytest.raises(model_bench.ModelError):
        model_bench.switch_resistance(5e5, 5e5, -1e-3, 1e-3, 7.5e-12)


# Comparison

def point_logs(tmp_path, frequencies):
    folders = {}
    for point, frequency in zip(model_bench.POINTS, frequencies):
        name = model_bench.point_name(*point)
        folder = tmp_path / name
        folder.mkdir()
        if frequency is not None:
            (folder / "run.log").write_text(f"ngspice output\npoint_frequency {frequency:.6e}\n")
        else:
            (folder / "run.log").write_text("ngspice output\n")
        folders[name] = folder
    return folders


def model_rows(frequencies):
    return np.array([[code, celsius, vdda, number, frequency]
                     for (code, celsius, vdda, number), frequency in zip(model_bench.POINTS, frequencies)])


def indices(number):
    return [index for index, point in enumerate(model_bench.POINTS) if point[3] == number]


@pytest.mark.parametrize("errors, largest", [((0.5, -0.8), 0.8), ((-0.8, 0.5), 0.8), ((0.9, -0.2), 0.9)])
@pytest.mark.parametrize("number", model_bench.RANGES)
def test_comparison_takes_the_largest_error_of_either_sign(tmp_path, errors, largest, number):
    transistors = np.linspace(0.8e6, 1.2e6, len(model_bench.POINTS))
    model = transistors.copy()
    first, last = indices(number)[1], indices(number)[-1]
    model[first] *= 1 + errors[0] / 100
    model[last] *= 1 + errors[1] / 100
    result = model_bench.compare(corner(tmp_path), point_logs(tmp_path, transistors), model_rows(model))
    assert result[number] == pytest.approx(largest, rel=1e-4)
    assert result[3 - number] == pytest.approx(0.0, abs=1e-9)


def test_comparison_writes_the_range_of_each_point(tmp_path):
    transistors = np.full(len(model_bench.POINTS), 1e6)
    model_bench.compare(corner(tmp_path), point_logs(tmp_path, transistors), model_rows(transistors))
    lines = (tmp_path / "model_points.csv").read_text().splitlines()
    assert lines[0] == "code,celsius,vdda,range,transistors_hz,model_hz,error_pct"
    assert [int(line.split(",")[3]) for line in lines[1:]] == [point[3] for point in model_bench.POINTS]


def test_comparison_refuses_a_model_point_of_the_other_range(tmp_path):
    transistors = [1e6] * len(model_bench.POINTS)
    model = model_rows(transistors)
    model[indices(2)[0], 3] = 1
    with pytest.raises(model_bench.ModelError):
        model_bench.compare(corner(tmp_path), point_logs(tmp_path, transistors), model)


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


# Model

FLAT = {"capacitance": 2.5e-12, "capacitance_2": 7.5e-12, "current": 5e-6, "high": 0.47, "high_2": 0.495,
        "delay": 10e-9, "delay_2": 18e-9, "resistance_2": 400.0}


def dac_ratio(code):
    return (0.733 + code / 240) / (0.733 + model_bench.MID_CODE / 240)


def flat_parameters(path, leave_out=None):
    """A parameter file that holds every quantity flat over temperature and supply."""
    ratios = " ".join(f"{dac_ratio(code):.12e}" for code in range(model_bench.CODES))
    lines = ["corner tt", "reference 27 3.3", f"capacitance {FLAT['capacitance']}",
             "temperatures -40 27 85", "supplies 3 3.3 3.6", f"capacitance_2 {FLAT['capacitance_2']}"]
    for key in ("current", "high", "delay", "high_2", "delay_2", "resistance_2"):
        lines.append(f"{key} " + " ".join([str(FLAT[key])] * 3))
    for key in ("low", "low_2"):
        lines.append(f"{key} " + " ".join([str(-FLAT[key.replace('low', 'high')])] * 3))
    for key, value in (("current_supply", FLAT["current"]), ("high_supply", FLAT["high"]),
                       ("low_supply", -FLAT["high"]), ("delay_2_supply", FLAT["delay_2"]),
                       ("resistance_2_supply", FLAT["resistance_2"])):
        lines.append(f"{key} {value} {value} {value}")
    lines += [f"dac_T {celsius} {ratios}" for celsius in (-40, 27, 85)]
    lines += [f"dac_supply {vdda} {ratios}" for vdda in (3, 3.3, 3.6)]
    path.write_text("\n".join(line for line in lines if line.split()[0] != leave_out) + "\n")
    return path


def expected_frequency(code, number):
    current = FLAT["current"] * dac_ratio(code)
    scale = 1 / dac_ratio(code)
    if number == 1:
        return 1 / (4 * FLAT["capacitance"] * FLAT["high"] / current + 4 * FLAT["delay"] * scale)
    effective = FLAT["capacitance"] + FLAT["capacitance_2"]
    shortening = 4 * FLAT["resistance_2"] * FLAT["capacitance_2"] ** 2 / effective
    return 1 / (4 * effective * FLAT["high_2"] / current - shortening + 4 * FLAT["delay_2"] * scale)


def test_model_follows_its_equations_in_both_ranges(tmp_path):
    params = flat_parameters(tmp_path / "flat.params")
    points, codes = model_bench.run_model(corner(tmp_path, "tt", 27.0, 3.3), params)
    assert len(points) == len(model_bench.POINTS) and len(codes) == model_bench.CODES
    for code, celsius, vdda, number, frequency in points:
        assert frequency == pytest.approx(expected_frequency(int(code), int(number)), rel=1e-9)
    assert "model_clock_error_ppm_range2" in (tmp_path / "model.log").read_text()


@pytest.mark.parametrize("key", ["capacitance_2", "high_2", "delay_2", "resistance_2_supply"])
def test_model_refuses_a_file_without_a_range_2_key(tmp_path, key):
    params = flat_parameters(tmp_path / "flat.params", leave_out=key)
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(corner(tmp_path, "tt", 27.0, 3.3), params)
    assert f"key {key} found 0 times" in (tmp_path / "model.log").read_text()


def test_environment_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(model_bench.ModelError):
        model_bench.Corner.from_environment()


# The CI comparison against the committed parameters

def test_comparison_plan_runs_the_points_alone(tmp_path):
    runs = model_bench.plan(corner(tmp_path, "tt", 27.0, 3.3), characterise=False)
    assert sorted(run.name for run in runs) == sorted(model_bench.point_name(*point) for point in model_bench.POINTS)
    assert all(run.deck == "model_point.sp" for run in runs)


def test_committed_parameters_of_another_tree_are_refused(tmp_path):
    (tmp_path / "tt.params").write_text("# sources sha256 " + "0" * 64 + "\ncorner tt\n")
    with pytest.raises(model_bench.digest.DigestError):
        model_bench.committed(corner(tmp_path, "tt", 27.0, 3.3), tmp_path)


def test_committed_parameters_must_exist(tmp_path):
    with pytest.raises(model_bench.digest.DigestError):
        model_bench.committed(corner(tmp_path, "tt", 27.0, 3.3), tmp_path)
