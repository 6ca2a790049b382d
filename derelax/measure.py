"""derelax measurements"""

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def table(path, columns):
    """Read an ngspice wrdata file as float columns, refusing a short or garbled one."""
    try:
        data = np.loadtxt(path, ndmin=2, comments=None)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {columns} columns wanted")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    return data


def tagged(path, tag, count):
    """Numbers printed by a deck on lines that begin with tag, one row a line."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = []
    for line in lines:
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
        if len(row) != count or not all(np.isfinite(row)):
            raise MeasureError(f"{path}: {line!r} does not hold {count} numbers")
        rows.append(row)
    return np.array(rows).reshape(-1, count)


def samples(time, values, instants):
    """Values at the given instants, interpolated, all inside the run."""
    time, values, instants = np.asarray(time, float), np.asarray(values, float), np.asarray(instants, float)
    if time.size < 2 or np.any(np.diff(time) < 0) or time.shape != values.shape:
        raise MeasureError("a waveform needs matching, rising time stamps")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"a sampling instant lies outside the run, which ends at {time[-1] * 1e6:.3f} us")
    return np.interp(instants, time, values)


def rising_edges(time, volts, level):
    """Times where the signal crosses level going up, interpolated between samples."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs matching, rising time stamps")
    below = volts[:-1] < level
    above = volts[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def periods(edges):
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges, at least 3 wanted")
    return np.diff(edges)


def frequency(edges, settled=8):
    """Mean frequency over the last settled periods."""
    lengths = periods(edges)
    if lengths.size < settled:
        raise MeasureError(f"{lengths.size} periods, {settled} wanted")
    return 1.0 / lengths[-settled:].mean()


def search_result(time, clock, done, bits, level, settle=2e-6):
    """Code and frequency after the first rising edge of DONE.

    bits holds one column a code bit, bit 0 first. The code is read 1 us after DONE,
    and the frequency is taken over the whole periods from settle after DONE to the end.
    """
    time = np.asarray(time, float)
    finished = rising_edges(time, done, level)
    if finished.size == 0:
        raise MeasureError("DONE never rose, so the search did not finish")
    t_done = finished[0]
    sample = np.searchsorted(time, t_done + 1e-6)
    if sample >= time.size:
        raise MeasureError("the run ends before the code can be read after DONE")
    weights = 2 ** np.arange(np.shape(bits)[1])
    code = int(np.dot(np.asarray(bits)[sample] > level, weights))
    edges = rising_edges(time, clock, level)
    edges = edges[edges > t_done + settle]
    if edges.size < 9:
        raise MeasureError(f"{edges.size} rising CLK edges after DONE, 9 wanted")
    return {"f_mhz": frequency(edges, settled=len(edges) - 1) / 1e6, "code": code, "t_done_us": t_done * 1e6}


def window_change(bow, period):
    """Change of the period across a window of edges, in ppm of the period.

    bow holds each edge's distance in seconds from the straight line through the first and
    last edges. A quadratic a + b k + c k^2 fitted over the edge count k gives periods
    b + c (2k + 1), so the period moves by 2 c (n - 2) from the first period to the last.
    The line taken away is linear in k, so it leaves c as it is.
    """
    bow = np.asarray(bow, float)
    if bow.ndim != 1 or bow.size < 4:
        raise MeasureError(f"{bow.size} edges in the window, at least 4 wanted")
    if not np.all(np.isfinite(bow)) or not period > 0:
        raise MeasureError("the window's edges or its period are not finite numbers")
    square = np.polyfit(np.arange(bow.size), bow, 2)[0]
    return 2.0 * square * (bow.size - 2) / period * 1e6


def box_drift(temperatures, frequencies, nominal=None):
    """Box-method drift in ppm/C: full frequency spread over the temperature span."""
    temperatures = np.asarray(temperatures, float)
    frequencies = np.asarray(frequencies, float)
    if temperatures.size < 2 or temperatures.shape != frequencies.shape:
        raise MeasureError("drift needs two or more temperatures, each with its frequency")
    if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise MeasureError("a frequency is not positive")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    if nominal is None:
        nominal = frequencies.mean()
    return (frequencies.max() - frequencies.min()) / nominal / span * 1e6


def drift_slope(temperatures, frequencies):
    """Signed drift in ppm/C: the least-squares slope of frequency over temperature, over its mean.

    Unlike the box figure it keeps its sign, so a sample whose frequency falls with temperature
    does not fold onto one that rises.
    """
    temperatures = np.asarray(temperatures, float)
    frequencies = np.asarray(frequencies, float)
    if temperatures.ndim != 1 or temperatures.size < 2 or temperatures.shape != frequencies.shape:
        raise MeasureError("a drift slope needs two or more temperatures, each with its frequency")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(frequencies))) or np.any(frequencies <= 0):
        raise MeasureError("a temperature or a frequency is not a positive, finite number")
    if np.ptp(temperatures) <= 0:
        raise MeasureError("the temperatures span nothing")
    slope = np.polyfit(temperatures, frequencies, 1)[0]
    return float(slope / frequencies.mean() * 1e6)


def settle_time(edges, start, tolerance=0.01, settled=8):
    """Time from start to the end of the first period within tolerance of the settled period.

    Every later period must stay within tolerance as well, so a ring that passes through
    the band once is not taken as settled.
    """
    edges = np.asarray(edges, float)
    edges = edges[edges > start]
    lengths = periods(edges)
    if lengths.size < settled + 1:
        raise MeasureError(f"{lengths.size} periods after the enable edge, {settled + 1} wanted")
    final = lengths[-settled:].mean()
    inside = np.abs(lengths / final - 1.0) <= tolerance
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= lengths.size - settled:
        raise MeasureError("the period had not settled before the end of the run")
    return edges[first + 1] - start


def dac_figures(currents):
    """Non-monotonic steps and the spans of code 0 and the top code against mid-code, in %."""
    currents = np.asarray(currents, float)
    if currents.ndim != 1 or currents.size < 4 or currents.size & (currents.size - 1):
        raise MeasureError(f"{currents.size} codes; a power of two of at least 4 wanted")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("a DAC current is not positive")
    middle = currents[currents.size // 2]
    return {
        "nonmonotonic_steps": int(np.count_nonzero(np.diff(currents) <= 0)),
        "span_low_pct": (currents[0] / middle - 1.0) * 100.0,
        "span_high_pct": (currents[-1] / middle - 1.0) * 100.0,
    }


def fold(amps, volts, points=3, largest_step=10e-9):
    """The switching threshold: the largest voltage of a current-driven DC sweep.

    Driven by a current across the timing capacitor, the sweep follows its branch through
    both folds, and its voltage peaks at the fold where the voltage-driven latch would jump.
    The points on either side of the peak are fitted with a parabola and its vertex returned.
    """
    amps, volts = np.asarray(amps, float), np.asarray(volts, float)
    if amps.ndim != 1 or amps.size < 2 * points + 1 or amps.shape != volts.shape:
        raise MeasureError("a fold sweep needs matching currents and voltages")
    if not (np.all(np.isfinite(amps)) and np.all(np.isfinite(volts))):
        raise MeasureError("a fold sweep holds a value that is not a number")
    if np.any(np.diff(amps) <= 0):
        raise MeasureError("the drive current must rise through the sweep")
    peak = int(np.argmax(volts))
    if peak < points or peak >= amps.size - points:
        raise MeasureError(f"the peak at {amps[peak] * 1e6:.3f} uA is at the end of the sweep, so the fold lies outside it")
    near = slice(peak - points, peak + points + 1)
    if np.diff(amps[near]).max() > largest_step:
        raise MeasureError(f"the peak at {amps[peak] * 1e6:.3f} uA lies between coarse steps, so its fold is not resolved")
    square, linear, constant = np.polyfit(amps[near], volts[near], 2)
    if square >= 0:
        raise MeasureError("the sweep shows no fold at its peak")
    vertex = -linear / (2 * square)
    if not amps[near][0] <= vertex <= amps[near][-1]:
        raise MeasureError(f"the fitted fold at {vertex * 1e6:.3f} uA lies outside the steps around the peak")
    return float(constant - linear * linear / (4 * square))
