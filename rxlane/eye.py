"""Vertical eye at the latch inputs with the first DFE tap applied."""
import numpy

from rxlane import prbs, waveform
from rxlane.waveform import MeasureError


def eye_height_mv(time, voltage, instants, bits, thresholds):
    """Inner vertical eye opening (mVppd) at the sampling instants, each sample against the
    threshold of the latch that decides it.

    time        times of the differential waveform (s)
    voltage     differential voltage at the latch inputs (V)
    instants    one sampling time per bit (s)
    bits        the sent bits, len(instants) + 1 of them: bits[0] is the bit before the
                first instant and bits[k + 1] is the bit sampled at instants[k]
    thresholds  input thresholds of latches A and B (V differential), either sign

    A sample whose previous bit is 1 is decided by latch A and judged against its threshold,
    one whose previous bit is 0 by latch B, as the mux of the unrolled DFE selects them. Its
    margin is v - threshold. The eye height is the smallest margin of the ones less the largest
    margin of the zeros. A closed eye gives a negative height.
    """
    time, voltage = waveform.checked(time, voltage)
    if voltage.ndim != 1:
        raise MeasureError("voltage must be one waveform")
    instants = numpy.asarray(instants, dtype=float)
    bits = prbs.check_bits(bits)
    if instants.ndim != 1 or instants.size == 0 or not numpy.all(numpy.isfinite(instants)):
        raise MeasureError("no valid sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("every sampling instant must fall inside the waveform")
    if len(bits) != instants.size + 1:
        raise MeasureError(f"{instants.size} instants need {instants.size + 1} bits, {len(bits)} were given")
    try:
        threshold_a, threshold_b = (float(value) for value in thresholds)
    except (TypeError, ValueError):
        raise MeasureError("thresholds must be the two latches' voltages") from None
    if not numpy.isfinite(threshold_a) or not numpy.isfinite(threshold_b):
        raise MeasureError("the latch thresholds must be finite")

    previous = numpy.array(bits[:-1])
    current = numpy.array(bits[1:])
    samples = numpy.interp(instants, time, voltage)
    margins = samples - numpy.where(previous == 1, threshold_a, threshold_b)
    if not current.any() or current.all():
        raise MeasureError("the sampled bits must hold both ones and zeros")
    return 1e3 * float(margins[current == 1].min() - margins[current == 0].max())
