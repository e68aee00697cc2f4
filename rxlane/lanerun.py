"""The lane bench: block runs at the corner, two loop-open runs, then the whole transistor lane."""
import math
import os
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
# (5, 10 and 20 ps fail). No run can take over the thermal state of another, so each warms
# up here and the loop-open runs measure the ring in the same state as the lane.
OPERATING_POINT = "optran 0 0 0 2p 10n 0"

# largest step of every lane run and of the clock runs that feed it; the ring is measured
# at the step it runs at
STEP = "3p"


# The npn13G2 thermal nodes leave the transient operating point at about half their dc
# values (4.85 K against 10.48 K on the ring's pair at tt) and approach them with some
# 12 ns, and the ring slows as they do: 1.7 MHz/ns at 10 ns, 0.7 MHz/ns at 20 ns. ngspice
# ignores .ic on those nodes, the lane's dc operating point fails, and transient operating
# points in steps of 10 or 20 ps fail, so every run warms up here. A closing at 20 ns
# (lane-4) adds some 20 CPU minutes a corner, which takes the cold corner past the bench's
# 90 minutes in CI, so the loop closes 10 ns after the kick. In the lane at tt the ring
# went on to slow by 23 to 33 MHz after the closing (runs e1 to e9), more than the loop's
# integral path could follow: it slipped cycles whether it closed at 10, 15 or 25 ns, at
# gain code 2 or 3. The filter therefore starts where the ring will run at the bit rate
# once warm, so the ring runs fast at the closing and the integral path has little left to
# do (thermal_drift); the proportional path is meant to hold the phase while the drift dies
# away, which the detector did not do in run pre-1 (doc/design_notes.rst).
CLOSE_NS = 10.0
# the first loop-open run, and the block run of the ring warmed alike, read the ring over
# the 4 ns about the closing
OPEN_WINDOW_NS = (CLOSE_NS - 1.5, CLOSE_NS + 2.5)

# The drift still to come after the window comes from a block run of the ring warmed as in
# the lane: its settled frequency, from a dc operating point, less its frequency over the
# window. At tt the lane's ring drifted 23.5 to 32.5 MHz after the window (lane-4, e3 and the
# tt lane of CI-6, read with the filter's own share taken out) against 20.9 MHz for the
# block (run warm-2), though both drifted alike over the window itself, so something that
# the block run lacks warms later; it was not found, and the block's drift is scaled by the
# mean ratio.
LANE_DRIFT_SCALE = 1.3


def thermal_drift(settled, warm):
    """Frequency change that the lane's ring still makes after the window while it warms,
    from the ring block's settled frequency and its frequency over the window."""
    for name, value in (("settled", settled), ("warm", warm)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} frequency must be finite and positive, not {value!r}")
    return (settled - warm) * LANE_DRIFT_SCALE

# design lock point: the I zero crossing at the detector's pair, after the data edge at
# the switch gates; the lane places its data at the lock point that the detector's own
# block run finds at the corner, its design value plus its lock error
LOCK_PS = 25.0
# the sampling phase is settled when its means over whole PRBS7 periods stay this close
SETTLE_PS = 1.0
# latest a bit decided at the latches reaches the bus: 50.5 UI at slow in the deser
# bench, rounded up with the decision flip-flop and one 312.5 MHz word
PIPELINE_NS = 8.5
# closing, at most 30 ns of settling, the pipeline and 127 bits fit in 70 ns; the fast lane
# bench took 86.8 of its 90 minutes in CI-6 with 75 ns, before its band runs grew to 4 ns
# and the warmed ring run was added
LANE_NS = 70.0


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
    """lane_core with its outputs loaded by the cml-to-cmos inputs' wiring, as in the lane."""
    ports = lanedeck.PORTS[:lanedeck.PORTS.index("bus0")]
    outputs = [f"b{bit}_{side}" for bit in range(8) for side in "pn"] + ["c_p", "c_n"]
    lines = [f"{prefix} {' '.join(ports)} {' '.join(outputs)} vbn_core vcc vdd 0 lane_core"]
    lines += [f"cw_{net} {net} 0 30f" for net in outputs]
    return "\n".join(lines)


def filter_start(vdd, filter_v=0.0, prefix="xcore."):
    """The loop filter's nets at a differential voltage about mid-scale."""
    half = filter_v / 2
    return {f"{prefix}lf_p": vdd / 2 + half, f"{prefix}lf_n": vdd / 2 - half,
            f"{prefix}xfilter.zero_p": vdd / 2 + half, f"{prefix}xfilter.zero_n": vdd / 2 - half}


def loop_closing(vdd, at_ns=CLOSE_NS):
    """vi_enable from the logic: low through the transient operating point and the ring's
    warm-up, which holds the filter at its start voltage, then high."""
    return f"pwl(0 0 {at_ns}n 0 {at_ns + 0.05:.3f}n {vdd})"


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


def deck_body(parts, levels, bits, shift_ps, start, kick, saves, stop_ns, name):
    body = [lanedeck.includes(), lanedeck.supplies(), lanedeck.logic(levels),
            lanedeck.transmitter(bits, START_NS + shift_ps * 1e-3), *parts, lanedeck.initial(start),
            blocks.RING_KICK.format(ring=f"{kick}.xring"), ".control", OPERATING_POINT, "save " + " ".join(saves),
            f"tran {STEP} {stop_ns}n", f"write {name}.raw", ".endc"]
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


def gate_to_pair(data, prefix, after, before, period):
    """Delay from a data edge at the detector's switch gates to the next rising I crossing at
    its pair (D), as a circular mean over the data edges between two times."""
    time = data["time"]
    gate = waves.crossings(time, data[f"v({prefix}.xpd.phase_a)"] - data[f"v({prefix}.xpd.phase_b)"])
    pair = waves.crossings(time, data[f"v({prefix}.lo_p)"] - data[f"v({prefix}.lo_n)"], 0.0, "rise")
    gate = gate[(gate > after) & (gate < before)]
    leads = lead_times(gate, pair, period)
    if len(leads) < 10:
        raise spice.SimulationError(f"only {len(leads)} data edges at the switch gates between "
                                    f"{after * 1e9:.3g} and {before * 1e9:.3g} ns")
    return circular_mean(leads, period)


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


def eye_scan(time, data, instants, bits, first, h1, span_ps=100, step_ps=1):
    """Eye height with h1 at each phase offset about the sampling instants, over a UI either
    side; returns offsets and heights. bits[first] is the bit sampled at instants[0]."""
    offsets = np.arange(-span_ps, span_ps + step_ps / 2, step_ps) * 1e-12
    inside = np.nonzero((instants + offsets[0] > time[0]) & (instants + offsets[-1] < time[-1]))[0]
    if len(inside) < 20:
        raise spice.SimulationError("too few sampling instants for an eye scan")
    low, high = inside[0], inside[-1]
    sent = bits[first + low - 1:first + high + 1]
    heights = [eye.eye_height_mv(time, data, instants[low:high + 1] + offset, sent, h1) for offset in offsets]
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


def data_eye_centre(data, prefix, bits, after, before, h1):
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
    offsets, heights = eye_scan(time, fe, instants, bits, first, h1, span_ps=45)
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
        warm = pool.submit(blocks.warm_ring, context, band, OPERATING_POINT, OPEN_WINDOW_NS)
        table = blocks.path_table(context, band, PATH_CODES, mapper=pool.map)
        found |= span.result()
        trim_a, trim_b, trim_residual, trim_memory = trims.result()
        cursors = pulse.result()
        step_mv, zero_mv = h1.result()
        found["ring_gain_ghz_per_v"] = gain.result() / 1e9
        found["warm_ring_ghz"] = warm.result() / 1e9
        found |= detector.result()
        found["lock_point_ps"] = LOCK_PS + found["lock_error_d50_ps"]
    found |= {"trim_a": trim_a, "trim_b": trim_b, "trim_residual_mv": trim_residual, "trim_memory_decisions": trim_memory}
    found |= {"main_cursor_mv": cursors["main_mv"], "h1_cursor_mv": cursors["h1_mv"], "h1_step_mv": step_mv,
              "h1_zero_mv": zero_mv, "h1_code": blocks.h1_code(cursors["h1_mv"], step_mv, zero_mv)}
    return found, table


def run_deck(context, name, title, body):
    log, folder = context.run(name, title, body)
    return log, raw.read(folder / f"{name}.raw")


def open_run(context, name, found, bits, filter_v, quadrant, delay, whole=False, stop_ns=OPEN_WINDOW_NS[1]):
    """lane_core, or with whole the whole lane, with vi_enable low through the closing and the
    filter held at filter_v; returns the waveforms and the prefix of lane_core's nets."""
    levels = lanedeck.code_levels(found["trim_a"], found["trim_b"], found["h1_code"], found["band"], quadrant, delay,
                                  vi_gain=found["vi_gain"], vi_enable=0)
    if whole:
        prefix = "xlane.xcore"
        start = with_plates(lane_text(context), filter_start(context.vdd, filter_v, "xlane.xcore."), "xlane.xcore.",
                            "xlane.vbn")
        parts = [lanedeck.lane()]
    else:
        prefix = "xcore"
        start = with_plates(lane_text(context), filter_start(context.vdd, filter_v))
        parts = [core_instance("xcore")]
    body = deck_body(parts, levels, bits, 0.0, start, prefix, probes(prefix), stop_ns, name)
    return run_deck(context, name, "lane with the loop open", body)[1], prefix


def open_loop(context, found, table, bits):
    """Two runs with the loop open. The first, of lane_core, starts the filter where the block
    runs put the ring on the bit rate, and gives the ring's frequency in the lane, d_pd, the
    level shifter's delay and the eye centre, so the filter start (where the ring will run at
    the bit rate once warm) and the quadrant and delay codes that put the latch clock at the
    eye centre once locked. The second, of the whole
    lane, runs from that start with those codes and gives the ring's phase at the closing,
    so the transmitter's delay that puts the data edges at the detector's lock point there.
    The ring's phase at the closing moves with the filter voltage (its first crossing by
    70 ps between 0 and 59 mV at tt) and with the loads and supply currents of the CMOS bank
    (28 ps between lane_core and the whole lane at tt), so it is taken from a run that starts
    exactly as the lane does."""
    after, before = (value * 1e-9 for value in OPEN_WINDOW_NS)
    gain = found["ring_gain_ghz_per_v"] * 1e9
    first_v = filter_voltage(found["band_frequency_ghz"] * 1e9, gain)
    data, prefix = open_run(context, "open_first", found, bits, first_v, 0, 0)
    first = ring_frequency(data, prefix, after, before)
    drift = thermal_drift(found["band_frequency_ghz"] * 1e9, found["warm_ring_ghz"] * 1e9)
    figures = {"open_first_ghz": first / 1e9, "open_d_pd_ps": d_pd(data, prefix, after, before) * 1e12,
               "level_shift_ps": ring_to_pair(data, prefix, after, before, 1 / first) * 1e12,
               "ring_drift_mhz": drift / 1e6}
    h1_v = measure.h1_volts(found["h1_code"], found["h1_step_mv"], found["h1_zero_mv"])
    figures["eye_centre_ps"] = data_eye_centre(data, prefix, bits, START_NS * 1e-9 + 2e-9, before, h1_v) * 1e12

    # latch clock after the data crossing at the latch inputs, once locked:
    # d_pd + lock point - level shift + path
    needed = figures["eye_centre_ps"] - figures["open_d_pd_ps"] - found["lock_point_ps"] + figures["level_shift_ps"]
    (quadrant, delay), miss = phase_codes(needed, unwrapped(table))
    figures |= {"quadrant": quadrant, "delay_code": delay, "phase_code_miss_ps": miss}

    # the whole lane up to 1.5 ns past the closing, its filter where the ring will run at the
    # bit rate once warm
    closing = CLOSE_NS * 1e-9
    start_v = first_v + filter_voltage(first + drift, gain)
    data, prefix = open_run(context, "open_second", found, bits, start_v, quadrant, delay, whole=True,
                            stop_ns=CLOSE_NS + 1.5)
    frequency = ring_frequency(data, prefix, closing - 3e-9, closing + 1.5e-9)
    phase = gate_to_pair(data, prefix, closing - 1.5e-9, closing + 1.5e-9, 1 / frequency)
    shift_ps = float(np.mod((phase - found["lock_point_ps"] * 1e-12) * 1e12, UI * 1e12))
    return figures | {"filter_start_mv": start_v * 1e3, "open_loop_ghz": frequency / 1e9,
                      "open_loop_error_mhz": (frequency - 1 / UI) / 1e6, "open_phase_ps": phase * 1e12,
                      "transmitter_delay_ps": shift_ps}


def whole_lane(context, found, bits):
    """The whole lane from its warm-up, the loop closing at CLOSE_NS."""
    levels = lanedeck.code_levels(found["trim_a"], found["trim_b"], found["h1_code"], found["band"],
                                  found["quadrant"], found["delay_code"], vi_gain=found["vi_gain"])
    levels["vi_enable"] = loop_closing(context.vdd)
    start = with_plates(lane_text(context), filter_start(context.vdd, found["filter_start_mv"] * 1e-3, "xlane.xcore."),
                        "xlane.xcore.", "xlane.vbn")
    saves = probes("xlane.xcore") + [f"v({net})" for net in lanedeck.BUS + ["clk4"]] + ["i(vvcc)", "i(vvdd)"]
    body = deck_body([lanedeck.lane()], levels, bits, found["transmitter_delay_ps"], start, "xlane.xcore", saves,
                     LANE_NS, "lane")
    return run_deck(context, "lane", "vitalsample-receiver lane with PRBS7", body)


# largest change of one clk4 period from the median, as in the deser bench
CLOCK_TOLERANCE = 2 * UI


def bus_bits(data, vdd):
    """Bus words taken on clk4, at the phase farthest from the bus lines' own transitions."""
    time = data["time"]
    clock = waves.crossings(time, data["v(clk4)"], vdd / 2, "rise")
    if len(clock) < 4:
        raise spice.SimulationError(f"clk4 has {len(clock)} rising edges")
    # the ring starts from its balanced point at the kick, so clk4 and the bus phase are
    # judged from the closing on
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
    h1_v = measure.h1_volts(found["h1_code"], found["h1_step_mv"], found["h1_zero_mv"])
    if result:
        figures["bit_errors"] = result.errors
        after, names = settled, ("eye_height_mv", "sample_offset_ps")
    else:
        after, names = time[-1] - PATTERN, ("unsettled_eye_mv", "unsettled_sample_offset_ps")
    time, fe, edges = sampling(data, "xlane.xcore", after)
    first = sent_alignment(time, fe, edges, bits, start)
    offsets, heights = eye_scan(time, fe, edges, bits, first, h1_v)
    figures[names[0]] = eye.eye_height_mv(time, fe, edges, bits[first - 1:first + len(edges)], h1_v)
    figures[names[1]] = -eye_centre(offsets, heights) * 1e12

    figures["energy_pj_per_bit"] = energy.run_pj_per_bit(data, {"vvcc": context.vcc, "vvdd": context.vdd}, after)
    figures["d_pd_ps"] = d_pd(data, "xlane.xcore", after) * 1e12
    return figures


def main():
    """The lane bench at the corner of the environment, on the cores that it gives."""
    context = Context()
    bits = prbs.prbs7(int(LANE_NS * 1e-9 / UI) + 20, SEED)
    found, table = codes(context, cores())
    found["transient_op_runs"] = len(context.transient_ops)
    found |= open_loop(context, found, table, bits)
    _, data = whole_lane(context, found, bits)
    simulated = int(LANE_NS * 1e-9 / UI)
    # the lane deck's own CPU time, its warm-up included
    found |= {"bits_simulated": simulated, "cpu_s_per_bit": context.cpu["lane"][0] / simulated}
    found |= analyse(context, found, bits, data)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    found["open_cpu_minutes"] = (context.cpu["open_first"][0] + context.cpu["open_second"][0]) / 60
    found["lane_cpu_minutes"] = context.cpu["lane"][0] / 60
    return found


# delay codes of the path table in each quadrant: the first, middle and last, within the
# lane's CPU budget; the codes between are filled in linearly
PATH_CODES = (0, 16, 31)
# the deserializer's order: bus n carries the nth bit of each 32-bit group
BUS_ORDER = list(range(32))
