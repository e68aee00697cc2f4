"""Loop-open slip runs of lane_core: the detector's S-curve with the data slipping past the
ring in each direction, which tells a lag of the detector path from a pattern term.

python3 -m rxlane.slip --corner tt [--band B] [--window AFTER_NS BEFORE_NS]
"""
import argparse
import contextlib
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import blocks, lanedeck, lanerun, prbs, raw, spice, waves
from rxlane.context import Context

# data rate against the ring in each direction
OFFSET = 0.005
STOP_NS = 40.0
# the S-curve is read from the time the lane would close its loop to the end
WINDOW_NS = (lanerun.CLOSE_NS, STOP_NS)
# the detector's output is averaged over this span centred on each data edge, which adds no lag
SMOOTHING_S = 0.4e-9
# the zero and slope come from the samples this close to the first harmonic's zero
FIT_SPAN_S = 15e-12
LAG_LIMIT_S = 0.5e-9
# the held start's ring, which the data are offset from, is read over the last READ_NS
HELD_NS = 4.0


class SlipError(spice.SimulationError):
    pass


def smoothed(time, value, instants, span=SMOOTHING_S):
    """Mean of value over span centred on each instant, from the waveform's running integral."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or not np.all(np.isfinite(value)):
        raise SlipError("the detector output is not a finite waveform")
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() - span / 2 < time[0] or instants.max() + span / 2 > time[-1]):
        raise SlipError("an averaging span runs past the waveform")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return (np.interp(instants + span / 2, time, area) - np.interp(instants - span / 2, time, area)) / span


def slip_rate(times, delays, period):
    """Rate of the delay (s/s) by a straight line through the delays unwrapped in time."""
    if len(times) < 20:
        raise SlipError(f"only {len(times)} data edges to follow the slip")
    unwrapped = np.unwrap(np.asarray(delays, float), period=period)
    return float(np.polyfit(np.asarray(times, float), unwrapped, 1)[0])


def s_curve(delays, outputs, period, span=FIT_SPAN_S):
    """Zero (s, within one period) and slope (V/s) of the detector's output against the delay,
    at the zero where the output rises with the delay: a late crossing reads positive and
    speeds the ring. The first harmonic places that zero, and a cubic through the samples
    within span of it gives the zero and slope."""
    delays, outputs = np.asarray(delays, float), np.asarray(outputs, float)
    if len(delays) < 20 or delays.shape != outputs.shape or not np.all(np.isfinite(outputs)):
        raise SlipError(f"{len(delays)} samples are too few for an S-curve")
    angle = 2 * np.pi * delays / period
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    mean, cosine, sine = np.linalg.lstsq(basis, outputs, rcond=None)[0]
    amplitude = math.hypot(cosine, sine)
    if amplitude <= abs(mean):
        raise SlipError("the detector's output does not cross zero over a period")
    # mean + amplitude sin(angle + shift) rises through zero where angle + shift = -asin(mean / amplitude)
    shift = math.atan2(cosine, sine)
    guess = np.mod(-math.asin(mean / amplitude) - shift, 2 * np.pi) * period / (2 * np.pi)
    near = np.remainder(delays - guess + period / 2, period) - period / 2
    close = np.abs(near) <= span
    if close.sum() < 5 or np.ptp(near[close]) < span / 2:
        raise SlipError(f"only {close.sum()} samples within {span * 1e12:.0f} ps of the zero")
    # a cubic, because a straight line through a curve that bends at its zero misplaces it
    cubic = np.polynomial.Polynomial.fit(near[close], outputs[close], 3).convert()
    roots = [root.real for root in cubic.roots() if abs(root.imag) < 1e-3 * span and abs(root.real) <= span]
    if not roots:
        raise SlipError("the fit through the samples about the zero does not cross zero")
    root = min(roots, key=abs)
    slope = cubic.deriv()(root)
    if not slope > 0:
        raise SlipError("the detector's output falls through its zero")
    return float(np.mod(guess + root, period)), float(slope)


def separate(first, second, period):
    """Lag of the detector path and the zero without it, from two (rate, zero) pairs.

    The output read at time t belongs to the delay at t - lag, so a run slipping at rate r
    shows its zero at zero + r lag."""
    (rate_a, zero_a), (rate_b, zero_b) = first, second
    if not rate_a * rate_b < 0:
        raise SlipError(f"the two runs slip at {rate_a:.3g} and {rate_b:.3g}, not in opposite directions")
    difference = math.remainder(zero_a - zero_b, period)
    lag = difference / (rate_a - rate_b)
    return lag, float(np.mod(zero_a - rate_a * lag, period))


def read_run(data, prefix, after, before):
    """Slip rate, S-curve zero and slope, ring period and edge count of one run."""
    time = data["time"]
    ring = waves.crossings(time, data[f"v({prefix}.ring_i_p)"] - data[f"v({prefix}.ring_i_n)"], 0.0, "rise")
    period = 1 / waves.cycle_rate(ring, after, before)
    gate = waves.crossings(time, data[f"v({prefix}.xpd.phase_a)"] - data[f"v({prefix}.xpd.phase_b)"])
    pair = waves.crossings(time, data[f"v({prefix}.lo_p)"] - data[f"v({prefix}.lo_n)"], 0.0, "rise")
    times, delays = waves.edge_phases(gate, pair, after + SMOOTHING_S, before - SMOOTHING_S, period)
    output = data[f"v({prefix}.pdo_p)"] - data[f"v({prefix}.pdo_n)"]
    outputs = smoothed(time, output, times)
    rate = slip_rate(times, delays, period)
    try:
        zero, slope = s_curve(delays, outputs, period)
    except SlipError as error:
        raise SlipError(f"{error}, with the data slipping {rate * 1e3:+.3g} ps/ns past a ring of "
                        f"{1e-9 / period:.4f} GHz") from None
    return {"rate": rate, "zero_s": zero, "slope_v_per_s": slope,
            "peak_v": float(np.max(np.abs(outputs))), "period_s": period, "edges": len(times)}


def run_figures(name, run):
    """The printed figures of one run, under its direction's name."""
    return {f"slip_{name}_rate_ps_per_ns": run["rate"] * 1e3, f"slip_{name}_zero_ps": run["zero_s"] * 1e12,
            f"slip_{name}_slope_mv_per_ps": run["slope_v_per_s"] * 1e-9, f"slip_{name}_peak_mv": run["peak_v"] * 1e3,
            f"slip_{name}_edges": run["edges"]}


def figures(slower, faster):
    """The printed figures of a pair of runs: data slower than the ring, then faster."""
    period = (slower["period_s"] + faster["period_s"]) / 2
    lag, zero = separate((slower["rate"], slower["zero_s"]), (faster["rate"], faster["zero_s"]), period)
    return {"slip_lag_ns": lag * 1e9, "slip_zero_ps": zero * 1e12} | run_figures("slower", slower) | run_figures(
        "faster", faster)


@contextlib.contextmanager
def bit_time(ui_ps):
    """The transmitter's bit time for the decks built inside, in this process only."""
    saved = lanedeck.UI_PS
    lanedeck.UI_PS = ui_ps
    try:
        yield
    finally:
        lanedeck.UI_PS = saved


def data_bit_time(ring_hz, sign):
    """Bit time (ps) of data OFFSET slower (sign -1) or faster (sign +1) than the ring."""
    if isinstance(ring_hz, bool) or not isinstance(ring_hz, (int, float)) or not math.isfinite(ring_hz) or ring_hz <= 0:
        raise SlipError(f"the ring's frequency is {ring_hz!r}, not a positive number")
    if sign not in (-1, 1):
        raise SlipError(f"the direction must be -1 or +1, not {sign!r}")
    return 1e12 / (ring_hz * (1 + sign * OFFSET))


def warm_saves():
    """Probes of the slip runs and the detector path's held nets with their sources."""
    groups = lanerun.held_nets(lanerun.DETECTOR_NETS, "xcore.") + [((lanerun.BIAS_NETS[0],), (lanerun.BIAS_NETS[0],))]
    nets = sorted({net for group in groups for side in group for net in side})
    return lanerun.probes("xcore") + [f"v({net})" for net in nets], groups


def warm_reading(log, data, devices, groups):
    """Held start of the slip runs and the ring's frequency over the last READ_NS of the
    open_warm run, from its log and waveforms."""
    after, before = (value * 1e-9 for value in lanerun.WARM_WINDOW_NS)
    late = before - lanerun.READ_NS * 1e-9
    holds = lanerun.thermal_start(data, lanerun.time_constants(log, devices), after, before)
    holds |= lanerun.detector_values(data, groups, late, before)
    return holds, lanerun.ring_frequency(data, "xcore", late, before)


def warm_start(context, found):
    """One loop-open run of lane_core after a plain warm-up with the data at the bit rate,
    as the lane bench's first, for the holds and the ring's frequency."""
    saves, groups = warm_saves()
    bits = prbs.prbs7(int(lanerun.WARM_NS * 1e3 / lanedeck.UI_PS) + 20, lanerun.SEED)
    body, devices = lanerun.core_deck(context, "open_warm", found, bits, 0, 0, None, saves, lanerun.WARM_NS,
                                      queries=True)
    log, data = lanerun.run_deck(context, "open_warm", "lane core warming up", body)
    return warm_reading(log, data, devices, groups)


def held_ring(data, stop_ns=HELD_NS):
    """The ring's frequency over the last READ_NS of a held run, which must reach its stop."""
    time = data["time"]
    if not len(time) or not time[-1] >= stop_ns * 1e-9 * (1 - 1e-6):
        raise SlipError(f"the held run stopped before {stop_ns:g} ns")
    return lanerun.ring_frequency(data, "xcore", (stop_ns - lanerun.READ_NS) * 1e-9, stop_ns * 1e-9)


def held_run(corner, folder, found, holds):
    """A short loop-open run of lane_core from the held start with the data at the bit rate.
    The ring from the held start runs slower than at the end of the plain warm-up, so the
    slip runs take their data rate from this one."""
    name = "open_held"
    context = Context(corner, folder / name)
    bits = prbs.prbs7(int(HELD_NS * 1e3 / lanedeck.UI_PS) + 20, lanerun.SEED)
    body, _ = lanerun.core_deck(context, name, found, bits, 0, 0, holds, lanerun.probes("xcore"), HELD_NS)
    _, data = lanerun.run_deck(context, name, "lane core from the held start", body)
    try:
        ring_hz = held_ring(data)
    except spice.SimulationError as error:
        raise SlipError(f"{name}: {error}") from None
    return ring_hz, context.cpu[name][0] / 60


def one_direction(corner, folder, name, found, holds, ring_hz, sign):
    # a folder of its own, because a context writes its netlist files when it starts
    context = Context(corner, folder / name)
    ui_ps = data_bit_time(ring_hz, sign)
    bits = prbs.prbs7(int(STOP_NS * 1e3 / ui_ps) + 20, lanerun.SEED)

    # the transmitter takes its bit time when the deck is written
    with bit_time(ui_ps):
        body, _ = lanerun.core_deck(context, name, found, bits, 0, 0, holds, lanerun.probes("xcore"), STOP_NS)
    _, data = lanerun.run_deck(context, name, "lane core with the data slipping past the ring", body)
    try:
        reading = read_run(data, "xcore", *(value * 1e-9 for value in WINDOW_NS))
    except SlipError as error:
        raise SlipError(f"{name}: {error}") from None
    return reading | {"ui_ps": ui_ps, "cpu_minutes": context.cpu[name][0] / 60}


def both_directions(corner, folder, found, holds, ring_hz):
    """The slower and faster runs side by side; a run that cannot be read still leaves the
    other's figures. Returns the runs read and the failures."""
    runs, failures = {}, []
    with ProcessPoolExecutor(2) as pool:
        futures = {name: pool.submit(one_direction, corner, folder, f"slip_{name}", found, holds, ring_hz, sign)
                   for name, sign in (("slower", -1), ("faster", 1))}
        for name, future in futures.items():
            try:
                runs[name] = future.result()
            except SlipError as error:
                failures.append(error)
    return runs, failures


def read_again(folder, after_ns, before_ns):
    """Figures of the runs already in folder, read over another window."""
    runs = []
    for name in ("slip_slower", "slip_faster"):
        path = folder / name / name / f"{name}.raw"
        if not path.is_file():
            raise SlipError(f"no run {path}")
        runs.append(read_run(raw.read(path), "xcore", after_ns * 1e-9, before_ns * 1e-9))
    return figures(*runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="ring band; searched for 10 GHz when not given")
    parser.add_argument("--dir", help="run folder, build/work/slip_CORNER by default")
    parser.add_argument("--window", type=float, nargs=2, metavar=("AFTER_NS", "BEFORE_NS"),
                        help="read the runs already made over this window instead of running")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve() if args.dir else spice.ROOT / "build" / "work" / f"slip_{args.corner}"
    if args.window:
        try:
            again = read_again(folder, *args.window)
        except SlipError as error:
            print(f"error: {error}")
            return 1
        for name, value in again.items():
            print(f"{name} = {value:.6g}")
        return 0
    context = Context(args.corner, folder)
    band = args.band if args.band is not None else blocks.band_search(context)[0]

    # filter at mid-scale, trims at mid-scale and h1 at zero: the latches do not feed the
    # detector
    found = {"trim_a": 32, "trim_b": 32, "h1_code": 0, "h1_sign": 0, "band": band, "filter_start_mv": 0.0}
    holds, warm_hz = warm_start(context, found)
    result = {"band": band, "warm_ring_ghz": warm_hz / 1e9, "warm_cpu_minutes": context.cpu["open_warm"][0] / 60}
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    try:
        ring_hz, held_minutes = held_run(args.corner, folder, found, holds)
    except SlipError as error:
        print(f"error: {error}")
        return 1
    held = {"held_ring_ghz": ring_hz / 1e9, "held_cpu_minutes": held_minutes}
    for name, value in held.items():
        print(f"{name} = {value:.6g}", flush=True)
    result |= held

    runs, failures = both_directions(args.corner, folder, found, holds, ring_hz)
    read = {}
    for name, run in runs.items():
        read |= run_figures(name, run) | {f"slip_{name}_ui_ps": run["ui_ps"],
                                          f"slip_{name}_cpu_minutes": run["cpu_minutes"]}
    if not failures:
        read |= figures(runs["slower"], runs["faster"])
    for name, value in read.items():
        print(f"{name} = {value:.6g}")
    result |= read
    (context.folder / "slip.json").write_text(json.dumps(result, indent=1))
    for error in failures:
        print(f"error: {error}")
    if failures:
        return 1
    if abs(result["slip_lag_ns"]) > LAG_LIMIT_S * 1e9:
        print(f"error: the detector path lags {result['slip_lag_ns']:.3g} ns, beyond {LAG_LIMIT_S * 1e9:g} ns")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
