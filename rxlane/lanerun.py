"""The lane bench: block runs at the corner, a ring-and-detector run, then the whole transistor lane."""
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from rxlane import blocks, bus, compare, energy, eye, lanedeck, netlist, prbs, raw, spice, waves
from rxlane.context import Context

UI = 100e-12
SEED = 0x7F

# settling test: 4 ns means of the filter voltage and of the detector output
SETTLE_WINDOW = 4e-9
SETTLE_FILTER_V = 2e-3
SETTLE_DETECTOR_V = 2e-3
START_NS = 0.5
LEVELS = ("spice/dfe.sp", "spice/cml_demux8.sp", "spice/cmos_demux32.sp", "spice/lane.sp")

# The ring leaves the operating point at its balanced point, and once it swings its devices
# warm to another state: after the kick its period rose by 0.6 % over 6 ns at tt and then
# moved by less than 0.04 ps from 7 to 12 ns. The loop closes 10 ns after the kick, on a
# warm ring, and the loop-open run measures the ring over the same stretch.
CLOSE_NS = 10.0
# the ring-and-detector run's eye, d_pd and ring frequency are read over its last 8 ns
ACQUIRE_TAIL = 8e-9


def settle_time(data, prefix):
    """Time after which the filter and detector outputs pass the settling test, counted in
    windows from the loop's closing; inf if never."""
    time = data["time"]
    filter_v = data[f"v({prefix}.lf_p)"] - data[f"v({prefix}.lf_n)"]
    detector_v = data[f"v({prefix}.pdo_p)"] - data[f"v({prefix}.pdo_n)"]
    start = CLOSE_NS * 1e-9
    return max(waves.settled(time, filter_v, SETTLE_WINDOW, SETTLE_FILTER_V, start) or math.inf,
               waves.settled(time, detector_v, SETTLE_WINDOW, SETTLE_DETECTOR_V, start) or math.inf)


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


# The lane's operating point does not converge by gmin or source stepping: dozens of CML
# latches sit half clocked by the ring's balanced point. ngspice's transient operating point
# from zero, with those two steps skipped, reaches it. It runs 20 ns, four thermal time
# constants of an npn13G2 (11.4 kK/W and 0.43 pJ/K at Nx=1, 4.9 ns), because the ring runs
# 3 % fast while its devices are cold. .ic values set only the start of this transient, and
# ngspice ignores them on the npn13G2 thermal nodes, so no run can take over the thermal
# state of another: each warms up here. Steps of 5 or 10 ps fail in the CML 1:8.
OPERATING_POINT = "optran 0 0 0 2p 20n 0"

# Largest time step of the lane runs. On the ring at its 10 GHz band a 2 ps step moves the
# period by 0.06 % against 1 ps, and 5 ps by 0.5 %; 2 ps runs 2.3 times faster than 1 ps.
# Every lane run uses it, so the ring's frequency is measured at the step it runs at.
STEP = "2p"

# a noiseless run holds the ring at its balanced point for ever, so a 50 ps pulse of 10 uA
# into one load stands in for the noise that starts it in silicon
RING_KICK = "ikick 0 {prefix}.xring.a_p pulse(0 10u 0.1n 10p 10p 50p 1)"


def loop_closing(vdd, at_ns=CLOSE_NS):
    """vi_enable from the logic: low through the transient operating point and the ring's
    warm-up, which holds the filter at its start voltage, then high."""
    return f"pwl(0 0 {at_ns}n 0 {at_ns + 0.05:.3f}n {vdd})"


def probes(prefix):
    names = ["fe_p", "fe_n", "xdfe.cka_p", "xdfe.cka_n", "lf_p", "lf_n", "pdo_p", "pdo_n",
             "xpd.phase_a", "xpd.phase_b", "ring_i_p", "ring_i_n"]
    return [f"v({prefix}.{name})" for name in names]


def lane_text(context):
    return context.netlist.read_text() + "".join(spice.ROOT.joinpath(name).read_text() for name in LEVELS)


def with_plates(text, start, prefix="xcore.", vbn="vbn_core"):
    """.ic values with the inner plates of lane_core's MIM capacitors set like their nets."""
    plates = netlist.mim_plates(text, "lane_core", prefix, {"vbn": vbn})
    return start | {node: start[net] for node, net in plates if net in start}


def source(bits, first):
    """The transmitter sending the pattern: from START_NS for first = 0, else with bit `first`
    leaving at time zero, as it left at the end of the run before."""
    if first == 0:
        return lanedeck.transmitter(bits, START_NS)
    return lanedeck.transmitter(bits[first + 1:], UI * 1e9, previous=bits[first])


def core_run(context, name, title, levels, bits, first, stop_ns, filter_v):
    """lane_core with the filter started at filter_v; returns its waveforms."""
    body = "\n".join([
        lanedeck.includes(), lanedeck.supplies(), lanedeck.logic(levels), source(bits, first), core_instance("xcore"),
        lanedeck.initial(with_plates(lane_text(context), filter_start(context.vdd, filter_v))),
        RING_KICK.format(prefix="xcore"),
        ".control", OPERATING_POINT, "save " + " ".join(probes("xcore") + ["i(vvcc)", "i(vvdd)"]),
        f"tran {STEP} {stop_ns}n", f"write {name}.raw", ".endc"])
    _, folder = context.run(name, title, body)
    return raw.read(folder / f"{name}.raw")


def ring_frequency(data, prefix, after):
    """Mean frequency of the ring's I phase after a time."""
    time = data["time"]
    edges = waves.crossings(time, data[f"v({prefix}.ring_i_p)"] - data[f"v({prefix}.ring_i_n)"], 0.0, "rise")
    edges = edges[edges > after]
    if len(edges) < 10:
        raise spice.SimulationError(f"the ring made {len(edges)} cycles after {after * 1e9:.3g} ns")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def end_mean(data, positive, negative, window):
    """Mean of a differential voltage over the last `window` seconds of a run."""
    time = data["time"]
    inside = time >= time[-1] - window
    if inside.sum() < 2:
        raise spice.SimulationError("too few points at the end of the run")
    value = data[positive][inside] - data[negative][inside]
    return float(np.trapezoid(value, time[inside]) / (time[inside][-1] - time[inside][0]))


def sent_alignment(time, data, instants, bits, start):
    """Index of the sent bit sampled at the first instant, found by the best sign agreement."""
    samples = waves.sample(time, data, instants)
    guess = int(round((instants[0] - start) / UI))
    best = None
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


def d_pd(data, prefix, after):
    """Mean delay from a data crossing at the latch inputs to the crossing at the switch gates."""
    time = data["time"]
    fe = data[f"v({prefix}.fe_p)"] - data[f"v({prefix}.fe_n)"]
    gate = data[f"v({prefix}.xpd.phase_a)"] - data[f"v({prefix}.xpd.phase_b)"]
    data_edges = waves.crossings(time, fe)
    gate_edges = waves.crossings(time, gate)
    delays = []
    for edge in data_edges[data_edges > after]:
        later = gate_edges[(gate_edges > edge) & (gate_edges < edge + 150e-12)]
        if len(later):
            delays.append(later[0] - edge)
    if len(delays) < 10:
        raise spice.SimulationError(f"only {len(delays)} data edges reached the switch gates")
    return float(np.median(delays))


def phase_codes(needed_ps, table):
    """The (quadrant, delay) pair whose path delay change is nearest to needed_ps, modulo one UI."""
    best = None
    for (quadrant, delay), change in table.items():
        miss = math.remainder(change - needed_ps, UI * 1e12)
        if best is None or abs(miss) < abs(best[1]):
            best = ((quadrant, delay), miss)
    return best


def lane_run(context, levels, bits, first, stop_ns, filter_v):
    """The whole lane with the filter started at filter_v: bit `first` of the pattern leaves
    the transmitter at the lane's time zero, as it did at the end of the acquisition."""
    saves = probes("xlane.xcore") + [f"v({net})" for net in lanedeck.BUS + ["clk4"]] + ["i(vvcc)", "i(vvdd)"]
    start = with_plates(lane_text(context), filter_start(context.vdd, filter_v, "xlane.xcore."), "xlane.xcore.", "xlane.vbn")
    body = "\n".join([
        lanedeck.includes(), lanedeck.supplies(), lanedeck.logic(levels), source(bits, first), lanedeck.lane(),
        lanedeck.initial(start), RING_KICK.format(prefix="xlane.xcore"),
        ".control", OPERATING_POINT, "save " + " ".join(saves), f"tran {STEP} {stop_ns}n", "write lane.raw", ".endc"])
    context.run("lane", "vitalsample-receiver lane with PRBS7", body)
    return raw.read(context.folder / "lane" / "lane.raw")


def bus_bits(data, vdd):
    """Bus words taken on clk4, at the phase farthest from the bus lines' own transitions."""
    time = data["time"]
    clock = waves.crossings(time, data["v(clk4)"], vdd / 2, "rise")
    if len(clock) < 4:
        raise spice.SimulationError(f"clk4 has {len(clock)} rising edges")
    period = float(np.median(np.diff(clock)))
    changes = np.concatenate([waves.crossings(time, data[f"v({net})"], vdd / 2) for net in lanedeck.BUS])
    if not len(changes):
        raise spice.SimulationError("no bus line ever changes")
    quiet = (waves.phase_error(changes, clock[0], period) + period / 2) % period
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


def open_loop(context, band, bits):
    """The ring's frequency in lane_core with vi_enable low and the filter at mid-scale. The
    trim, h1 and phase codes do not load the ring, so it runs at mid codes, beside the block
    runs that find them."""
    stop = START_NS * 1e-9 + OPEN_BITS * UI
    levels = lanedeck.code_levels(32, 32, 0, band, 0, 0, vi_enable=0)
    opened = core_run(context, "open_loop", "ring with the loop open at mid-scale filter", levels, bits, 0, stop * 1e9, 0.0)
    return ring_frequency(opened, "xcore", stop - OPEN_MEASURE_BITS * UI)


def codes(context, bits, with_open_loop=True):
    """Band, trim, h1 and phase-path figures from block runs at the corner, and the ring's
    frequency in lane_core with the loop open. The runs that do not depend on each other go
    side by side, BLOCK_WORKERS at a time, each ngspice on one thread."""
    band, frequency, bands = blocks.band_search(context)
    found = {"band": band, "band_frequency_ghz": frequency / 1e9}
    with ThreadPoolExecutor(BLOCK_WORKERS) as pool:
        opened = pool.submit(open_loop, context, band, bits) if with_open_loop else None
        span = pool.submit(blocks.band_span, context, bands)
        trims = pool.submit(blocks.trims, context)
        pulse = pool.submit(blocks.pulse, context)
        h1 = pool.submit(blocks.h1_step, context)
        gain = pool.submit(blocks.ring_gain, context, band)
        table, dead = blocks.path_table(context, band, mapper=pool.map)
        found |= span.result()
        trim_a, trim_b, trim_residual = trims.result()
        cursors = pulse.result()
        step_mv, _ = h1.result()
        found["ring_gain_ghz_per_v"] = gain.result() / 1e9
        if opened is not None:
            found["open_loop_ghz"] = opened.result() / 1e9
    found |= {"trim_a": trim_a, "trim_b": trim_b, "trim_residual_mv": trim_residual}
    found |= {"main_cursor_mv": cursors["main_mv"], "h1_cursor_mv": cursors["h1_mv"], "h1_step_mv": step_mv,
              "h1_code": blocks.h1_code(cursors["h1_mv"], step_mv)}
    found["dead_phase_codes"] = len(dead)
    return found, table


def filter_voltage(frequency, gain, target=1 / UI, limit=0.3):
    """Differential filter voltage that moves the ring from frequency to the target."""
    if not gain > 0:
        raise ValueError("the ring gain must be positive")
    needed = (target - frequency) / gain
    if abs(needed) > limit:
        raise spice.SimulationError(f"the ring needs {needed * 1e3:.0f} mV on its filter, beyond {limit * 1e3:.0f} mV")
    return needed


def locking(context, found, table, bits):
    """The ring-and-detector run from the filter voltage that puts the ring on the bit rate,
    and the quadrant and delay codes that move its sampling phase to the eye centre."""
    quadrant, delay = min(table)
    codes = (found["trim_a"], found["trim_b"], found["h1_code"], found["band"], quadrant, delay)
    filter_v = filter_voltage(found["open_loop_ghz"] * 1e9, found["ring_gain_ghz_per_v"] * 1e9)
    levels = lanedeck.code_levels(*codes) | {"vi_enable": loop_closing(context.vdd)}
    acquired = core_run(context, "acquire", "ring and detector locking at the corner",
                        levels, bits, OPEN_BITS, ACQUIRE_BITS * UI * 1e9, filter_v)
    time, fe, edges = sampling(acquired, "xcore", ACQUIRE_BITS * UI - ACQUIRE_TAIL)
    first = sent_alignment(time, fe, edges, bits, -OPEN_BITS * UI)
    offsets, heights = eye_scan(time, fe, edges, bits, first, found["h1_code"] * found["h1_step_mv"] * 1e-3)
    centre_ps = eye_centre(offsets, heights) * 1e12
    (quadrant, delay), miss = phase_codes(table[(quadrant, delay)] + centre_ps, table)
    locked_v = end_mean(acquired, "v(xcore.lf_p)", "v(xcore.lf_n)", 4e-9)
    return {"filter_start_mv": filter_v * 1e3, "quadrant": quadrant, "delay_code": delay,
            "phase_code_miss_ps": miss, "acquire_offset_ps": -centre_ps,
            "acquire_filter_mv": locked_v * 1e3} | acquisition_figures(acquired)


def whole_lane(context, found, bits):
    levels = lanedeck.code_levels(found["trim_a"], found["trim_b"], found["h1_code"], found["band"],
                                  found["quadrant"], found["delay_code"]) | {"vi_enable": loop_closing(context.vdd)}
    return lane_run(context, levels, bits, OPEN_BITS + ACQUIRE_BITS, LANE_BITS * UI * 1e9,
                    found["acquire_filter_mv"] * 1e-3)


def analyse(context, found, bits, data):
    """Settling, bit compare on the bus, eye and sampling phase at the latch inputs, energy and d_pd."""
    figures = {}
    time = data["time"]
    settled = settle_time(data, "xlane.xcore")
    figures["settled_ns"] = settled * 1e9 if math.isfinite(settled) else -1

    # bits on the bus, after settling and the pipeline
    instants, words = bus_bits(data, context.vdd)
    result = compare_bus(instants, words, BUS_ORDER, settled + PIPELINE_NS * 1e-9) if math.isfinite(settled) else None
    figures["bits_compared"] = result.compared if result else 0
    if result:
        figures["bit_errors"] = result.errors

    # eye and sampling phase at the latch inputs, energy and d_pd, over the settled part
    after = settled if math.isfinite(settled) else time[-1] / 2
    time, fe, edges = sampling(data, "xlane.xcore", after)
    first = sent_alignment(time, fe, edges, bits, -(OPEN_BITS + ACQUIRE_BITS) * UI)
    h1_v = found["h1_code"] * found["h1_step_mv"] * 1e-3
    offsets, heights = eye_scan(time, fe, edges, bits, first, h1_v)
    figures["eye_height_mv"] = eye.eye_height_mv(time, fe, edges, bits[first - 1:first + len(edges)], h1_v)
    figures["sample_offset_ps"] = -eye_centre(offsets, heights) * 1e12
    supplies = {"vcc": (context.vcc, -data["i(vvcc)"]), "vdd": (context.vdd, -data["i(vvdd)"])}
    count = int((time[-1] - after) / UI)
    figures["energy_pj_per_bit"] = energy.energy_pj_per_bit(time, supplies, time[-1] - count * UI, time[-1], count)
    figures["d_pd_ps"] = d_pd(data, "xlane.xcore", after) * 1e12
    return figures


def acquisition_figures(data):
    """Settling, d_pd and ring frequency of the ring-and-detector run."""
    settled = settle_time(data, "xcore")
    after = ACQUIRE_BITS * UI - ACQUIRE_TAIL
    return {"acquire_settled_ns": settled * 1e9 if math.isfinite(settled) else -1,
            "acquire_d_pd_ps": d_pd(data, "xcore", after) * 1e12,
            "acquire_ring_ghz": ring_frequency(data, "xcore", after) / 1e9}


def main(whole=True):
    """The lane bench. Without whole it stops after the block runs, which is all that fits
    the CI time; the loop-open, ring-and-detector and whole-lane figures are then not printed."""
    context = Context()
    bits = prbs.prbs7(OPEN_BITS + ACQUIRE_BITS + LANE_BITS + 10, SEED)
    found, table = codes(context, bits, with_open_loop=whole)
    if not whole:
        return found
    found |= locking(context, found, table, bits)
    data = whole_lane(context, found, bits)
    found |= {"bits_simulated": LANE_BITS, "cpu_s_per_bit": context.cpu["lane"][0] / LANE_BITS}
    return found | analyse(context, found, bits, data)


# block runs side by side in the lane bench
BLOCK_WORKERS = 4
# the deserializer's order: bus n carries the nth bit of each 32-bit group
BUS_ORDER = list(range(32))
# latest a bit can reach the bus after the latches, a bound on the pipeline
PIPELINE_NS = 16.0
# the loop-open run: the ring is measured over its last 40 bits, which end 2.5 ns after the
# loop would close; the ring-and-detector run has 25 ns closed
OPEN_BITS = 120
OPEN_MEASURE_BITS = 40
ACQUIRE_BITS = 350
LANE_BITS = 600
