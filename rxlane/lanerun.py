"""The lane bench: block runs at the corner, two loop-open runs, then the whole transistor lane."""
import math
import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from rxlane import blocks, bus, compare, energy, eye, lanedeck, loop, measure, netlist, prbs, raw, spice, waves
from rxlane.context import Context

UI = 100e-12
SEED = 0x7F
PATTERN = prbs.PERIOD * UI
START_NS = 0.5
LEVELS = ("spice/dfe.sp", "spice/cml_demux8.sp", "spice/cmos_demux32.sp", "spice/lane.sp")

# The lane's operating point does not converge by iteration, gmin or source stepping: the
# first iteration gives NaN in an npn13G2 and every dc method fails from there. ngspice's
# transient operating point from zero, with those steps skipped, reaches it in 2 ps steps
# (5, 10 and 20 ps fail). The npn13G2 thermal nets and the detector path's slow nets are
# held at their settled values through it (thermal_start).
OPERATING_POINT = "optran 0 0 0 2p 10n 0"

# largest step of every lane run and of the clock runs that feed it; the ring is measured
# at the step it runs at
STEP = "3p"


# The loop closes 3 ns into the transient, at the V/I's acquisition code. Every lane run
# starts with its npn13G2 thermal nets and the detector path's slow nets held at their
# settled values through the warm-up (thermal_start), and the ring running from an unequal
# .ic on its loads, so the ring is at its settled frequency from t = 0.
CLOSE_NS = 3.0
ACQUISITION_CODE = 3
# Code 3 (Gm of 100 to 169 uS over corners, run vg-3) gives 1/(zeta wn) = 2/(K R) of about
# 2.5 ns at tt and 4 ns at slow, and what is left after that decays with R C1 from under
# 1 ps for a closing error of 5 MHz, so the step to the band's own code comes 20 ns after
# the closing.
STEP_DOWN_NS = CLOSE_NS + 20.0
# the ring is read over the last 2 ns before the closing and its drift over 10 ns after it
OPEN_NS = CLOSE_NS + 10.0
READ_NS = 2.0
# the run that gives the first thermal start: data reach the latches by 1.5 ns
WARM_NS = 4.0
WARM_WINDOW_NS = (1.5, WARM_NS)

# Slow nets of the detector path in lane_core, held through the warm-up at their values
# under data, each group at the mean of its source nets over a late window: no data edge
# reaches the lane before t = 0, and the pd_converter's coupling to its output settles
# with some 20 ns (100 kohm to trip). Its outputs carry no dc current, so under data they
# sit at the trip point on average. The detector's outputs are held at their common mode,
# so the start carries no phase of the run it came from.
DETECTOR_NETS = ((("pdd_p", "pdd_n"), ("xpdconv.trip",)), (("pdo_p", "pdo_n"), ("pdo_p", "pdo_n")),
                 (("xpdconv.trip",), ("xpdconv.trip",)), (("xshift.bias",), ("xshift.bias",)))

# lane_core's bias net, as named in the loop-open runs and in the lane. The warm-up leaves
# it 1 to 2 mV off its level under data, and the ring follows it with some 15 MHz/mV
# over the first 3 ns (runs diag-1 and diag-3), so it is held at that level too.
BIAS_NETS = ("vbn_core", "xlane.vbn")

# design lock point: the I zero crossing at the detector's pair, after the data edge at
# the switch gates; the retiming codes take the lock point that the detector's own block
# run finds at the corner, its design value plus its lock error
LOCK_PS = 25.0
# the sampling phase is settled when its means over whole PRBS7 periods stay this close
SETTLE_PS = 1.0
# latest a bit decided at the latches reaches the bus: 50.5 UI at slow in the deser
# bench, rounded up with the decision flip-flop and one 312.5 MHz word
PIPELINE_NS = 8.5
# the step-down, then two PRBS7 periods of settling test, which hold the pipeline and the
# 127 compared bits after the first of them (48.4 ns), and 11.6 ns for settling after the
# step; a longer lane takes the fast corner past its minutes in CI
LANE_NS = 60.0


def cores():
    """Cores that the bench may use: OMP_NUM_THREADS as signoff sets it for a command bench."""
    value = os.environ.get("OMP_NUM_THREADS", "1")
    try:
        count = int(value)
    except ValueError:
        raise spice.SimulationError(f"OMP_NUM_THREADS is {value!r}, not a count of cores") from None
    if count < 1:
        raise spice.SimulationError(f"OMP_NUM_THREADS is {count}, below one core")
    return count


def core_instance(prefix):
    """lane_core with its outputs loaded as in the lane, the cml-to-cmos converters included
    under the names they have in the lane's cmos_demux32."""
    ports = lanedeck.PORTS[:lanedeck.PORTS.index("bus0")]
    outputs = [f"b{bit}_{side}" for bit in range(8) for side in "pn"] + ["c_p", "c_n"]
    lines = [f"{prefix} {' '.join(ports)} {' '.join(outputs)} vbn_core vcc vdd 0 lane_core"]
    lines += [f"cw_{net} {net} 0 20f" for net in outputs]
    lines.append(f"xdemux32 {' '.join(outputs)} pd vbn_core vcc vdd 0 converters")
    return "\n".join(lines)


# the cmos 1:4 bank's inputs, each converter loaded by the inverter it drives there
CONVERTERS = "\n".join(
    [".subckt converters " + " ".join(f"b{bit}_p b{bit}_n" for bit in range(8)) + " c_p c_n pd vbn vcc vdd gnd"]
    + [f"xconv{bit} b{bit}_p b{bit}_n pd dc{bit} vbn vcc vdd gnd cml_to_cmos" for bit in range(8)]
    + ["xconvc c_p c_n pd clk vbn vcc vdd gnd cml_to_cmos"]
    + [f"cw_{net} {net} gnd 5f" for net in [f"dc{bit}" for bit in range(8)] + ["clk"]]
    + [".ends converters"])


def filter_start(vdd, filter_v=0.0, prefix="xcore."):
    """The loop filter's nets at a differential voltage about mid-scale."""
    half = filter_v / 2
    return {f"{prefix}lf_p": vdd / 2 + half, f"{prefix}lf_n": vdd / 2 - half,
            f"{prefix}xfilter.zero_p": vdd / 2 + half, f"{prefix}xfilter.zero_n": vdd / 2 - half}


def loop_closing(vdd, at_ns=CLOSE_NS):
    """vi_enable from the logic: low through the warm-up, which holds the filter at its start
    voltage, then high."""
    return f"pwl(0 0 {at_ns}n 0 {at_ns + 0.05:.3f}n {vdd})"


def gain_steps(vdd, first, then, at_ns=STEP_DOWN_NS):
    """vi_gain0 and vi_gain1 from the logic: the first code, then another from at_ns."""
    levels = {}
    for bit, (old, new) in enumerate(zip(lanedeck.bits_of(first, 2, "vi_gain"), lanedeck.bits_of(then, 2, "vi_gain"))):
        if old == new:
            levels[f"vi_gain{bit}"] = old
        else:
            levels[f"vi_gain{bit}"] = f"pwl(0 {old * vdd} {at_ns}n {old * vdd} {at_ns + 0.05:.3f}n {new * vdd})"
    return levels


def probes(prefix):
    names = ["fe_p", "fe_n", "xdfe.cka_p", "xdfe.cka_n", "lf_p", "lf_n", "pdo_p", "pdo_n",
             "xpd.phase_a", "xpd.phase_b", "ring_i_p", "ring_i_n", "lo_p", "lo_n"]
    return [f"v({prefix}.{name})" for name in names]


def lane_text(context):
    return context.netlist.read_text() + "".join(spice.ROOT.joinpath(name).read_text() for name in LEVELS)


def with_plates(text, start, prefix="xcore.", vbn="vbn_core"):
    """.ic values with the inner plates of lane_core's MIM capacitors set like their nets."""
    plates = netlist.mim_plates(text, "lane_core", prefix, {"vbn": vbn})
    return start | {node: start[net] for node, net in plates if net in start}


def held_nets(groups, prefix):
    """The detector path's held groups under a prefix: (held nets, source nets)."""
    return [tuple(tuple(f"{prefix}{net}" for net in nets) for nets in group) for group in groups]


def detector_values(data, groups, after, before):
    """Every held net of each group at the mean of the group's source nets between two times."""
    time = data["time"]
    inside = (time >= after) & (time <= before)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"too few points between {after * 1e9:.3g} and {before * 1e9:.3g} ns")
    values = {}
    for held, sources in groups:
        mean = float(np.mean([np.average(data[f"v({net})"][inside], weights=np.gradient(time[inside]))
                              for net in sources]))
        values |= {net: mean for net in held}
    return values


SHOWMOD = re.compile(r"^\s*(rth|cth)\s+([-+0-9.eE]+)\s*$", re.M)


def thermal_queries(devices):
    """Control lines that print each device's thermal resistance and capacitance."""
    lines = []
    for device in devices:
        lines += [f'echo "thermal_device {device}"', f"showmod q.{device}.qnpn13g2 : rth cth"]
    return lines


def time_constants(log, devices):
    """rth x cth of each device from the showmod tables of thermal_queries in a log."""
    parts = re.split(r"^thermal_device (\S+)\s*$", log, flags=re.M)
    found = {}
    for name, text in zip(parts[1::2], parts[2::2]):
        table = dict((key, float(value)) for key, value in SHOWMOD.findall(text))
        if "rth" in table and "cth" in table and table["rth"] > 0 and table["cth"] > 0:
            found[name] = table["rth"] * table["cth"]
    missing = [device for device in devices if device not in found]
    if missing:
        raise spice.SimulationError(f"no thermal time constant for {len(missing)} devices, e.g. {missing[0]}")
    return found


def thermal_start(data, constants, after, before):
    """{DEVICE.t: settled rise} of each device from its thermal net between two times."""
    return {f"{device}.t": waves.settled_rise(data["time"], data[f"v({device}.t)"], tau, after, before)
            for device, tau in constants.items()}


# the ring's first loads start this far below vcc, so it runs through the warm-up
RING_START_V = (0.10, 0.26)


def ring_start(vcc, prefix):
    return {f"{prefix}xring.a_p": vcc - RING_START_V[0], f"{prefix}xring.a_n": vcc - RING_START_V[1]}


def analysis_cpu(log):
    """CPU seconds of the transient operating point and of the transient from ngspice's rusage."""
    total = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    transient = re.search(r"^Transient analysis time = ([0-9.eE+-]+)", log, re.M)
    if not total or not transient:
        raise spice.SimulationError("the run printed no analysis times")
    return float(total[1]) - float(transient[1]), float(transient[1])


def deck_body(parts, levels, bits, start, holds, nets, saves, stop_ns, name, queries=(), delay_ps=0.0):
    """A lane run from its warm-up, with the nets in holds held there (nets: every net of the
    deck, so a held net that the netlist lacks fails), the transmitter delay_ps late."""
    body = [lanedeck.includes(), CONVERTERS, lanedeck.supplies(), lanedeck.logic(levels),
            lanedeck.transmitter(bits, START_NS + delay_ps * 1e-3), *parts, lanedeck.initial(start)]
    if holds is not None:
        body.append(lanedeck.held_start(holds, nets))
    body += [".control", OPERATING_POINT, "save " + " ".join(saves), f"tran {STEP} {stop_ns}n", f"write {name}.raw",
             "rusage all", *queries, ".endc"]
    return "\n".join(body)


def ring_frequency(data, prefix, after, before=math.inf):
    """Mean frequency of the ring's I phase between two times."""
    edges = waves.crossings(data["time"], data[f"v({prefix}.ring_i_p)"] - data[f"v({prefix}.ring_i_n)"], 0.0, "rise")
    return waves.cycle_rate(edges, after, before)


def lead_times(starts, ends, period):
    """For each start, the time to the first end after it; starts with no end within a
    period are left out."""
    ends = np.sort(np.asarray(ends, float))
    found = []
    for start in np.asarray(starts, float):
        index = np.searchsorted(ends, start, side="right")
        if index < len(ends) and ends[index] - start < period:
            found.append(ends[index] - start)
    return np.array(found)


def circular_mean(values, period):
    """Mean of values on a circle of the given period, in [0, period)."""
    values = np.asarray(values, float)
    if not values.size:
        raise spice.SimulationError("no values to average")
    angle = np.angle(np.mean(np.exp(2j * np.pi * values / period)))
    return float(np.mod(angle / (2 * np.pi) * period, period))


def pair_delay(data, prefix, after, before, period, at):
    """Delay from the crossings at the switch gates to the next rising I crossing at the pair,
    the detector's own measure of phase (the lock point is one such delay), at the time at:
    a straight line through the delays between two times, unwrapped about their circular
    mean, because the first data reach the detector too late for a window before the
    closing and the free ring drifts."""
    time = data["time"]
    gate = waves.crossings(time, data[f"v({prefix}.xpd.phase_a)"] - data[f"v({prefix}.xpd.phase_b)"])
    pair = waves.crossings(time, data[f"v({prefix}.lo_p)"] - data[f"v({prefix}.lo_n)"], 0.0, "rise")
    times, delays = waves.edge_phases(gate, pair, after, before, period)
    if len(delays) < 10:
        raise spice.SimulationError(f"only {len(delays)} gate crossings between {after * 1e9:.3g} and "
                                    f"{before * 1e9:.3g} ns reached a pair crossing")
    centre = circular_mean(delays, period)
    unwrapped = centre + np.remainder(delays - centre + period / 2, period) - period / 2
    line = np.polyfit(times, unwrapped, 1)
    return float(np.mod(np.polyval(line, at), period))


def placement(delay_ps, lock_point_ps):
    """Delay (ps, within one UI) of the transmitter that brings a gate-to-pair delay onto the
    lock point: data sent later cross the gates later and shorten the delay."""
    for name, value in (("delay_ps", delay_ps), ("lock_point_ps", lock_point_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(np.mod(delay_ps - lock_point_ps, UI * 1e12))


def ring_to_pair(data, prefix, after, before, period):
    """Delay of the level shifter, from a rising I crossing at the ring to the one at the pair,
    within half a period either way."""
    time = data["time"]
    ring = waves.crossings(time, data[f"v({prefix}.ring_i_p)"] - data[f"v({prefix}.ring_i_n)"], 0.0, "rise")
    pair = waves.crossings(time, data[f"v({prefix}.lo_p)"] - data[f"v({prefix}.lo_n)"], 0.0, "rise")
    ring = ring[(ring > after) & (ring < before)]
    return math.remainder(circular_mean(lead_times(ring, pair, period), period), period)


# phases about the sampling instants at which the sent bits are looked for, nearest first:
# a loop that has slipped leaves its clock on the data's crossings
ALIGNMENT_OFFSETS_PS = (0, -10, 10, -20, 20, -30, 30, -40, 40, -50, 50)


def sent_alignment(time, data, instants, bits, start):
    """Index of the sent bit sampled at the first instant, found by the best sign agreement
    at the instants or at a phase up to half a UI either side of them."""
    guess = int(round((instants[0] - start) / UI))
    best = None
    for offset in ALIGNMENT_OFFSETS_PS:
        samples = waves.sample(time, data, instants + offset * 1e-12)
        for first in range(max(1, guess - 30), guess + 2):
            if first + len(instants) > len(bits):
                break
            agree = np.mean((samples > 0) == np.array(bits[first:first + len(instants)], bool))
            if best is None or agree > best[1]:
                best = (first, agree)
    if best is None or best[1] < 0.9:
        raise spice.SimulationError("the latch input does not follow the sent bits at any latency")
    return best[0]


def eye_scan(time, data, instants, bits, first, thresholds, span_ps=100, step_ps=1):
    """Eye height against the latches' thresholds (A, B in V) at each phase offset about the
    sampling instants, over a UI either side; returns offsets and heights. bits[first] is the
    bit sampled at instants[0]."""
    offsets = np.arange(-span_ps, span_ps + step_ps / 2, step_ps) * 1e-12
    inside = np.nonzero((instants + offsets[0] > time[0]) & (instants + offsets[-1] < time[-1]))[0]
    if len(inside) < 20:
        raise spice.SimulationError("too few sampling instants for an eye scan")
    low, high = inside[0], inside[-1]
    sent = bits[first + low - 1:first + high + 1]
    heights = [eye.eye_height_mv(time, data, instants[low:high + 1] + offset, sent, thresholds) for offset in offsets]
    return offsets, np.array(heights)


def eye_centre(offsets, heights):
    """Middle of the open run of phases that holds offset zero, or the nearest one; the best
    phase when the eye is closed everywhere."""
    open_phases = heights > 0
    if not open_phases.any():
        return float(offsets[np.argmax(heights)])
    runs, start = [], None
    for index, is_open in enumerate(open_phases):
        if is_open and start is None:
            start = index
        if not is_open and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(offsets) - 1))

    def distance(run):
        low, high = offsets[run[0]], offsets[run[1]]
        return 0.0 if low <= 0 <= high else min(abs(low), abs(high))
    low, high = min(runs, key=distance)
    return float((offsets[low] + offsets[high]) / 2)


def sampling(data, prefix, after):
    """Latch clock crossings after a time, and the differential latch input."""
    time = data["time"]
    clock = data[f"v({prefix}.xdfe.cka_p)"] - data[f"v({prefix}.xdfe.cka_n)"]
    edges = waves.crossings(time, clock, 0.0, "rise")
    edges = edges[(edges > after) & (edges < time[-1] - 60e-12)]
    fe = data[f"v({prefix}.fe_p)"] - data[f"v({prefix}.fe_n)"]
    return time, fe, edges


def d_pd(data, prefix, after, before=math.inf):
    """Median delay from a data crossing at the latch inputs to the crossing at the switch gates."""
    time = data["time"]
    fe = data[f"v({prefix}.fe_p)"] - data[f"v({prefix}.fe_n)"]
    gate = data[f"v({prefix}.xpd.phase_a)"] - data[f"v({prefix}.xpd.phase_b)"]
    data_edges = waves.crossings(time, fe)
    data_edges = data_edges[(data_edges > after) & (data_edges < before)]
    delays = lead_times(data_edges, waves.crossings(time, gate), 1.5 * UI)
    if len(delays) < 10:
        raise spice.SimulationError(f"only {len(delays)} data edges reached the switch gates")
    return float(np.median(delays))


def data_eye_centre(data, prefix, bits, after, before, thresholds):
    """Eye centre at the latch inputs, as a delay after the data crossings there, from the
    loop-open run whose data run on the transmitter's own grid of one UI."""
    time = data["time"]
    fe = data[f"v({prefix}.fe_p)"] - data[f"v({prefix}.fe_n)"]
    edges = waves.crossings(time, fe)
    edges = edges[(edges > after) & (edges < before)]
    if len(edges) < 20:
        raise spice.SimulationError(f"only {len(edges)} data crossings at the latch inputs")
    crossing = after + np.mod(waves.phase_error(edges, after, UI), UI)
    instants = crossing + UI / 2 + UI * np.arange(int((before - crossing) / UI) - 1)
    first = sent_alignment(time, fe, instants, bits, START_NS * 1e-9)
    offsets, heights = eye_scan(time, fe, instants, bits, first, thresholds, span_ps=45)
    return UI / 2 + eye_centre(offsets, heights)


def unwrapped(table):
    """Path delays of each quadrant against the delay code, unwrapped along the code, and
    filled in linearly between the codes measured: {(quadrant, code): ps}."""
    full = {}
    for quadrant in sorted({quadrant for quadrant, _ in table}):
        codes = sorted(code for q, code in table if q == quadrant)
        values = [table[(quadrant, codes[0])]]
        for code in codes[1:]:
            values.append(values[-1] + math.remainder(table[(quadrant, code)] - values[-1], UI * 1e12))
        for code in range(codes[0], codes[-1] + 1):
            full[(quadrant, code)] = float(np.interp(code, codes, values))
    return full


def phase_codes(needed_ps, table):
    """The (quadrant, delay) pair whose path delay is nearest to needed_ps, modulo one UI."""
    best = None
    for (quadrant, delay), change in table.items():
        miss = math.remainder(change - needed_ps, UI * 1e12)
        if best is None or abs(miss) < abs(best[1]):
            best = ((quadrant, delay), miss)
    return best


def filter_voltage(frequency, gain, target=1 / UI, limit=0.3):
    """Differential filter voltage that moves the ring from frequency to the target."""
    if not gain > 0:
        raise ValueError("the ring gain must be positive")
    needed = (target - frequency) / gain
    if abs(needed) > limit:
        raise spice.SimulationError(f"the ring needs {needed * 1e3:.0f} mV on its filter, beyond {limit * 1e3:.0f} mV")
    return needed


def codes(context, workers):
    """Band, trim, h1 and retiming-path figures from block runs at the corner, side by side
    on the cores that the bench has, each ngspice on one thread."""
    band, frequency, bands = blocks.band_search(context)
    found = {"band": band, "band_frequency_ghz": frequency / 1e9, "vi_gain": loop.gain_code(band)}
    with ThreadPoolExecutor(workers) as pool:
        detector = pool.submit(blocks.detector, context)
        span = pool.submit(blocks.band_span, context, bands)
        trims = pool.submit(blocks.trims, context)
        pulse = pool.submit(blocks.pulse, context)
        h1 = pool.submit(blocks.h1_step, context)
        gain = pool.submit(blocks.ring_gain, context, band)
        gains = pool.submit(blocks.vi_gains, context)
        path = pool.submit(blocks.loop_path, context)
        table = blocks.path_table(context, band, PATH_CODES, mapper=pool.map)
        found |= span.result()
        trim_a, trim_b, trim_residual, trim_memory = trims.result()
        cursors = pulse.result()
        step_mv, zero_mv = h1.result()
        found["ring_gain_ghz_per_v"] = gain.result() / 1e9
        found["filter_start_mv"] = filter_voltage(frequency, gain.result()) * 1e3
        found |= detector.result()
        found |= gains.result()
        found |= path.result()
        found["lock_point_ps"] = LOCK_PS + found["lock_error_d50_ps"]
    found |= {"trim_a": trim_a, "trim_b": trim_b, "trim_residual_mv": trim_residual, "trim_memory_decisions": trim_memory}
    code, sign = blocks.h1_code(cursors["h1_mv"], step_mv)
    found |= {"main_cursor_mv": cursors["main_mv"], "h1_cursor_mv": cursors["h1_mv"], "h1_step_mv": step_mv,
              "h1_zero_mv": zero_mv, "h1_code": code, "h1_sign": sign,
              "h1_applied_mv": measure.h1_volts(code, sign, step_mv) * 1e3}
    found["threshold_a_mv"], found["threshold_b_mv"] = blocks.thresholds(context, "final", trim_a, trim_b, code, sign)
    return found, table


def latch_thresholds(found):
    """Thresholds of latches A and B (V) at the lane's codes, from their dc run."""
    return found["threshold_a_mv"] * 1e-3, found["threshold_b_mv"] * 1e-3


def run_deck(context, name, title, body):
    log, folder = context.run(name, title, body)
    return log, raw.read(folder / f"{name}.raw")


def core_deck(context, name, found, bits, quadrant, delay, holds, saves, stop_ns, queries=False):
    """lane_core with the loop open and its filter where the block runs put the ring on the
    bit rate; returns the deck body and the npn13G2 devices in it. With queries the run
    prints each device's thermal resistance and capacitance."""
    levels = lanedeck.code_levels(found["trim_a"], found["trim_b"], found["h1_code"], found["band"], quadrant, delay,
                                  vi_gain=ACQUISITION_CODE, vi_enable=0, h1_sign=found["h1_sign"])
    text = lane_text(context) + CONVERTERS
    parts = [core_instance("xcore")]
    nets, devices = lanedeck.deck_nets(text, "\n".join(parts))
    start = with_plates(text, filter_start(context.vdd, found["filter_start_mv"] * 1e-3) | ring_start(context.vcc, "xcore."))
    saves = saves + [f"v({device}.t)" for device in devices]
    body = deck_body(parts, levels, bits, start, holds, nets, saves, stop_ns, name,
                     thermal_queries(devices) if queries else ())
    return body, devices


def slope(time, values, after, before):
    """Least-squares slope of values between two times."""
    inside = (time >= after) & (time <= before)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"too few points between {after * 1e9:.3g} and {before * 1e9:.3g} ns")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def ring_drift(data, prefix, after, before, span=READ_NS * 1e-9):
    """Change of the ring's frequency a second between the first and last spans of a window."""
    first = ring_frequency(data, prefix, after, after + span)
    last = ring_frequency(data, prefix, before - span, before)
    return (last - first) / (before - after - span)


def common_mode(data, prefix, after, before):
    """Mean common mode of the detector's output between two times."""
    time = data["time"]
    inside = (time >= after) & (time <= before)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"too few points between {after * 1e9:.3g} and {before * 1e9:.3g} ns")
    middle = (data[f"v({prefix}.pdo_p)"] + data[f"v({prefix}.pdo_n)"]) / 2
    return float(np.average(middle[inside], weights=np.gradient(time[inside])))


def open_loop(context, found, table, bits):
    """Two runs of lane_core with the loop open, the filter where the block runs put the ring
    on the bit rate. The first, from a plain warm-up, gives each npn13G2 its settled rise and
    the detector path its nets under data. The second starts from those and gives the ring
    before and after the closing time, d_pd, the level shifter's delay and the eye centre,
    so the quadrant and delay codes that put the latch clock at the eye centre once locked,
    and the start of the lane from its own late window. Returns figures and the lane's held
    values."""
    saves = probes("xcore")
    groups = held_nets(DETECTOR_NETS, "xcore.")
    saves += sorted({f"v({net})" for group in groups for nets in group for net in nets})
    saves.append(f"v({BIAS_NETS[0]})")
    body, devices = core_deck(context, "open_warm", found, bits, 0, 0, None, saves, WARM_NS, queries=True)
    log, warm = run_deck(context, "open_warm", "lane core warming up", body)
    constants = time_constants(log, devices)
    after, before = (value * 1e-9 for value in WARM_WINDOW_NS)
    bias = ((BIAS_NETS[0],), (BIAS_NETS[0],))
    holds = thermal_start(warm, constants, after, before) | detector_values(warm, groups + [bias],
                                                                             before - READ_NS * 1e-9, before)

    body, _ = core_deck(context, "open", found, bits, 0, 0, holds, saves, OPEN_NS)
    log, data = run_deck(context, "open", "lane core with the loop open", body)
    prefix, closing, stop = "xcore", CLOSE_NS * 1e-9, OPEN_NS * 1e-9
    before_close = ring_frequency(data, prefix, closing - READ_NS * 1e-9, closing)
    figures = {"ring_before_close_mhz": (before_close - 1 / UI) / 1e6,
               "ring_drift_mhz_per_ns": ring_drift(data, prefix, closing, stop) / 1e15,
               "open_pdo_cm_v": common_mode(data, prefix, closing - READ_NS * 1e-9, closing),
               "open_d_pd_ps": d_pd(data, prefix, START_NS * 1e-9 + 1e-9, stop) * 1e12,
               "level_shift_ps": ring_to_pair(data, prefix, closing, stop, 1 / before_close) * 1e12,
               "closing_pair_delay_ps": pair_delay(data, prefix, closing, stop, 1 / before_close, closing) * 1e12}
    # the lane sends its data so late that they meet the lock point at the closing, and
    # starts its filter where this run's ring would have been on the bit rate
    figures["transmitter_delay_ps"] = placement(figures["closing_pair_delay_ps"], found["lock_point_ps"])
    figures["lane_filter_start_mv"] = (found["filter_start_mv"]
                                       - figures["ring_before_close_mhz"] / found["ring_gain_ghz_per_v"])
    figures["eye_centre_ps"] = data_eye_centre(data, prefix, bits, START_NS * 1e-9 + 2e-9, stop,
                                               latch_thresholds(found)) * 1e12

    # latch clock after the data crossing at the latch inputs, once locked:
    # d_pd + lock point - level shift + path
    needed = figures["eye_centre_ps"] - figures["open_d_pd_ps"] - found["lock_point_ps"] + figures["level_shift_ps"]
    (quadrant, delay), miss = phase_codes(needed, unwrapped(table))
    figures |= {"quadrant": quadrant, "delay_code": delay, "phase_code_miss_ps": miss}

    # the lane starts where this run ends: its thermal nets over the 10 ns after the
    # closing time, its detector path over the last 2 ns
    late = thermal_start(data, constants, closing, stop)
    late |= detector_values(data, groups + [bias], stop - READ_NS * 1e-9, stop)
    figures["thermal_update_max_k"] = max(abs(late[net] - holds[net]) for net in late if net.endswith(".t"))
    figures["detector_update_max_mv"] = max(abs(late[net] - holds[net]) * 1e3 for net in late
                                            if not net.endswith(".t") and net != BIAS_NETS[0])
    figures["open_vbn_v"] = late[BIAS_NETS[0]]
    return figures, {(BIAS_NETS[1] if net == BIAS_NETS[0] else f"xlane.{net}"): value for net, value in late.items()}


def whole_lane(context, found, bits, holds):
    """The whole lane from its warm-up, the loop closing at CLOSE_NS at the acquisition code
    and stepping down to the band's code at STEP_DOWN_NS."""
    levels = lanedeck.code_levels(found["trim_a"], found["trim_b"], found["h1_code"], found["band"],
                                  found["quadrant"], found["delay_code"], h1_sign=found["h1_sign"])
    levels["vi_enable"] = loop_closing(context.vdd)
    levels |= gain_steps(context.vdd, ACQUISITION_CODE, found["vi_gain"])
    text = lane_text(context) + CONVERTERS
    parts = [lanedeck.lane()]
    nets, devices = lanedeck.deck_nets(text, "\n".join(parts))
    missing = [device for device in devices if f"{device}.t" not in holds]
    if missing:
        raise spice.SimulationError(f"no settled rise for {len(missing)} devices of the lane, e.g. {missing[0]}")
    start = filter_start(context.vdd, found["lane_filter_start_mv"] * 1e-3, "xlane.xcore.") | ring_start(
        context.vcc, "xlane.xcore.")
    start = with_plates(text, start, "xlane.xcore.", "xlane.vbn")
    saves = probes("xlane.xcore") + [f"v({net})" for net in lanedeck.BUS + ["clk4"]] + ["i(vvcc)", "i(vvdd)"]
    body = deck_body(parts, levels, bits, start, holds, nets, saves, LANE_NS, "lane",
                     delay_ps=found["transmitter_delay_ps"])
    return run_deck(context, "lane", "vitalsample-receiver lane with PRBS7", body)


# largest change of one clk4 period from the median, as in the deser bench
CLOCK_TOLERANCE = 2 * UI


def bus_bits(data, vdd):
    """Bus words taken on clk4, at the phase farthest from the bus lines' own transitions."""
    time = data["time"]
    clock = waves.crossings(time, data["v(clk4)"], vdd / 2, "rise")
    if len(clock) < 4:
        raise spice.SimulationError(f"clk4 has {len(clock)} rising edges")
    # clk4 and the bus phase are judged from the closing on, once the loop steers the ring
    judged = clock[clock > CLOSE_NS * 1e-9]
    period = bus.clock_period(judged, CLOCK_TOLERANCE)
    changes = np.concatenate([waves.crossings(time, data[f"v({net})"], vdd / 2) for net in lanedeck.BUS])
    changes = changes[changes > judged[0]]
    if not len(changes):
        raise spice.SimulationError("no bus line changes after the closing")
    quiet = (waves.phase_error(changes, judged[0], period) + period / 2) % period
    instants = clock + quiet
    instants = instants[instants < time[-1]]
    lines = np.array([data[f"v({net})"] for net in lanedeck.BUS])
    words = bus.sample_words(time, lines, instants, vdd / 2)
    return instants, words


def compare_bus(instants, words, order, after):
    """PRBS7 errors in the bits of the words taken after a time; None when fewer than 127 bits."""
    kept = [word for instant, word in zip(instants, words) if instant > after]
    if len(kept) * len(order) < compare.MINIMUM_BITS:
        return None
    return compare.align_prbs7(bus.words_to_bits(kept, order), SEED)


def phase_settled(data, prefix, start):
    """Time at which the sampling phase (latch clock against the data crossings at the latch
    inputs) settles over whole PRBS7 periods from start; inf if never."""
    time, fe, clock = sampling(data, prefix, start)
    edges = waves.crossings(time, fe)
    settled = waves.settled_phase(edges[edges > start], clock, UI, PATTERN, SETTLE_PS * 1e-12, start)
    return math.inf if settled is None else settled


def analyse(context, found, bits, data):
    """Settling, bit compare on the bus, eye and sampling phase at the latch inputs, energy and d_pd."""
    figures = {}
    time = data["time"]
    closing = CLOSE_NS * 1e-9
    settled = phase_settled(data, "xlane.xcore", closing)
    figures["settled_ns"] = (settled - closing) * 1e9 if math.isfinite(settled) else -1

    # bits on the bus, after settling and the pipeline
    instants, words = bus_bits(data, context.vdd)
    result = compare_bus(instants, words, BUS_ORDER, settled + PIPELINE_NS * 1e-9) if math.isfinite(settled) else None
    figures["bits_compared"] = result.compared if result else 0

    # eye and sampling phase at the latch clock. Every compared bit was decided at the
    # latches after settling, so a lane that compares bits is read from settling on. Without
    # compared bits the eye is read over the last PRBS7 period and printed under other names,
    # because its clock may still move. The sent bits are looked for up to half a UI either
    # side of the clock in both cases, so a clock on the crossings reads a closed eye
    # rather than stopping the bench, and the eye itself is always read at the clock.
    start = START_NS * 1e-9 + found["transmitter_delay_ps"] * 1e-12
    thresholds = latch_thresholds(found)
    if result:
        figures["bit_errors"] = result.errors
        after, names = settled, ("eye_height_mv", "sample_offset_ps")
    else:
        after, names = time[-1] - PATTERN, ("unsettled_eye_mv", "unsettled_sample_offset_ps")
    time, fe, edges = sampling(data, "xlane.xcore", after)
    first = sent_alignment(time, fe, edges, bits, start)
    offsets, heights = eye_scan(time, fe, edges, bits, first, thresholds)
    figures[names[0]] = eye.eye_height_mv(time, fe, edges, bits[first - 1:first + len(edges)], thresholds)
    figures[names[1]] = -eye_centre(offsets, heights) * 1e12

    figures["energy_pj_per_bit"] = energy.run_pj_per_bit(data, {"vvcc": context.vcc, "vvdd": context.vdd}, after)
    figures["d_pd_ps"] = d_pd(data, "xlane.xcore", after) * 1e12
    return figures


def main():
    """The lane bench at the corner of the environment, on the cores that it gives."""
    context = Context()
    bits = prbs.prbs7(int(LANE_NS * 1e-9 / UI) + 20, SEED)
    found, table = codes(context, cores())
    # the path's phase tables feed the loop figures but are not printed as figures
    paths = {name: found.pop(name) for name in [name for name in found if name.startswith("path_phase_code")]}
    found["transient_op_runs"] = len(context.transient_ops)
    figures, holds = open_loop(context, found, table, bits)
    found |= figures

    # loop figures at the acquisition and operating codes from the block runs, against the
    # ring's error with the loop open over the last 2 ns before the closing
    measured = found | paths | {"ring_gain_hz_per_v": found["ring_gain_ghz_per_v"] * 1e9,
                        "closing_error_hz": found["ring_before_close_mhz"] * 1e6}
    found |= loop.code_figures(measured, codes=(found["vi_gain"], ACQUISITION_CODE))
    log, data = whole_lane(context, found, bits, holds)
    closing = CLOSE_NS * 1e-9
    found["pdo_cm_before_close_v"] = common_mode(data, "xlane.xcore", closing - READ_NS * 1e-9, closing)
    found["lane_ring_before_close_mhz"] = (ring_frequency(data, "xlane.xcore", closing - READ_NS * 1e-9, closing)
                                           - 1 / UI) / 1e6
    simulated = int(LANE_NS * 1e-9 / UI)
    # the lane deck's own CPU time, its warm-up included
    found |= {"bits_simulated": simulated, "cpu_s_per_bit": context.cpu["lane"][0] / simulated}
    found["lane_pair_delay_after_close_ps"] = pair_delay(data, "xlane.xcore", closing, closing + 5e-9, UI,
                                                         closing + 2.5e-9) * 1e12
    found |= analyse(context, found, bits, data)

    # the block runs share the cores, so each one's own share of the children's time is not
    # known; the loop-open runs and the lane run alone
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    found["open_cpu_minutes"] = (context.cpu["open_warm"][0] + context.cpu["open"][0]) / 60
    found["lane_cpu_minutes"] = context.cpu["lane"][0] / 60
    found["block_cpu_minutes"] = found["cpu_minutes"] - found["open_cpu_minutes"] - found["lane_cpu_minutes"]
    found["warmup_cpu_minutes"] = analysis_cpu(log)[0] / 60
    return found


# delay codes of the path table in each quadrant: the first, middle and last, within the
# lane's CPU budget; the codes between are filled in linearly
PATH_CODES = (0, 16, 31)
# the deserializer's order: bus n carries the nth bit of each 32-bit group
BUS_ORDER = list(range(32))
