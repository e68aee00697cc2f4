"""Edge times, sampling and settling on simulated waveforms."""
import numpy as np

from rxlane.waveform import MeasureError

PRBS7_PERIOD = 127 * 100e-12


class WaveError(MeasureError):
    pass


def _floats(values, name):
    try:
        return np.asarray(values, float)
    except (TypeError, ValueError):
        raise WaveError(f"{name} is not a set of numbers") from None


def _checked(time, value):
    time, value = _floats(time, "time"), _floats(value, "value")
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise WaveError("time and value must be equal 1-d arrays of two points or more")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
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


def edge_phases(data_edges, pair_edges, after, before, period):
    """For each data edge between two times, its time and the delay to the next rising I
    crossing at the pair (within one period)."""
    data_edges = np.asarray(data_edges, float)
    data_edges = data_edges[(data_edges > after) & (data_edges < before)]
    pair_edges = np.sort(np.asarray(pair_edges, float))
    index = np.searchsorted(pair_edges, data_edges, side="right")
    keep = index < len(pair_edges)
    delays = pair_edges[index[keep]] - data_edges[keep]
    inside = delays < period
    return data_edges[keep][inside], delays[inside]


def cycle_rate(edges, after, before):
    """Mean frequency of rising edges between two times: cycles over the time they span.
    Fewer than ten edges there fail."""
    edges = _floats(edges, "edge times")
    edges = edges[(edges > after) & (edges < before)]
    if len(edges) < 10:
        raise WaveError(f"only {len(edges)} rising edges between {after * 1e9:.3g} and {before * 1e9:.3g} ns")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def sample(time, value, instants):
    """Value at each instant, linearly interpolated; instants outside the run fail."""
    time, value = _checked(time, value)
    instants = _floats(instants, "instants")
    if not np.all(np.isfinite(instants)):
        raise WaveError("a sampling instant is not finite")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def phase_error(times, reference, period):
    """Mean of (times - nearest reference grid point), wrapped into one period about zero."""
    times = _floats(times, "edge times")
    if not times.size:
        raise WaveError("no edges to compare")
    if not np.all(np.isfinite(times)) or not np.isfinite(reference) or not period > 0:
        raise WaveError("edge times, reference and period must be finite, the period positive")
    offsets = np.mod(times - reference + period / 2, period) - period / 2
    # circular mean, so a cluster that straddles the wrap is not split
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets / period)))
    return float(angle / (2 * np.pi) * period)


def _edges(times, name):
    times = _floats(times, name)
    if times.ndim != 1 or times.size < 2:
        raise WaveError(f"{name} must be a list of two times or more")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise WaveError(f"{name} must be finite and rise")
    return times


def period_phases(data_edges, clock_edges, ui, period=PRBS7_PERIOD, start=0.0, stop=None):
    """Mean delay from a data edge to the next rising clock edge over each whole pattern period.

    The periods follow each other from half a bit before the first data edge after start, so
    that no boundary falls near a data edge, and the last one ends by stop (the end of the run,
    by default the last edge) and by the last clock edge. Each delay is taken as a share of the clock cycle that holds the data edge
    and averaged on the circle, so a delay near a whole cycle is not split. Returns the start
    of each period, its mean delay (s, from 0 to one clock cycle) and its mean clock cycle (s).
    """
    data_edges = _edges(data_edges, "data edges")
    clock_edges = _edges(clock_edges, "clock edges")
    try:
        ui, period, start = float(ui), float(period), float(start)
    except (TypeError, ValueError):
        raise WaveError("bit time, pattern period and start must be numbers") from None
    if not (np.isfinite(period) and 0 < ui < period and np.isfinite(start)):
        raise WaveError("the pattern period and bit time must be positive, the bit the shorter")
    end = max(data_edges[-1], clock_edges[-1]) if stop is None else float(stop)
    # a pattern has runs of at most 15 bits, so a longer silence is a stopped signal
    quiet = 16 * ui
    if end - clock_edges[-1] > quiet or end - data_edges[-1] > quiet:
        raise WaveError(f"the {'clock' if clock_edges[-1] < data_edges[-1] else 'data'} stops "
                        f"{(end - min(clock_edges[-1], data_edges[-1])) * 1e9:.4g} ns before the end")
    later = data_edges[(data_edges >= start) & (data_edges > clock_edges[0])]
    if not later.size:
        raise WaveError(f"no data edge after {start * 1e9:.4g} ns and the first clock edge")
    first = later[0] - ui / 2
    count = int(np.floor((min(end, clock_edges[-1]) - first) / period + 1e-9))
    if count < 2:
        raise WaveError(f"the run holds fewer than two pattern periods after {first * 1e9:.4g} ns")

    cycle = float(np.median(np.diff(clock_edges)))
    starts = first + period * np.arange(count)
    delays, cycles = [], []
    for low in starts:
        edges = data_edges[(data_edges >= low) & (data_edges < low + period)]
        if np.max(np.diff(np.concatenate(([low], edges, [low + period])))) > quiet:
            raise WaveError(f"the data stop in the pattern period from {low * 1e9:.4g} ns")
        following = np.searchsorted(clock_edges, edges, side="right")
        if following[0] < 1 or following[-1] >= clock_edges.size:
            raise WaveError(f"the clock edges do not cover the pattern period from {low * 1e9:.4g} ns")
        before, after = clock_edges[following - 1], clock_edges[following]
        if np.any(np.diff(clock_edges[following[0] - 1:following[-1] + 1]) > 1.5 * cycle):
            raise WaveError(f"the clock misses a cycle in the pattern period from {low * 1e9:.4g} ns")
        share = (after - edges) / (after - before)
        angle = np.angle(np.mean(np.exp(2j * np.pi * share)))
        cycles.append(float(np.mean(after - before)))
        delays.append(float(np.mod(angle / (2 * np.pi), 1.0) * cycles[-1]))
    return starts, np.array(delays), np.array(cycles)


def settled_phase(data_edges, clock_edges, ui, period, tolerance, start=0.0, stop=None):
    """Start of the first pattern period from which every two consecutive period means of the
    clock's delay after the data edges (period_phases) differ by tolerance (s) or less, to the
    end of the run. None when the last two periods still differ by more.

    Whole periods are compared because the loop follows the pattern's transition density,
    which moves the phase inside a period but not its mean over one.
    """
    if not isinstance(tolerance, (int, float, np.floating)) or not np.isfinite(tolerance) or tolerance <= 0:
        raise WaveError("the tolerance must be positive")
    starts, delays, cycles = period_phases(data_edges, clock_edges, ui, period, start, stop)
    steps = np.abs([np.remainder(later - earlier + cycle / 2, cycle) - cycle / 2
                    for earlier, later, cycle in zip(delays[:-1], delays[1:], cycles[1:])])
    for index in range(len(steps)):
        if np.all(steps[index:] <= tolerance):
            return float(starts[index])
    return None


def settled_rise(time, rise, time_constant, after, before=np.inf):
    """Temperature rise that a thermal node approaches, from its waveform between two times:
    its mean plus the time constant times its slope there. A first-order node at steady
    power gives its final value at any time, so the window needs no settling of its own."""
    time, rise = _checked(time, rise)
    if not np.isfinite(time_constant) or time_constant <= 0:
        raise WaveError(f"the thermal time constant must be positive, not {time_constant!r}")
    inside = (time >= after) & (time <= before)
    if np.count_nonzero(inside) < 10 or not np.ptp(time[inside]) > 0:
        raise WaveError(f"too few points between {after * 1e9:.3g} and {before * 1e9:.3g} ns")
    window, values = time[inside], rise[inside]
    # time-weighted, because the solver's points crowd about the edges
    weights = np.gradient(window)
    middle = np.average(window, weights=weights)
    mean = np.average(values, weights=weights)
    slope = np.sum(weights * (window - middle) * (values - mean)) / np.sum(weights * (window - middle) ** 2)
    return float(mean + time_constant * slope)
