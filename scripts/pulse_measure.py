"""Far-end pulse measurements shared by the main and amp bench post scripts."""

import math
import os
import sys

import numpy as np

# Resampling grid and the window that holds one tap's pulse train
STEP = 1e-12
BEFORE = 0.3e-9
AFTER = 2.0e-9

# Columns that the generator testbenches write with wrdata
COLUMNS = ["v(trig)", "v(far)", "v(vdd)"]


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, header.index(name)] for name in names}


def rising_edges(time, signal, level):
    """Times where signal crosses level upwards, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def window_grid(time, edge, after):
    grid = edge - BEFORE + STEP * np.arange(int(round((BEFORE + after) / STEP)))
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"the window around the edge at {edge * 1e9:.3f} ns runs outside the simulation")
    return grid


def baseline_at(time, far, edge):
    """Mean far-end level over BEFORE ahead of edge."""
    grid = window_grid(time, edge, 0)
    return float(np.mean(np.interp(grid, time, far)))


def pulse_at(time, far, edge, after=AFTER):
    """The far-end excursion from its own baseline, on a uniform grid from BEFORE ahead of edge to after past it."""
    grid = window_grid(time, edge, after)
    return np.interp(grid, time, far) - baseline_at(time, far, edge)


def refined_peak(time, far, edge, after=AFTER):
    """Peak of the pulse after edge from its baseline, at the vertex of the parabola through the lowest
    simulated point and its two neighbours. The simulator takes steps of about 30 ps across the top of
    a 180 ps pulse, and the lowest point alone would then read up to 2% low, by where the steps fall."""
    baseline = baseline_at(time, far, edge)
    window_grid(time, edge, after)  # refuses a window that runs outside the simulation, as pulse_at does
    inside = (time > edge) & (time <= edge + after)
    times, first = np.unique(time[inside], return_index=True)
    values = far[inside][first]
    if len(times) < 3:
        raise MeasureError(f"fewer than three points in the window after the edge at {edge * 1e9:.3f} ns")
    low = int(np.argmin(values))
    if low in (0, len(times) - 1):
        raise MeasureError(f"the pulse after the edge at {edge * 1e9:.3f} ns peaks at its window's end")
    shift = times[low - 1:low + 2] - times[low]
    curve, slope, value = np.polyfit(shift, values[low - 1:low + 2], 2)
    if curve <= 0:
        raise MeasureError(f"the pulse after the edge at {edge * 1e9:.3f} ns has no minimum at its lowest point")
    return baseline - float(value - slope * slope / (4 * curve))


def from_edge(pulse):
    """The part of a pulse_at window that follows its edge."""
    return pulse[int(round(BEFORE / STEP)):]


def peak(pulse):
    """Magnitude of the largest excursion below the baseline (the pulse is negative-going)."""
    return -float(np.min(pulse))


def peak_index(pulse):
    return int(np.argmin(pulse))


def leading_half_time(pulse):
    """Time of a pulse_at window's last fall through half its peak before the peak, from the window's
    start. The leading edge is steep, so a coarse step moves this crossing far less than it moves the peak
    on a rippled top."""
    low = peak_index(pulse)
    half = float(pulse[low]) / 2
    if not half < 0:
        raise MeasureError("the window holds no negative-going pulse")
    above = np.nonzero(pulse[:low] > half)[0]
    if len(above) == 0:
        raise MeasureError("the pulse is already past half its peak at the window's start")
    before = int(above[-1])
    fraction = (half - pulse[before]) / (pulse[before + 1] - pulse[before])
    return (before + fraction) * STEP


def fit_weights(bases, combined):
    """Least-squares weights that build the combined pulse from the basis pulses."""
    matrix = np.column_stack(bases)
    weights, *_ = np.linalg.lstsq(matrix, combined, rcond=None)
    return weights


def linearity_pct_fs(codes, peaks):
    """Largest deviation of the peaks from their least-squares line against code, over the peak of the largest code."""
    codes = np.asarray(codes, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if len(codes) < 3 or len(codes) != len(peaks):
        raise MeasureError("linearity needs three codes or more, each with a peak")
    slope, offset = np.polyfit(codes, peaks, 1)
    full_scale = peaks[np.argmax(codes)]
    if full_scale <= 0:
        raise MeasureError("the full-scale peak is not positive")
    return float(np.max(np.abs(peaks - (slope * codes + offset))) / full_scale * 100)


def correlation(pulse, reference):
    """Normalized zero-lag correlation of two baseline-free pulses."""
    energy = math.sqrt(float(np.dot(pulse, pulse)) * float(np.dot(reference, reference)))
    if energy == 0:
        raise MeasureError("a pulse has no energy, so it has no correlation")
    return float(np.dot(pulse, reference)) / energy


def report(data, measure):
    """Read one bench's far-end data from the run folder, measure it and print its figures."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, columns = read_wrdata(os.path.join(folder, data), COLUMNS)
        figures = measure(time, *(columns[name] for name in COLUMNS))
    except MeasureError as error:
        fail(str(error))
    for name, value in figures.items():
        for one in np.atleast_1d(value):
            print(f"{name} = {one:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    print(f"Error: {message}")
    sys.exit(1)
