"""Measurement tests"""

import numpy as np
import pytest

from derelax import measure, post


def square(frequency, duration, start=0.0, step=2e-9, high=1.2):
    time = np.arange(0.0, duration, step)
    phase = ((time - start) * frequency) % 1.0
    volts = np.where((time >= start) & (phase < 0.5), high, 0.0)
    return time, volts


# Edges and frequency

def test_frequency_of_a_known_square():
    time, volts = square(1.0e6, 20e-6)
    edges = measure.rising_edges(time, volts, 0.6)
    assert measure.frequency(edges) == pytest.approx(1.0e6, rel=1e-3)


def test_rising_edges_ignore_falling_ones():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.rising_edges(time, volts, 0.5) == pytest.approx([0.5, 2.5])


def test_rising_edges_refuse_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_frequency_needs_enough_periods():
    with pytest.raises(measure.MeasureError):
        measure.frequency([0.0, 1e-6, 2e-6])


# Box drift

def test_box_drift_known_value():
    # 1000 ppm of spread over 125 C is 8 ppm/C
    drift = measure.box_drift([-40, 27, 85], [1.0005e6, 1.0e6, 0.9995e6], nominal=1.0e6)
    assert drift == pytest.approx(8.0, rel=1e-9)


def test_box_drift_takes_the_spread_in_either_order():
    rising = measure.box_drift([-40, 85], [0.999e6, 1.001e6], nominal=1e6)
    falling = measure.box_drift([-40, 85], [1.001e6, 0.999e6], nominal=1e6)
    assert rising == falling == pytest.approx(16.0)


def test_drift_slope_known_value():
    # 1 MHz rising by 20 ppm/C about 27 C
    temperatures = np.array([-40.0, 10.0, 85.0])
    frequencies = 1e6 * (1 + 20e-6 * (temperatures - 27))
    expected = 20.0 / (1 + 20e-6 * (temperatures.mean() - 27))
    assert measure.drift_slope(temperatures, frequencies) == pytest.approx(expected, rel=1e-9)


def test_drift_slope_keeps_its_sign_in_either_order():
    temperatures = np.array([-40.0, 27.0, 85.0])
    falling = 1e6 * (1 - 30e-6 * temperatures)
    forward = measure.drift_slope(temperatures, falling)
    backward = measure.drift_slope(temperatures[::-1], falling[::-1])
    assert forward < 0
    assert forward == pytest.approx(backward, rel=1e-12)
    assert measure.drift_slope(temperatures, falling[::-1]) == pytest.approx(-forward, rel=0.02)


def test_drift_slope_refuses_a_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.drift_slope([-40.0, 85.0], [1e6, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.drift_slope([27.0, 27.0], [1e6, 1.1e6])
    with pytest.raises(measure.MeasureError):
        measure.drift_slope([-40.0, 27.0, 85.0], [1e6, 1e6])


def test_box_drift_refuses_a_zero_frequency():
    with pytest.raises(measure.MeasureError):
        measure.box_drift([-40, 85], [0.0, 1e6])


def test_box_drift_refuses_one_temperature():
    with pytest.raises(measure.MeasureError):
        measure.box_drift([27, 27], [1e6, 1e6])


# Settling

def test_settle_time_of_a_clean_start():
    time, volts = square(1.0e6, 30e-6, start=1e-6)
    edges = measure.rising_edges(time, volts, 0.6)
    # first edge at 1 us, first whole period ends at 2 us, enable at 0.5 us
    assert measure.settle_time(edges, 0.5e-6) * 1e6 == pytest.approx(1.5, abs=0.01)


def test_settle_time_waits_for_a_slow_first_period():
    edges = np.concatenate([[1e-6, 3e-6], 3e-6 + 1e-6 * np.arange(1, 20)])
    assert measure.settle_time(edges, 0.0) == pytest.approx(4e-6)


def test_settle_time_sees_a_late_excursion():
    edges = list(1e-6 * np.arange(1, 8)) + [7.95e-6] + list(7.95e-6 + 1e-6 * np.arange(1, 12))
    assert measure.settle_time(edges, 0.0) == pytest.approx(8.95e-6)


def test_settle_time_refuses_a_run_that_never_settles():
    edges = np.cumsum(1e-6 * (1 + 0.05 * np.arange(20)))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(edges, 0.0)


# DAC

def test_dac_figures_of_an_ideal_dac():
    currents = 5e-6 * (0.733 + np.arange(128) / 240) / (0.733 + 64 / 240)
    figures = measure.dac_figures(currents)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["span_low_pct"] == pytest.approx(-26.7, abs=0.05)
    assert figures["span_high_pct"] == pytest.approx(26.3, abs=0.1)


def test_dac_figures_count_a_flat_and_a_falling_step():
    currents = np.linspace(1.0, 2.0, 16)
    currents[5] = currents[4]
    currents[9] = currents[8] - 0.01
    assert measure.dac_figures(currents)["nonmonotonic_steps"] == 2


def test_dac_figures_refuse_a_short_table():
    with pytest.raises(measure.MeasureError):
        measure.dac_figures([1.0, 2.0, 3.0])


# Folds

def s_curve(offset=0.006, knee=4e-6, height=0.48, fine=5e-9, coarse=72e-9):
    """A current-driven sweep whose peak and dip stand at -knee and +knee, on the bench's grid."""
    amps = np.concatenate([
        np.arange(-4.6e-6, -3.6e-6, fine),
        np.arange(-3.6e-6, 3.6e-6, coarse),
        np.arange(3.6e-6, 4.6e-6 + fine / 2, fine),
    ])
    scale = height / (2 / 3 * knee**3)
    volts = offset - scale * (knee**2 * amps - amps**3 / 3)
    return amps, volts


def test_fold_of_a_cubic_s_curve():
    amps, volts = s_curve()
    assert measure.fold(amps, volts) == pytest.approx(0.486, abs=1e-6)
    assert -measure.fold(amps, -volts) == pytest.approx(-0.474, abs=1e-6)


def test_fold_finds_the_peak_in_either_orientation():
    amps, volts = s_curve()
    assert measure.fold(-amps[::-1], volts[::-1]) == pytest.approx(0.486, abs=1e-6)


def test_fold_refuses_a_falling_current():
    amps, volts = s_curve()
    with pytest.raises(measure.MeasureError):
        measure.fold(amps[::-1], volts[::-1])


def test_fold_refuses_a_peak_at_the_end_of_the_sweep():
    amps, volts = s_curve()
    inside = amps > -3.9e-6
    with pytest.raises(measure.MeasureError):
        measure.fold(amps[inside], volts[inside])


def test_fold_refuses_a_peak_between_coarse_steps():
    amps, volts = s_curve(fine=100e-9, coarse=100e-9)
    with pytest.raises(measure.MeasureError):
        measure.fold(amps, volts)


def test_fold_refuses_a_sweep_with_no_peak():
    amps = np.linspace(-4.6e-6, 4.6e-6, 500)
    with pytest.raises(measure.MeasureError):
        measure.fold(amps, 0.1 - amps * 1e4)


def test_fold_refuses_unequal_columns():
    with pytest.raises(measure.MeasureError):
        measure.fold(np.linspace(-4e-6, 4e-6, 10), np.ones(9))


# Post scripts on files

DRIFT_OFFSETS = {-40: 8000, -15: 3000, 10: 0, 35: -1000, 60: 1000, 85: 5500}
DRIFT_CHANGES = {-40: 3.1, -15: -2, 10: 0, 35: 12.5, 60: -19.5, 85: 1}


def bow_ps(change_ppm, frequency, edges=6):
    """Edge distances from the chord, in ps, of a period that moves by change_ppm across the window."""
    square = change_ppm * 1e-6 / frequency / (2 * (edges - 2))
    k = np.arange(edges)
    return square * (k * k - (edges - 1) * k) * 1e12


def drift_log(offsets=DRIFT_OFFSETS, changes=DRIFT_CHANGES, planned=None):
    lines = [f"drift_plan {len(offsets) if planned is None else planned} 1e6"]
    for celsius, offset in offsets.items():
        bow = " ".join(f"{value:.6g}" for value in bow_ps(changes[celsius], 1e6 + offset))
        lines += [f"Doing analysis at TEMP = {celsius:.6f} and TNOM = 27.000000",
                  f"drift_point {celsius} {offset}", f"drift_edges {celsius} {bow}"]
    return "\n".join(lines) + "\n"


def test_window_change_of_a_known_bow():
    assert measure.window_change(bow_ps(-19.5, 1e6) * 1e-12, 1e-6) == pytest.approx(-19.5, rel=1e-6)


def test_window_change_ignores_a_straight_line():
    line = 1e-12 * np.arange(11) + 3e-12
    assert measure.window_change(line, 1e-6) == pytest.approx(0.0, abs=1e-9)


def test_window_change_weighs_one_moved_edge_less_than_three_edges_do():
    # one end edge moved by 50 ps in a 1 us period: the halves' means read 18 ppm, the fit 15.7
    bow = np.zeros(11)
    bow[-1] = 50e-12
    assert abs(measure.window_change(bow, 1e-6)) < 90.0


def test_window_change_refuses_too_few_edges():
    with pytest.raises(measure.MeasureError):
        measure.window_change([0.0, 1e-12, 0.0], 1e-6)


def test_post_drift_reads_a_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(drift_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 0
    printed = capsys.readouterr().out
    assert "at most -19.5 ppm (60 C)" in printed
    value = float(printed.split("drift_ppm_per_c = ")[1].split()[0])
    assert value == pytest.approx(9000 / 1.0027583e6 / 125 * 1e6, rel=1e-4)


def test_post_drift_prints_a_signed_slope(tmp_path, monkeypatch, capsys):
    # frequency falls by 10 ppm/C, so the box figure is positive and the slope negative
    offsets = {celsius: -10.0 * (celsius - 27) for celsius in (-40, -35, 85)}
    (tmp_path / "run.log").write_text(drift_log(offsets, changes={celsius: 0.0 for celsius in offsets}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 0
    printed = capsys.readouterr().out
    assert "drift: 3 temperatures from -40 to 85 C" in printed
    slope = float(printed.split("drift_slope_ppm_per_c = ")[1].split()[0])
    box = float(printed.split("drift_ppm_per_c = ")[1].split()[0])
    assert slope == pytest.approx(-10.0, rel=2e-3)
    assert box == pytest.approx(10.0, rel=2e-3)


def test_post_drift_fails_short_of_its_plan(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(drift_log(planned=7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_post_drift_fails_without_its_plan(tmp_path, monkeypatch):
    lines = [line for line in drift_log().splitlines() if not line.startswith("drift_plan")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_post_drift_fails_on_a_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(drift_log().replace("drift_point -15 3000", "drift_point -15 3000#0"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_post_drift_fails_on_a_missing_point(tmp_path, monkeypatch):
    lines = drift_log().splitlines()
    (tmp_path / "run.log").write_text("\n".join(lines[:-2]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_post_drift_fails_on_a_window_that_has_not_settled(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(drift_log(changes={**DRIFT_CHANGES, 60: -20.5}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_post_drift_fails_on_a_point_without_its_edges(tmp_path, monkeypatch):
    lines = [line for line in drift_log().splitlines() if not line.startswith("drift_edges 10 ")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_post_drift_fails_on_an_edge_line_short_of_an_edge(tmp_path, monkeypatch):
    text = drift_log()
    line = next(line for line in text.splitlines() if line.startswith("drift_edges 35 "))
    (tmp_path / "run.log").write_text(text.replace(line, line.rsplit(" ", 1)[0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_post_drift_fails_on_a_missing_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def fold_columns(amps, volts, current=5e-6):
    sweep = np.arange(amps.size)
    sinks = np.full(amps.size, current)
    return np.column_stack([sweep, amps, sweep, volts, sweep, sinks, sweep, -sinks])


def write_halves(folder, name, amps, volts, current=5e-6):
    """The two halves of a fold sweep as the bench writes them, each from zero drive current."""
    zero = int(np.argmin(np.abs(amps)))
    np.savetxt(folder / f"{name.format('falling')}", fold_columns(amps[zero::-1], volts[zero::-1], current))
    np.savetxt(folder / f"{name.format('rising')}", fold_columns(amps[zero:], volts[zero:], current))


def write_apart(folder, name, amps, volts, current=5e-6, start=1.08e-6):
    """The two halves as drift_dc writes them, each from `start` of drive current outwards."""
    falling, rising = amps <= -start, amps >= start
    np.savetxt(folder / f"{name.format('falling')}", fold_columns(amps[falling][::-1], volts[falling][::-1], current))
    np.savetxt(folder / f"{name.format('rising')}", fold_columns(amps[rising], volts[rising], current))


def write_folds(folder, heights, current=5e-6):
    for celsius, height in heights.items():
        amps, volts = s_curve(height=height)
        write_apart(folder, f"fold_{{}}_{celsius}", amps, volts, current)


def test_fold_halves_apart_give_the_whole_sweep(tmp_path):
    amps, volts = s_curve(height=0.47)
    np.savetxt(tmp_path / "whole", fold_columns(amps, volts))
    write_apart(tmp_path, "{}", amps, volts)
    whole = post.fold_figures(tmp_path / "whole")
    apart = post.fold_figures(tmp_path / "falling", tmp_path / "rising", joined=False)
    assert apart == pytest.approx(whole, abs=1e-12)


def test_fold_halves_apart_in_the_wrong_order_fail(tmp_path):
    amps, volts = s_curve()
    write_apart(tmp_path, "{}", amps, volts)
    with pytest.raises(measure.MeasureError):
        post.fold_figures(tmp_path / "rising", tmp_path / "falling", joined=False)


def test_fold_halves_give_the_whole_sweep(tmp_path):
    amps, volts = s_curve(height=0.47)
    np.savetxt(tmp_path / "whole", fold_columns(amps, volts))
    write_halves(tmp_path, "{}", amps, volts)
    whole = post.fold_figures(tmp_path / "whole")
    joined = post.fold_figures(tmp_path / "falling", tmp_path / "rising")
    assert joined == pytest.approx(whole, abs=1e-12)
    assert joined[0] == pytest.approx(0.476, abs=1e-6)
    assert joined[1] == pytest.approx(-0.464, abs=1e-6)


def test_fold_halves_in_the_wrong_order_fail(tmp_path):
    amps, volts = s_curve()
    write_halves(tmp_path, "{}", amps, volts)
    with pytest.raises(measure.MeasureError):
        post.fold_figures(tmp_path / "rising", tmp_path / "falling")


def test_fold_halves_from_different_currents_fail(tmp_path):
    amps, volts = s_curve()
    write_halves(tmp_path, "{}", amps, volts)
    rising = np.loadtxt(tmp_path / "rising")
    np.savetxt(tmp_path / "rising", rising[1:])
    with pytest.raises(measure.MeasureError):
        post.fold_figures(tmp_path / "falling", tmp_path / "rising")


def test_post_drift_dc_reads_three_sweeps(tmp_path, monkeypatch, capsys):
    heights = {-40: 0.4816, 27: 0.48, 85: 0.4784}
    write_folds(tmp_path, heights)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift_dc"]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("drift_ppm_per_c = ")[1].split()[0])
    frequencies = [5e-6 / (2 * height) for height in heights.values()]
    expected = (max(frequencies) - min(frequencies)) / np.mean(frequencies) / 125 * 1e6
    assert value == pytest.approx(expected, rel=1e-3)
    assert value == pytest.approx(53.3, rel=0.01)


def test_post_drift_dc_fails_on_a_missing_sweep(tmp_path, monkeypatch):
    write_folds(tmp_path, {-40: 0.48, 27: 0.48})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift_dc"]) == 1


def test_post_drift_dc_fails_on_a_garbled_sweep(tmp_path, monkeypatch):
    write_folds(tmp_path, {-40: 0.48, 27: 0.48, 85: 0.48})
    lines = (tmp_path / "fold_rising_27").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "fold_rising_27").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift_dc"]) == 1


# Search result

def search_waveforms(code, done_at=20e-6, frequency=1.0e6):
    time, clock = square(frequency, 40e-6)
    done = np.where(time >= done_at, 1.2, 0.0)
    bits = np.zeros((time.size, 7))
    for bit in range(7):
        if code >> bit & 1:
            bits[time >= done_at - 1e-6, bit] = 1.2
    return time, clock, done, bits


def test_search_result_reads_code_and_frequency():
    result = measure.search_result(*search_waveforms(69, frequency=0.98e6), 0.6)
    assert result["code"] == 69
    assert result["f_mhz"] == pytest.approx(0.98, rel=1e-3)
    assert result["t_done_us"] == pytest.approx(20.0, abs=0.01)


def test_search_result_keeps_bit_order():
    # 0b0000011 read backwards would be 96
    assert measure.search_result(*search_waveforms(3), 0.6)["code"] == 3


def test_search_result_refuses_a_search_that_never_ends():
    time, clock, done, bits = search_waveforms(69)
    with pytest.raises(measure.MeasureError):
        measure.search_result(time, clock, np.zeros_like(done), bits, 0.6)


def test_search_result_refuses_too_few_periods_after_done():
    with pytest.raises(measure.MeasureError):
        measure.search_result(*search_waveforms(69, done_at=36e-6), 0.6)


# Tagged lines

def test_tagged_reads_drift_points(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ndrift_point -40 9.9e5\nf = 3\ndrift_point 85 1.0e6\n")
    assert measure.tagged(log, "drift_point", 2).tolist() == [[-40.0, 9.9e5], [85.0, 1.0e6]]


def test_tagged_refuses_a_garbled_point(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("drift_point -40 9.9e5x\n")
    with pytest.raises(measure.MeasureError):
        measure.tagged(log, "drift_point", 2)


# Start-up post script

def write_startup(folder, enable, clock_start, duration=30e-6, step=2e-9, vddd=1.2):
    time, clock = square(1.0e6, duration, start=clock_start, step=step)
    level = np.where((time < 50e-9) | (time >= enable), vddd, 0.0)
    np.savetxt(folder / "startup.dat", np.column_stack([time, clock, time, level]))


def test_post_startup_times_from_the_enable_edge(tmp_path, monkeypatch, capsys):
    # EN rises at 4 us, the first edge comes at 6 us and the first whole period ends at 7 us
    write_startup(tmp_path, enable=4e-6, clock_start=6e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("t_settle_us = ")[1].split()[0]) == pytest.approx(3.0, abs=0.01)


def test_post_startup_follows_a_later_enable_edge(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, enable=5e-6, clock_start=6e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("t_settle_us = ")[1].split()[0]) == pytest.approx(2.0, abs=0.01)


def test_post_startup_fails_without_an_enable_edge(tmp_path, monkeypatch):
    write_startup(tmp_path, enable=1.0, clock_start=6e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1


def test_post_startup_fails_on_a_table_without_en(tmp_path, monkeypatch):
    time, clock = square(1.0e6, 30e-6, start=6e-6)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([time, clock]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1


# DAC post script

def write_dac(folder, currents, hold=0.5e-6, step=0.05e-6):
    time = np.arange(0.0, len(currents) * hold + step / 2, step)
    code = np.minimum((time / hold).astype(int), len(currents) - 1)
    np.savetxt(folder / "dac.dat", np.column_stack([time, np.asarray(currents)[code]]))


def test_post_dac_reads_each_code(tmp_path, monkeypatch, capsys):
    currents = 5e-6 * (0.733 + np.arange(128) / 240) / (0.733 + 64 / 240)
    currents[100] = currents[99]
    write_dac(tmp_path, currents)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dac"]) == 0
    printed = capsys.readouterr().out
    assert "nonmonotonic_steps = 1" in printed
    assert float(printed.split("span_low_pct = ")[1].split()[0]) == pytest.approx(-26.7, abs=0.05)


def test_post_dac_fails_on_a_run_that_stopped_early(tmp_path, monkeypatch):
    write_dac(tmp_path, np.linspace(3.7e-6, 6.3e-6, 128)[:100])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dac"]) == 1


def test_samples_refuse_an_instant_outside_the_run():
    with pytest.raises(measure.MeasureError):
        measure.samples([0.0, 1.0], [0.0, 1.0], [0.5, 1.5])
