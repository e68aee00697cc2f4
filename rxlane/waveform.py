"""Checks shared by the measurements on simulated waveforms."""
import numpy


def checked(time, *signals):
    """Return time and signals as float arrays, with repeated time points dropped.

    ngspice writes some time points twice at breakpoints, so equal neighbours are
    allowed and the last copy is kept. Time that falls, a signal whose last axis
    does not match time, or any value that is not finite raises ValueError.
    """
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not numpy.all(numpy.isfinite(time)):
        raise ValueError("time must be a finite axis of at least two points")
    steps = numpy.diff(time)
    if numpy.any(steps < 0):
        raise ValueError("time must not fall")
    keep = numpy.append(steps > 0, True)
    if keep.sum() < 2:
        raise ValueError("time must span an interval")
    arrays = [time[keep]]
    for index, signal in enumerate(signals):
        signal = numpy.asarray(signal, dtype=float)
        if signal.ndim == 0 or signal.shape[-1] != time.size:
            raise ValueError(f"signal {index} does not match the time axis")
        if not numpy.all(numpy.isfinite(signal)):
            raise ValueError(f"signal {index} is not finite")
        arrays.append(signal[..., keep])
    return arrays
