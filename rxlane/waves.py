"""Edge times, sampling and settling on simulated waveforms."""
import numpy as np


class WaveError(ValueError):
    pass


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise WaveError("time and value must be equal 1-d arrays of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise WaveError("waveform holds a non-finite value or time runs backwards")
    return time, value


def crossings(time, value, level=0.0, edge="both"):
    """Times where value crosses level, by linear interpolation. edge is 'rise', 'fall' or 'both'."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise WaveError(f"edge is rise, fall or both, not {edge!r}")
    left, right = value[index], value[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, instants):
    """Value at each instant, linearly interpolated; instants outside the run fail."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def settled(time, value, window, tolerance, start=0.0):
    """Start of the first window after which the window means of value change by less than tolerance.

    The run is cut into windows of the given length from start. The result is the end of the
    first window whose mean differs from the previous one by less than tolerance, with every
    later pair of windows within tolerance too. None when the waveform never settles.
    """
    time, value = _checked(time, value)
    if window <= 0 or tolerance <= 0:
        raise WaveError("window and tolerance must be positive")
    edges = np.arange(start, time[-1] + window * 1e-9, window)
    means = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time >= low) & (time <= high)
        if inside.sum() < 2:
            raise WaveError(f"window {low:.3g} to {high:.3g} holds too few points")
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    steps = np.abs(np.diff(means))
    for index in range(len(steps)):
        if np.all(steps[index:] < tolerance):
            return float(edges[index + 2])
    return None


def phase_error(times, reference, period):
    """Mean of (times - nearest reference grid point), wrapped into one period about zero."""
    times = np.asarray(times, float)
    if not times.size:
        raise WaveError("no edges to compare")
    offsets = np.mod(times - reference + period / 2, period) - period / 2
    # circular mean, so a cluster that straddles the wrap is not split
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets / period)))
    return float(angle / (2 * np.pi) * period)
