"""Energy per bit from supply current waveforms."""
import numpy

from rxlane import waveform
from rxlane.waveform import MeasureError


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
    the number of bits in the interval. A supply that delivers negative energy raises
    MeasureError, since it points at a current of the wrong sign.
    """
    raw_time = waveform.as_floats(time, "time")
    (time,) = waveform.checked(raw_time)
    start, stop = waveform.as_floats([start, stop], "the interval")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the interval {start:g} to {stop:g} s is not inside the run")
    if isinstance(bits, bool) or not isinstance(bits, (int, numpy.integer)) or bits <= 0:
        raise MeasureError("bits must be a positive integer")
    if not supplies:
        raise MeasureError("no supplies given")

    total = 0.0
    for name, pair in supplies.items():
        try:
            voltage, current = pair
        except (TypeError, ValueError):
            raise MeasureError(f"supply {name} is not a pair of voltage and current") from None
        voltage = waveform.as_floats(voltage, f"the voltage of {name}")
        if voltage.ndim == 0:
            voltage = numpy.full(raw_time.shape, voltage)
        try:
            _, voltage, current = waveform.checked(raw_time, voltage, current)
        except ValueError as error:
            raise MeasureError(f"supply {name}: {error}") from None
        window, values = _window(time, voltage * current, start, stop)
        delivered = float(numpy.trapezoid(values, window))
        if delivered < 0:
            raise MeasureError(f"supply {name} delivered {delivered:g} J; check the sign of its current")
        total += delivered
    return 1e12 * total / bits


def run_pj_per_bit(data, sources, after, ui=100e-12):
    """Energy per bit over the whole bits from `after` to the end of a run.

    data maps ngspice's vector names to the run's vectors, and sources maps the name of each
    supply's voltage source (vvcc) to its voltage. ngspice gives a source's current into its
    positive terminal, so the current it delivers is -i(name). The interval is the last
    floor((end - after) / ui) bits of the run.
    """
    time = waveform.vector(data, "time")
    if not sources:
        raise MeasureError("no supplies given")
    after, ui = float(after), float(ui)
    if not (numpy.isfinite(after) and ui > 0):
        raise MeasureError("after must be finite and ui positive")
    count = int(numpy.floor((time[-1] - after) / ui + 1e-6))
    if count < 1 or after < time[0]:
        raise MeasureError(f"no whole bit between {after:g} s and the end of the run")
    supplies = {name: (voltage, -waveform.vector(data, f"i({name})")) for name, voltage in sources.items()}
    return energy_pj_per_bit(time, supplies, time[-1] - count * ui, time[-1], count)
