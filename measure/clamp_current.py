# Clamp return current figures

import numpy as np

WINDOW = 10e-9
GRID_STEP = 1e-9


class WaveformError(ValueError):
    pass


def read_waveform(path, column="i(vret)"):
    # Read the header and rows
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: waveform file not found") from None
    if not lines:
        raise WaveformError(f"{path}: file is empty")
    header, rows = lines[0], lines[1:]
    for name in ("time", column):
        if name not in header:
            raise WaveformError(f"{path}: no column {name!r} in header {' '.join(header)!r}")

    # Convert to numbers
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise WaveformError(f"{path}: line {number} has {len(row)} fields, header has {width}")
    try:
        table = np.array(rows, dtype=float).reshape(-1, width)
    except ValueError:
        raise WaveformError(f"{path}: non-numeric value in the data rows") from None

    # Check the record
    time = table[:, header.index("time")]
    value = table[:, header.index(column)]
    if len(time) < 2:
        raise WaveformError(f"{path}: {len(time)} data points, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError(f"{path}: NaN or infinite value in the data")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise WaveformError(f"{path}: time goes backwards after t = {time[backwards[0]]:g} s")
    if time[-1] <= time[0]:
        raise WaveformError(f"{path}: record has zero length")
    return time, value


def integral(time, value, at):
    """Exact integral of the piecewise-linear waveform from time[0] to each point of at."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    at = np.asarray(at, dtype=float)
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    offset = at - time[index]
    fraction = np.divide(offset, step, out=np.zeros_like(offset), where=step > 0)
    value_at = value[index] + fraction * (value[index + 1] - value[index])
    return cumulative[index] + offset * (value[index] + value_at) / 2


def time_mean(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(
            f"interval {start:g} to {stop:g} s is empty or outside the record "
            f"({time[0]:g} to {time[-1]:g} s)")
    ends = integral(time, value, [start, stop])
    return (ends[1] - ends[0]) / (stop - start)


def sliding_mean(time, value, window=WINDOW, start=None, stop=None):
    """Mean over [t - window, t] for every t whose window lies inside [start, stop]."""
    start = time[0] if start is None else max(start, time[0])
    stop = time[-1] if stop is None else min(stop, time[-1])
    first = start + window
    if first > stop:
        raise WaveformError(f"analysis interval {start:g} to {stop:g} s is shorter than the window")

    # Evaluate at every sample, every window tail and a uniform grid
    grid = np.arange(first, stop, GRID_STEP)
    points = np.concatenate((time, time + window, grid, [first, stop]))
    points = np.unique(points[(points >= first) & (points <= stop)])
    mean = (integral(time, value, points) - integral(time, value, points - window)) / window
    return points, mean


def excess(time, value, static_start, static_stop, start=None, stop=None, window=WINDOW):
    """Largest sliding mean above the static value, and the static value, in amperes."""
    static = time_mean(time, value, static_start, static_stop)
    _, mean = sliding_mean(time, value, window, start, stop)
    return float(mean.max() - static), float(static)


def peak_excess(time, value, static, start=None, stop=None):
    """Largest raw sample above the static value inside [start, stop], in amperes."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise WaveformError(f"no sample between {start:g} and {stop:g} s")
    return float(value[inside].max() - static)


def worst(results):
    """Largest of each figure over tuples of figures, such as (excess, static)."""
    results = list(results)
    if not results:
        raise ValueError("no results to compare")
    return tuple(max(figures) for figures in zip(*results))
