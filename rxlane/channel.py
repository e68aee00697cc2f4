"""Differential insertion loss and pulse response of the bench channel.

Both runs drive the channel from an ideal source per side behind 50 ohm and load
each output with 50 ohm to ground. The sources are exactly balanced (emf_p = -emf_n),
so the incident common-mode wave is zero and Sdd21 follows from one run.
"""
from pathlib import Path

import numpy

from rxlane import prbs, spice, waveform
from rxlane.waveform import MeasureError

CHANNEL = spice.ROOT / "spice" / "channel.sp"
PORT_OHMS = 50.0
EMF_V = 0.5


def _complex(values, name):
    array = numpy.asarray(values, dtype=complex)
    if array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} is empty or not finite")
    return array


def _balanced(emf_p, emf_n):
    emf_p, emf_n = _complex(emf_p, "emf_p"), _complex(emf_n, "emf_n")
    differential = emf_p - emf_n
    if numpy.any(differential == 0) or numpy.any(abs(emf_p + emf_n) > 1e-9 * abs(differential)):
        raise MeasureError("the drive must be purely differential (emf_n = -emf_p, not zero)")
    return differential


def sdd21(out_p, out_n, emf_p, emf_n):
    """Mixed-mode Sdd21 from the output node voltages of one balanced run.

    out_p, out_n are the complex voltages across the 50 ohm loads, emf_p, emf_n the
    open-circuit source voltages behind 50 ohm. With no common-mode drive,
    Sdd21 = 2 (out_p - out_n) / (emf_p - emf_n).
    """
    out_p, out_n = _complex(out_p, "out_p"), _complex(out_n, "out_n")
    if out_p.shape != out_n.shape:
        raise MeasureError("out_p and out_n differ in length")
    return 2 * (out_p - out_n) / _balanced(emf_p, emf_n)


def sdd11(in_p, in_n, emf_p, emf_n):
    """Mixed-mode Sdd11 from the input node voltages of the same balanced run."""
    in_p, in_n = _complex(in_p, "in_p"), _complex(in_n, "in_n")
    if in_p.shape != in_n.shape:
        raise MeasureError("in_p and in_n differ in length")
    differential = _balanced(emf_p, emf_n)
    return (2 * (in_p - in_n) - differential) / differential


def loss_db(parameter):
    """-20 log10 |S|, positive for a lossy path."""
    magnitude = abs(_complex(parameter, "S parameter"))
    if numpy.any(magnitude == 0):
        raise MeasureError("an S parameter of zero has no loss in dB")
    return -20 * numpy.log10(magnitude)


def at_frequency(frequency, values, hertz):
    """Value of a real curve at `hertz`, interpolated linearly inside the swept range."""
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequency must rise and match the values")
    if not frequency[0] <= hertz <= frequency[-1]:
        raise MeasureError(f"{hertz:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(numpy.interp(hertz, frequency, values))


def read_table(path, columns):
    """Numbers of a wrdata file (one scale column, wr_vecnames), checked for width."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    try:
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns or not numpy.all(numpy.isfinite(table)):
        raise spice.SimulationError(f"{path} holds {table.shape} numbers, expected {columns} finite columns")
    return table


def _ports(subckt, include, source_p, source_n):
    paths = [include] if isinstance(include, (str, Path)) else list(include)
    if not paths:
        raise spice.SimulationError("no channel file to include")
    return ("".join(f".include {path}\n" for path in paths) +
            f"vsource_p source_p 0 {source_p}\n"
            f"vsource_n source_n 0 {source_n}\n"
            f"rsource_p source_p in_p {PORT_OHMS:g}\n"
            f"rsource_n source_n in_n {PORT_OHMS:g}\n"
            f"xchannel in_p in_n out_p out_n 0 {subckt}\n"
            f"rload_p out_p 0 {PORT_OHMS:g}\n"
            f"rload_n out_n 0 {PORT_OHMS:g}\n")


def ac_deck(step_hz=10e6, stop_hz=20e9, subckt="channel", include=CHANNEL):
    """AC deck from 0 Hz to stop_hz in steps of step_hz, writing ac.txt."""
    points = round(stop_hz / step_hz) + 1
    return ("bench channel, differential ac\n"
            + _ports(subckt, include, f"dc {EMF_V:g} ac {EMF_V:g}", f"dc {-EMF_V:g} ac {-EMF_V:g}")
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"ac lin {points} 0 {stop_hz:g}\n"
            + "wrdata ac.txt v(in_p) v(in_n) v(out_p) v(out_n)\n.endc\n.end\n")


def run_ac(folder, step_hz=10e6, stop_hz=20e9, subckt="channel", include=CHANNEL):
    """Run the AC deck in `folder`. Returns frequency, Sdd21 and Sdd11 arrays."""
    spice.run(ac_deck(step_hz, stop_hz, subckt, include), folder, "channel_ac")
    table = read_table(Path(folder) / "ac.txt", 9)
    voltages = [table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 5, 7)]
    frequency = table[:, 0]
    forward = sdd21(voltages[2], voltages[3], EMF_V, -EMF_V)
    reflected = sdd11(voltages[0], voltages[1], EMF_V, -EMF_V)
    return frequency, forward, reflected


def pulse_spectrum(frequency, amplitude, width_ps, edge_ps, start_ps):
    """Fourier transform of a trapezoidal pulse (V s).

    The pulse has its 50 % points at start_ps and start_ps + width_ps, and linear
    ramps drawn as in rxlane.prbs (10-90 % edge_ps).
    """
    frequency = numpy.asarray(frequency, dtype=float)
    width, ramp = width_ps * 1e-12, edge_ps * prbs.RAMP_PER_EDGE * 1e-12
    centre = start_ps * 1e-12 + width / 2
    return (amplitude * width * numpy.sinc(frequency * width) * numpy.sinc(frequency * ramp)
            * numpy.exp(-2j * numpy.pi * frequency * centre))


def predicted_pulse(frequency, forward, amplitude, width_ps=100.0, edge_ps=25.0, start_ps=100.0, oversample=10):
    """Pulse response from Sdd21 by inverse FFT.

    frequency must be the uniform grid 0, df, 2 df, ... of the AC run. The result is
    the differential voltage across the loads (times in s) for a differential source
    of 2 * amplitude, which launches an incident wave of `amplitude`.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    forward = _complex(forward, "Sdd21")
    if frequency.shape != forward.shape or frequency.size < 16 or frequency[0] != 0:
        raise MeasureError("Sdd21 must be sampled on a uniform grid from 0 Hz")
    step = frequency[1]
    if not numpy.allclose(numpy.diff(frequency), step, rtol=1e-6):
        raise MeasureError("the frequency grid is not uniform")
    spectrum = forward * pulse_spectrum(frequency, amplitude, width_ps, edge_ps, start_ps)
    samples = 2 * (frequency.size - 1) * oversample
    voltage = numpy.fft.irfft(spectrum, n=samples) * samples * step
    time = numpy.arange(samples) / (samples * step)
    return time, voltage


def _peak(time, voltage, span_s=10e-12):
    index = int(numpy.argmax(voltage))
    if not time[0] + span_s < time[index] < time[-1] - span_s:
        raise MeasureError("the pulse peaks at the edge of its window")
    near = abs(time - time[index]) <= span_s
    if near.sum() < 3:
        raise MeasureError("too few samples near the pulse peak")

    # quadratic through the samples near the top
    curvature, slope, top = numpy.polyfit(time[near] - time[index], voltage[near], 2)
    if curvature >= 0:
        return float(voltage[index]), float(time[index])
    offset = -slope / (2 * curvature)
    return float(top - slope ** 2 / (4 * curvature)), float(time[index] + offset)


def compare_pulses(simulated, predicted):
    """Compare two pulse responses given as (time, voltage) pairs.

    Returns the peaks and their times, the peak error in percent of the predicted
    peak, the time error in ps (simulated less predicted) and the RMS difference
    over the simulated window in percent of the predicted peak.
    """
    results = {}
    for name, (time, voltage) in (("simulated", simulated), ("predicted", predicted)):
        try:
            time, voltage = waveform.checked(time, voltage)
        except ValueError as error:
            raise MeasureError(f"the {name} pulse: {error}") from None
        if voltage.ndim != 1:
            raise MeasureError(f"the {name} pulse is not one waveform")
        results[name] = (time, voltage)
    (sim_time, sim_voltage), (pred_time, pred_voltage) = results["simulated"], results["predicted"]
    sim_peak, sim_at = _peak(sim_time, sim_voltage)
    pred_peak, pred_at = _peak(pred_time, pred_voltage)
    if pred_peak <= 0:
        raise MeasureError("the predicted pulse has no positive peak")
    difference = sim_voltage - numpy.interp(sim_time, pred_time, pred_voltage)
    return {
        "peak_simulated_mv": 1e3 * sim_peak,
        "peak_predicted_mv": 1e3 * pred_peak,
        "peak_time_simulated_ps": 1e12 * sim_at,
        "peak_time_predicted_ps": 1e12 * pred_at,
        "peak_error_pct": 100 * (sim_peak - pred_peak) / pred_peak,
        "time_error_ps": 1e12 * (sim_at - pred_at),
        "rms_error_pct": 100 * float(numpy.sqrt(numpy.mean(difference ** 2))) / pred_peak,
    }


def tran_deck(stop_ns=8.0, start_ps=100.0, width_ps=100.0, edge_ps=25.0, step_ps=0.5, subckt="channel",
              include=CHANNEL):
    """Transient deck of one differential pulse (source 2 * EMF_V differential), writing tran.txt."""
    source_p = prbs.pwl([1, 0], start_ps / 1000, width_ps, edge_ps, vhigh=EMF_V, vlow=0.0, vidle=0.0)
    source_n = prbs.pwl([1, 0], start_ps / 1000, width_ps, edge_ps, vhigh=-EMF_V, vlow=0.0, vidle=0.0)
    return ("bench channel, pulse response\n"
            + _ports(subckt, include, source_p, source_n)
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p\n"
            + "wrdata tran.txt v(out_p) v(out_n)\n.endc\n.end\n")


def pulse_check(folder, stop_ns=8.0, step_hz=10e6, stop_hz=50e9, subckt="channel", include=CHANNEL):
    """Run the pulse transient and the AC sweep in `folder` and compare them."""
    folder = Path(folder)
    start_ps, width_ps, edge_ps = 100.0, 100.0, 25.0
    spice.run(tran_deck(stop_ns, start_ps, width_ps, edge_ps, subckt=subckt, include=include), folder, "channel_tran")
    table = read_table(folder / "tran.txt", 3)
    simulated = (table[:, 0], table[:, 1] - table[:, 2])
    frequency, forward, _ = run_ac(folder, step_hz, stop_hz, subckt, include)
    predicted = predicted_pulse(frequency, forward, EMF_V, width_ps, edge_ps, start_ps)
    return compare_pulses(simulated, predicted)


def case_loss(name, folder, hertz=(1e9, 2.5e9, 5e9, 10e9)):
    """Insertion loss (dB) of a lane channel (rxlane.lanedeck.CHANNELS) at each frequency."""
    from rxlane import lanedeck
    if name not in lanedeck.CHANNELS:
        raise spice.SimulationError(f"no channel {name!r}, only {', '.join(lanedeck.CHANNELS)}")
    subckt, cases = lanedeck.CHANNELS[name]
    include = [CHANNEL] + [spice.ROOT / path for path in cases]
    frequency, forward, _ = run_ac(folder, subckt=subckt, include=include)
    loss = loss_db(forward)
    return {value: at_frequency(frequency, loss, value) for value in hertz}


def main(argv=None):
    """python3 -m rxlane.channel --channel short: insertion loss of a lane channel."""
    import argparse
    import sys
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--channel", default="bench")
    parser.add_argument("--dir", help="run folder, build/work/channel_NAME by default")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve() if args.dir else spice.ROOT / "build" / "work" / f"channel_{args.channel}"
    try:
        losses = case_loss(args.channel, folder)
    except (spice.SimulationError, ValueError) as error:
        print(f"channel loss failed: {error}", file=sys.stderr)
        return 1
    for hertz, value in losses.items():
        print(f"loss_{hertz / 1e9:g}ghz_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
