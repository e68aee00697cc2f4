"""Bit stream from the sampled 32-bit bus."""
import numpy

from rxlane import waveform
from rxlane.waveform import MeasureError

WIDTH = 32


def check_order(order, width=WIDTH):
    """Return the bit order as a list, or raise MeasureError unless it is a permutation of 0 .. width-1."""
    try:
        order = [int(line) for line in order]
    except (TypeError, ValueError):
        raise MeasureError("the bit order must be a sequence of bus line numbers") from None
    if sorted(order) != list(range(width)):
        raise MeasureError(f"the bit order must name every bus line 0 to {width - 1} exactly once")
    return order


def words_to_bits(words, order, width=WIDTH):
    """Serial bit stream from bus words, oldest word first.

    words  integers (bus line i is bit i) or sequences of `width` bits (index i is line i)
    order  order[k] is the bus line that carries the k-th bit in time within a word

    The order is given by the deserializer's tree, so it is always passed in.
    """
    order = check_order(order, width)
    bits = []
    for number, word in enumerate(words):
        if isinstance(word, (int, numpy.integer)) and not isinstance(word, bool):
            if not 0 <= word < 1 << width:
                raise MeasureError(f"word {number} ({word}) does not fit {width} bits")
            lines = [(int(word) >> line) & 1 for line in range(width)]
        else:
            try:
                lines = [int(bit) if bit in (0, 1) else -1 for bit in word]
            except TypeError:
                raise MeasureError(f"word {number} is neither an integer nor a bit sequence") from None
            if len(lines) != width or -1 in lines:
                raise MeasureError(f"word {number} is not {width} bits of 0 and 1")
        bits += [lines[line] for line in order]
    if not bits:
        raise MeasureError("no bus words")
    return bits


def sample_words(time, lines, instants, threshold, width=WIDTH):
    """Sample `width` bus waveforms at the given instants into integer words.

    time      sample times of the waveforms (s)
    lines     array of shape (width, len(time)), row i is bus line i (V)
    instants  sampling times, e.g. a fixed delay after each bus clock edge (s)
    threshold decision level (V), e.g. vdd / 2
    """
    time, lines = waveform.checked(time, lines)
    if lines.ndim != 2 or lines.shape[0] != width:
        raise MeasureError(f"lines must hold one waveform for each of the {width} bus lines")
    instants = numpy.asarray(instants, dtype=float)
    if not numpy.all(numpy.isfinite(instants)):
        raise MeasureError("the instants are not finite")
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("every instant must fall inside the waveforms")
    words = []
    for instant in instants:
        levels = [numpy.interp(instant, time, line) for line in lines]
        words.append(sum(1 << index for index, level in enumerate(levels) if level > threshold))
    return words


def clock_period(edges, tolerance):
    """Median interval of a clock's rising edges; any interval farther than tolerance (s)
    from it raises MeasureError."""
    try:
        edges = numpy.asarray(edges, dtype=float)
        tolerance = float(tolerance)
    except (TypeError, ValueError):
        raise MeasureError("clock edges and tolerance must be numbers") from None
    if edges.ndim != 1 or edges.size < 3 or not numpy.all(numpy.isfinite(edges)):
        raise MeasureError("the clock needs three finite edges or more")
    if not numpy.isfinite(tolerance) or tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    intervals = numpy.diff(edges)
    if numpy.any(intervals <= 0):
        raise MeasureError("the clock edges must rise")
    period = float(numpy.median(intervals))
    worst = int(numpy.argmax(numpy.abs(intervals - period)))
    if abs(intervals[worst] - period) > tolerance:
        raise MeasureError(f"clock period {intervals[worst] * 1e9:.4g} ns from {edges[worst] * 1e9:.4g} ns, "
                           f"against a median of {period * 1e9:.4g} ns")
    return period
