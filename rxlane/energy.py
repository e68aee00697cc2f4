"""Energy per bit from supply current waveforms."""
import numpy

from rxlane import waveform


def _window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = numpy.interp([start, stop], time, values)
    return (numpy.concatenate(([start], time[inside], [stop])),
            numpy.concatenate(([edges[0]], values[inside], [edges[1]])))


def energy_pj_per_bit(time, supplies, start, stop, bits):
    """Energy drawn from all supplies between start and stop (s), in pJ per bit.

    supplies maps a supply name to (voltage, current). The voltage is a number or a
    waveform on `time`, and the current is the current delivered by the supply (A).
    Note that ngspice reports the current of a voltage source into its positive
    terminal, so a source feeding the circuit reads negative and must be passed as
    -i(vvcc). Power v * i is integrated with the trapezoid rule and divided by `bits`,
    the number of bits in the interval. A negative total raises ValueError, since it
    points at a current of the wrong sign.
    """
    raw_time = numpy.asarray(time, dtype=float)
    (time,) = waveform.checked(raw_time)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the interval {start:g} to {stop:g} s is not inside the run")
    if isinstance(bits, bool) or not isinstance(bits, (int, numpy.integer)) or bits <= 0:
        raise ValueError("bits must be a positive integer")
    if not supplies:
        raise ValueError("no supplies given")

    total = 0.0
    for name, (voltage, current) in supplies.items():
        voltage = numpy.asarray(voltage, dtype=float)
        if voltage.ndim == 0:
            voltage = numpy.full(raw_time.shape, voltage)
        try:
            _, voltage, current = waveform.checked(raw_time, voltage, current)
        except ValueError as error:
            raise ValueError(f"supply {name}: {error}") from None
        window, values = _window(time, voltage * current, start, stop)
        total += float(numpy.trapezoid(values, window))
    if total < 0:
        raise ValueError(f"the supplies delivered {total:g} J in total; check the sign of the currents")
    return 1e12 * total / bits
