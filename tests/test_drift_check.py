"""DC against transient drift comparison"""

import numpy as np
import pytest

from derelax import drift_check
from derelax.measure import MeasureError


def write_samples(folder, transient, dc):
    for index, (first, second) in enumerate(zip(transient, dc), start=1):
        for bench, value in (("drift", first), ("drift_dc", second)):
            run = folder / "spec" / bench / f"tt_sample_{index}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"{bench}: some progress\ndrift_ppm_per_c = {abs(value)}\n"
                                          f"drift_slope_ppm_per_c = {value}\n")


def test_compare_known_values():
    result = drift_check.compare([10.0, 20.0, 30.0], [110.0, 120.0, 140.0])
    assert result["sigma_transient"] == pytest.approx(10.0)
    assert result["sigma_dc"] == pytest.approx(np.std([110, 120, 140], ddof=1))
    assert result["mean_difference"] == pytest.approx(-310.0 / 3)
    assert result["correlation"] == pytest.approx(np.corrcoef([10, 20, 30], [110, 120, 140])[0, 1])


def test_compare_keeps_the_sign_of_the_difference_in_either_order():
    forward = drift_check.compare([1.0, 2.0, 4.0], [2.0, 4.0, 8.0])
    backward = drift_check.compare([2.0, 4.0, 8.0], [1.0, 2.0, 4.0])
    assert forward["mean_difference"] == pytest.approx(-backward["mean_difference"])
    assert forward["mean_difference"] < 0


def test_compare_refuses_unequal_lists():
    with pytest.raises(MeasureError):
        drift_check.compare([1.0, 2.0, 3.0], [1.0, 2.0])


def test_main_prints_every_sample(tmp_path, capsys):
    write_samples(tmp_path, [20.0, 25.0, 15.0], [150.0, 160.0, 140.0])
    assert drift_check.main([str(tmp_path), "--samples", "3"]) == 0
    printed = capsys.readouterr().out
    assert "| 2 | +25.0 | +160.0 | -135.0 |" in printed
    assert "sigma: transient 5.0, DC 10.0" in printed


def test_main_keeps_the_sign_of_each_slope(tmp_path, capsys):
    # box figures of 5, 5 and 5 would give no spread; the slopes -5, +5, +5 give 5.77
    write_samples(tmp_path, [-5.0, 5.0, 5.0], [180.0, 190.0, 200.0])
    assert drift_check.main([str(tmp_path), "--samples", "3"]) == 0
    printed = capsys.readouterr().out
    assert "| 1 | -5.0 | +180.0 | -185.0 |" in printed
    assert f"sigma: transient {np.std([-5, 5, 5], ddof=1):.1f}, DC 10.0" in printed


def test_sample_figure_reads_the_slope_not_the_box_figure(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("drift_ppm_per_c = 12.5\ndrift_slope_ppm_per_c = -12.25\n")
    assert drift_check.sample_figure(log) == pytest.approx(-12.25)


def test_sample_figure_refuses_a_log_without_the_slope(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("drift_ppm_per_c = 12.5\n")
    with pytest.raises(MeasureError):
        drift_check.sample_figure(log)


def test_sample_figure_refuses_two_slopes(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("drift_slope_ppm_per_c = 1.5\ndrift_slope_ppm_per_c = 2.5\n")
    with pytest.raises(MeasureError):
        drift_check.sample_figure(log)


def test_main_fails_on_a_missing_sample(tmp_path):
    write_samples(tmp_path, [20.0, 25.0, 15.0], [150.0, 160.0, 140.0])
    assert drift_check.main([str(tmp_path), "--samples", "4"]) == 1


def test_main_fails_on_a_garbled_figure(tmp_path):
    write_samples(tmp_path, [20.0, 25.0, 15.0], [150.0, 160.0, 140.0])
    log = tmp_path / "spec" / "drift_dc" / "tt_sample_2" / "post.log"
    log.write_text("drift_ppm_per_c = 160.0\ndrift_slope_ppm_per_c = 16O.0\n")
    assert drift_check.main([str(tmp_path), "--samples", "3"]) == 1
