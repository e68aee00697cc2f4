"""The lane bench: block runs at the corner, a ring-and-detector run, then the whole transistor lane."""
import math
import sys

import numpy as np

from rxlane import blocks, bus, compare, energy, eye, lanedeck, netlist, prbs, raw, spice, waves
from rxlane.context import Context

UI = 100e-12
SEED = 0x7F
START_NS = 0.5
LEVELS = ("spice/dfe.sp", "spice/cml_demux8.sp", "spice/cmos_demux32.sp", "spice/lane.sp")

# nets whose state the lane takes over from the ring-and-detector run
STATE_CELLS = {"xring": "ring_vco", "xfilter": "loop_filter", "xpd": "phase_detector",
               "xshift": "vco_level_shift", "xvi": "vi_stage", "xpdconv": "pd_converter"}
STATE_NETS = ["ring_i_p", "ring_i_n", "ring_q_p", "ring_q_n", "lo_p", "lo_n", "pdd_p", "pdd_n",
              "pdo_p", "pdo_n", "lf_p", "lf_n"]

# settling test: 4 ns means of the filter voltage and of the detector output
SETTLE_WINDOW = 4e-9
SETTLE_FILTER_V = 2e-3
SETTLE_DETECTOR_V = 2e-3


def state_nets(text):
    nets = list(STATE_NETS)
    for instance, cell in STATE_CELLS.items():
        nets += [f"{instance}.{net}" for net in netlist.internal_nets(text, cell)]
    return nets


def core_instance(prefix):
    """lane_core with its outputs loaded by the cml-to-cmos inputs' wiring, as in the lane."""
    ports = lanedeck.PORTS[:lanedeck.PORTS.index("bus0")]
    outputs = [f"b{bit}_{side}" for bit in range(8) for side in "pn"] + ["c_p", "c_n"]
    lines = [f"{prefix} {' '.join(ports)} {' '.join(outputs)} vbn_core vcc vdd 0 lane_core"]
    lines += [f"cw_{net} {net} 0 30f" for net in outputs]
    return "\n".join(lines)


def filter_start(vdd, filter_v=0.0):
    """The loop filter's nets at a differential voltage about mid-scale."""
    half = filter_v / 2
    return {"xcore.lf_p": vdd / 2 + half, "xcore.lf_n": vdd / 2 - half,
            "xcore.xfilter.zero_p": vdd / 2 + half, "xcore.xfilter.zero_n": vdd / 2 - half}


# The lane's operating point does not converge by gmin or source stepping: dozens of CML
# latches sit half clocked by the ring's balanced point. ngspice's transient operating point
# from zero, with those two steps skipped, reaches it. It runs 30 ns, six thermal time
# constants of an Nx=1 npn13G2 (11 kK/W and 0.43 pJ/K), because the ring runs 3 % fast
# while its devices are still cold.
OPERATING_POINT = "optran 0 0 0 2p 30n 0"
# a run that starts from the end state of another, thermal nodes included, needs only a short
# transient operating point for the nets that the state leaves out
RESTART = "optran 0 0 0 2p 0.5n 0"

# Largest time step of the lane runs. On the ring at its 10 GHz band a 2 ps step moves the
# period by 0.06 % against 1 ps, and 5 ps by 0.5 %; 2 ps runs 2.3 times faster than 1 ps.
# Every lane run uses it, so the ring's frequency is measured at the step it runs at.
STEP = "2p"

# a noiseless run holds the ring at its balanced point for ever, so a 50 ps pulse of 10 uA
# into one load stands in for the noise that starts it in silicon
RING_KICK = "ikick 0 {prefix}.xring.a_p pulse(0 10u 0.1n 10p 10p 50p 1)"


def probes(prefix):
    names = ["fe_p", "fe_n", "xdfe.cka_p", "xdfe.cka_n", "lf_p", "lf_n", "pdo_p", "pdo_n",
             "xpd.phase_a", "xpd.phase_b", "ring_i_p", "ring_i_n"]
    return [f"v({prefix}.{name})" for name in names]


def lane_text(context):
    return context.netlist.read_text() + "".join(spice.ROOT.joinpath(name).read_text() for name in LEVELS)


def core_state_nets(text):
    """Every net of lane_core and the thermal node of each of its npn13G2, as xcore.NET."""
    return [f"xcore.{net}" for net in netlist.internal_nets(text, "lane_core") + netlist.device_nodes(text, "lane_core")]


def with_plates(text, start):
    """.ic values of xcore with the inner plates of its MIM capacitors set like their nets."""
    plates = netlist.mim_plates(text, "lane_core", "xcore.", {"vbn": "vbn_core"})
    return start | {node: start[net] for node, net in plates if net in start}


def core_run(context, name, title, levels, bits, first, stop_ns, start, operating_point, kick=False):
    """lane_core from a start state: bit `first` of the pattern leaves the transmitter at time
    zero (first = 0 starts the pattern after START_NS). Returns the waveforms and the end state
    of every net of lane_core."""
    text = lane_text(context)
    state = core_state_nets(text)
    if first == 0:
        source = lanedeck.transmitter(bits, START_NS)
    else:
        source = lanedeck.transmitter(bits[first + 1:], UI * 1e9, previous=bits[first])
    report = [f"meas tran state{index} find v({net}) at={stop_ns - 0.001}n" for index, net in enumerate(state)]
    body = "\n".join([
        lanedeck.includes(), lanedeck.supplies(), lanedeck.logic(levels), source, core_instance("xcore"),
        lanedeck.initial(with_plates(text, start)), RING_KICK.format(prefix="xcore") if kick else "",
        ".control", operating_point,
        "save " + " ".join(probes("xcore") + [f"v({net})" for net in state] + ["i(vvcc)", "i(vvdd)"]),
        f"tran {STEP} {stop_ns}n", *report, f"write {name}.raw " + " ".join(probes("xcore")), ".endc"])
    log, folder = context.run(name, title, body)
    found = spice.values(log)
    end = {net: found[f"state{index}"][-1] for index, net in enumerate(state) if f"state{index}" in found}
    if len(end) != len(state):
        raise spice.SimulationError(f"the {name} run reported {len(end)} of {len(state)} end states")
    return raw.read(folder / f"{name}.raw"), end


def ring_frequency(data, prefix, after):
    """Mean frequency of the ring's I phase after a time."""
    time = data["time"]
    edges = waves.crossings(time, data[f"v({prefix}.ring_i_p)"] - data[f"v({prefix}.ring_i_n)"], 0.0, "rise")
    edges = edges[edges > after]
    if len(edges) < 10:
        raise spice.SimulationError(f"the ring made {len(edges)} cycles after {after * 1e9:.3g} ns")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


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


def start_values(text, state):
    """.ic values for the lane from the end state of lane_core, with the inner plates of its
    MIM capacitors."""
    values = {f"xlane.{net}": value for net, value in state.items() if net.startswith("xcore.")}
    plates = netlist.mim_plates(text, "lane_core", "xlane.xcore.", {"vbn": "xlane.vbn"})
    values |= {node: values[net] for node, net in plates if net in values}
    values |= {net: value for net, value in state.items() if not net.startswith("xcore.")}
    return values


def lane_run(context, levels, bits, first, stop_ns, start):
    """The whole lane from the acquisition's end: bit `first` of the pattern leaves the
    transmitter at the lane's time zero, as it did at the end of the acquisition."""
    saves = probes("xlane.xcore") + [f"v({net})" for net in lanedeck.BUS + ["clk4"]] + ["i(vvcc)", "i(vvdd)"]
    body = "\n".join([
        lanedeck.includes(), lanedeck.supplies(), lanedeck.logic(levels),
        lanedeck.transmitter(bits[first + 1:], UI * 1e9, previous=bits[first]), lanedeck.lane(),
        lanedeck.initial(start),
        # every net and thermal node of lane_core is held by .ic, so only the cmos bank is left to solve
        ".control", RESTART, "save " + " ".join(saves), f"tran {STEP} {stop_ns}n",
        "write lane.raw", ".endc"])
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


def codes(context):
    """Band, trim, h1 and phase-path figures from block runs at the corner."""
    band, frequency, bands = blocks.band_search(context)
    found = {"band": band, "band_frequency_ghz": frequency / 1e9} | blocks.band_span(context, bands)
    trim_a, trim_b, trim_residual = blocks.trims(context)
    found |= {"trim_a": trim_a, "trim_b": trim_b, "trim_residual_mv": trim_residual}
    cursors = blocks.pulse(context)
    step_mv, _ = blocks.h1_step(context)
    found["ring_gain_ghz_per_v"] = blocks.ring_gain(context, band) / 1e9
    found |= {"main_cursor_mv": cursors["main_mv"], "h1_cursor_mv": cursors["h1_mv"], "h1_step_mv": step_mv,
              "h1_code": blocks.h1_code(cursors["h1_mv"], step_mv)}
    table, dead = blocks.path_table(context, band)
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
    """The ring's frequency with the loop open, the filter voltage that puts it on the bit rate,
    then the ring-and-detector run from there, and the quadrant and delay codes that move its
    sampling phase to the eye centre."""
    quadrant, delay = min(table)
    codes = (found["trim_a"], found["trim_b"], found["h1_code"], found["band"], quadrant, delay)
    start = filter_start(context.vdd)
    stop = START_NS * 1e-9 + OPEN_BITS * UI
    opened, state = core_run(context, "open_loop", "ring with the loop open at mid-scale filter",
                             lanedeck.code_levels(*codes, vi_enable=0), bits, 0, stop * 1e9, start, OPERATING_POINT, kick=True)
    frequency = ring_frequency(opened, "xcore", stop - OPEN_MEASURE_BITS * UI)
    filter_v = filter_voltage(frequency, found["ring_gain_ghz_per_v"] * 1e9)
    start = state | filter_start(context.vdd, filter_v)
    acquired, state = core_run(context, "acquire", "ring and detector locking at the corner",
                               lanedeck.code_levels(*codes), bits, OPEN_BITS, ACQUIRE_BITS * UI * 1e9, start, RESTART)
    time, fe, edges = sampling(acquired, "xcore", ACQUIRE_BITS * UI - 8e-9)
    first = sent_alignment(time, fe, edges, bits, -OPEN_BITS * UI)
    offsets, heights = eye_scan(time, fe, edges, bits, first, found["h1_code"] * found["h1_step_mv"] * 1e-3)
    centre_ps = eye_centre(offsets, heights) * 1e12
    (quadrant, delay), miss = phase_codes(table[(quadrant, delay)] + centre_ps, table)
    acquired_v = acquired["v(xcore.lf_p)"] - acquired["v(xcore.lf_n)"]
    return {"open_loop_ghz": frequency / 1e9, "filter_start_mv": filter_v * 1e3, "quadrant": quadrant,
            "delay_code": delay, "phase_code_miss_ps": miss, "acquire_offset_ps": -centre_ps,
            "acquire_filter_mv": acquired_v[-1] * 1e3}, state


def whole_lane(context, found, bits, state):
    levels = lanedeck.code_levels(found["trim_a"], found["trim_b"], found["h1_code"], found["band"],
                                  found["quadrant"], found["delay_code"])
    return lane_run(context, levels, bits, OPEN_BITS + ACQUIRE_BITS, LANE_BITS * UI * 1e9,
                    start_values(lane_text(context), state))


def analyse(context, found, bits, data):
    """Settling, bit compare on the bus, eye and sampling phase at the latch inputs, energy and d_pd."""
    figures = {}
    time = data["time"]
    filter_v = data["v(xlane.xcore.lf_p)"] - data["v(xlane.xcore.lf_n)"]
    detector_v = data["v(xlane.xcore.pdo_p)"] - data["v(xlane.xcore.pdo_n)"]
    settled = max(waves.settled(time, filter_v, SETTLE_WINDOW, SETTLE_FILTER_V) or math.inf,
                  waves.settled(time, detector_v, SETTLE_WINDOW, SETTLE_DETECTOR_V) or math.inf)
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


def main():
    context = Context()
    bits = prbs.prbs7(OPEN_BITS + ACQUIRE_BITS + LANE_BITS + 10, SEED)
    found, table = codes(context)
    locked, state = locking(context, found, table, bits)
    found |= locked
    data = whole_lane(context, found, bits, state)
    found |= {"bits_simulated": LANE_BITS, "cpu_s_per_bit": context.cpu["lane"][0] / LANE_BITS}
    return found | analyse(context, found, bits, data)


# the deserializer's order: bus n carries the nth bit of each 32-bit group
BUS_ORDER = list(range(32))
# latest a bit can reach the bus after the latches, a bound on the pipeline
PIPELINE_NS = 16.0
# the loop-open run: the ring is measured over its last 40 bits, once its swing has grown
OPEN_BITS = 90
OPEN_MEASURE_BITS = 40
ACQUIRE_BITS = 200
LANE_BITS = 400
