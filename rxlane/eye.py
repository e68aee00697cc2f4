"""Vertical eye at the latch inputs with the first DFE tap applied."""
import numpy

from rxlane import prbs, waveform
from rxlane.waveform import MeasureError


def eye_height_mv(time, voltage, instants, bits, h1):
    """Inner vertical eye opening (mVppd) at the sampling instants, h1 subtracted.

    time      times of the differential waveform (s)
    voltage   differential voltage at the latch inputs (V)
    instants  one sampling time per bit (s)
    bits      the sent bits, len(instants) + 1 of them: bits[0] is the bit before the
              first instant and bits[k + 1] is the bit sampled at instants[k]
    h1        first-tap feedback at the latch inputs (V differential, positive)

    A sample whose previous bit is 1 is judged against the threshold +h1 and one whose
    previous bit is 0 against -h1, as the two latches of the unrolled DFE do. Its margin
    is v - threshold. The eye height is the smallest margin of the ones less the largest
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
        h1 = float(h1)
    except (TypeError, ValueError):
        h1 = numpy.nan
    if not numpy.isfinite(h1) or h1 < 0:
        raise MeasureError("h1 must be a finite, non-negative voltage")

    previous = numpy.array(bits[:-1])
    current = numpy.array(bits[1:])
    samples = numpy.interp(instants, time, voltage)
    margins = samples - numpy.where(previous == 1, h1, -h1)
    if not current.any() or current.all():
        raise MeasureError("the sampled bits must hold both ones and zeros")
    return 1e3 * float(margins[current == 1].min() - margins[current == 0].max())
