"""Checks shared by the measurements on simulated waveforms."""
import numpy

from rxlane import spice


class MeasureError(spice.SimulationError, ValueError):
    """A waveform or figure that a measurement cannot use.

    It is a SimulationError, so a bench that meets one fails its run, and a ValueError for
    callers that check arguments.
    """


def checked(time, *signals):
    """Return time and signals as float arrays, with repeated time points dropped.

    ngspice writes some time points twice at breakpoints, so equal neighbours are
    allowed and the last copy is kept. Time that falls, a signal whose last axis
    does not match time, or any value that is not finite raises MeasureError.
    """
    time = as_floats(time, "time")
    if time.ndim != 1 or time.size < 2 or not numpy.all(numpy.isfinite(time)):
        raise MeasureError("time must be a finite axis of at least two points")
    steps = numpy.diff(time)
    if numpy.any(steps < 0):
        raise MeasureError("time must not fall")
    keep = numpy.append(steps > 0, True)
    if keep.sum() < 2:
        raise MeasureError("time must span an interval")
    arrays = [time[keep]]
    for index, signal in enumerate(signals):
        signal = as_floats(signal, f"signal {index}")
        if signal.ndim == 0 or signal.shape[-1] != time.size:
            raise MeasureError(f"signal {index} does not match the time axis")
        if not numpy.all(numpy.isfinite(signal)):
            raise MeasureError(f"signal {index} is not finite")
        arrays.append(signal[..., keep])
    return arrays


def as_floats(values, name):
    """values as a float array; None, text or ragged rows raise MeasureError."""
    try:
        return numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a set of numbers") from None


def vector(data, name):
    """One saved vector of a run as a float array; a missing or garbled one raises MeasureError."""
    try:
        values = data[name]
    except KeyError:
        raise MeasureError(f"the run saved no {name}") from None
    values = as_floats(values, name)
    if values.ndim != 1 or not values.size or not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"{name} is empty or not finite")
    return values
