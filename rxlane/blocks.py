"""Short block runs that set the lane's codes at a corner before the whole lane runs."""
import math

import numpy as np

from rxlane import lanedeck, loop, measure, raw, spice, waves

UI = 100e-12


def _printed(log, names):
    found = spice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"the run printed no {', '.join(missing)}")
    return {name: found[name][-1] for name in names}


def _bench(path):
    """A bench deck's body, less its title line and .end."""
    lines = spice.ROOT.joinpath(path).read_text().split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def trims(context):
    """Offset trim codes of latches A and B, searched through the mux and decision flip-flop,
    with the residual and the count of test decisions that followed the latch's last
    decision. The bench refuses a run with such decisions as a figure of the residual, but
    the lane still takes its codes and prints the count beside them."""
    try:
        log, _ = context.run("trim", "latch trim search", _bench("benches/latch.sp"))
    except spice.SimulationError:
        path = context.folder / "trim" / "trim.log"
        log = path.read_text() if path.is_file() else ""
        if "error: a decision 1 mV from the residual followed the forced edge" not in log:
            raise
    figures = _printed(log, ["code_a", "code_b", "residual_a_mv", "residual_b_mv", "wrong"])
    residual = max(abs(figures["residual_a_mv"]), abs(figures["residual_b_mv"]))
    return int(round(figures["code_a"])), int(round(figures["code_b"])), residual, int(round(figures["wrong"]))


def detector(context):
    """Lock error and gain of the phase detector at density 0.5, from its bench deck."""
    log, _ = context.run("detector", "phase detector lock point", _bench("benches/detector.sp"))
    return _printed(log, ["lock_error_d50_ps", "kpd_d50_v_per_ui"])


FRONT_END = """
xpad_p rx_p vcc 0 rx_pad
xpad_n rx_n vcc 0 rx_pad
xterm rx_p rx_n vcm vcc 0 rx_termination
xctle rx_p rx_n vcm 0 fe_p fe_n vbn vcc vdd 0 ctle
cw_fe_p fe_p 0 20f
cw_fe_n fe_n 0 20f
xbias iref 0 vbn vcc vdd 0 bias
"""

# latches held in track (clock low) load the ctle as in the lane
LATCH_LOADS = """
vclk_p clk_p 0 {vcc-0.3}
vclk_n clk_n 0 {vcc}
xlatch_a fe_p fe_n clk_p clk_n thra_p thra_n qa_p qa_n vbn vcc 0 dfe_latch
xlatch_b fe_p fe_n clk_p clk_n thrb_p thrb_n qb_p qb_n vbn vcc 0 dfe_latch
xpdconv fe_p fe_n pdd_p pdd_n vbn vcc vdd 0 pd_converter
"""


def dacs(trim_a=32, trim_b=32, h1=0, sign=0):
    """Trim and h1 DACs on the latch loads, with their codes as sources."""
    lines = []
    for name, code, width in (("ta", trim_a, 6), ("tb", trim_b, 6), ("h", h1, 6), ("hs", sign, 1)):
        for bit, level in enumerate(lanedeck.bits_of(code, width, name)):
            lines.append(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if level else 0}")
    lines += ["xtrim_a ta0 ta1 ta2 ta3 ta4 ta5 thra_p thra_n vbn vcc vdd 0 trim_dac",
              "xtrim_b tb0 tb1 tb2 tb3 tb4 tb5 thrb_p thrb_n vbn vcc vdd 0 trim_dac",
              "xh1 h0 h1 h2 h3 h4 h5 hs0 thra_p thra_n thrb_p thrb_n vbn vcc vdd 0 h1_dac"]
    return "\n".join(lines)


def pulse(context, lead=40, tail=35):
    """Single-bit response at the latch inputs, on the +-A scale of NRZ.

    A one between long runs of zeros is sent through transmitter, channel, pads,
    termination and CTLE loaded by the latches and the detector's converter. The
    response less the all-zero level, halved, gives each cursor for +-A signalling.
    """
    bits = [0] * lead + [1] + [0] * tail
    start_ns = 0.5
    body = "\n".join([
        lanedeck.channel_includes(), ".include spice/transmitter.sp", lanedeck.supplies(),
        lanedeck.transmitter(bits, start_ns), FRONT_END, LATCH_LOADS, dacs(),
        ".control", "save v(fe_p) v(fe_n)", f"tran 1p {start_ns + (lead + tail) * 0.1:.3f}n", "write pulse.raw", ".endc"])
    _, folder = context.run("pulse", "single-bit response at the latch inputs", body)
    data = raw.read(folder / "pulse.raw")
    return measure.pulse_cursors(data["time"], data["v(fe_p)"] - data["v(fe_n)"], start_ns * 1e-9 + lead * UI)


DAC_NODESET = ".nodeset " + " ".join(f"v(xh1.{net})=0.74" for net in ("eap", "ean", "ebp", "ebn")) + " v(xh1.nb)=1.55"


def thresholds(context, name, trim_a=32, trim_b=32, h1=0, sign=0):
    """Input thresholds of latches A and B (mV) at a set of codes, from a dc sweep of both in track."""
    body = "\n".join([
        lanedeck.supplies(), "xbias iref 0 vbn vcc vdd 0 bias",
        "vmid vmid 0 {vcc-0.15}", "vin_p fe_p vmid dc 0", "vin_n fe_n vmid dc 0",
        LATCH_LOADS, dacs(trim_a, trim_b, h1, sign), DAC_NODESET,
        ".control", "dc vin_p -0.2 0.2 0.001",
        "let out_a = v(thra_p) - v(thra_n)", "let out_b = v(thrb_p) - v(thrb_n)",
        "meas dc threshold_a when out_a=0", "meas dc threshold_b when out_b=0",
        'echo "threshold_a_v = $&threshold_a"', 'echo "threshold_b_v = $&threshold_b"', ".endc"])
    # SPARSE, and the h1 dac's emitters and cascode bias started near their level: without
    # them the operating point failed every method at slow (code 63) and cold (code 0)
    log, _ = context.run(name, "thresholds of latches a and b", body, klu=False)
    found = _printed(log, ["threshold_a_v", "threshold_b_v"])
    return measure.pair_mv(found["threshold_a_v"], found["threshold_b_v"])


def h1_step(context):
    """Step of the h1 DAC at the latch input and its own threshold at code 0, in mV, from dc
    sweeps of both latches in track at codes 0 and 63 (sign 0) with equal trims."""
    low = thresholds(context, "h1_0", h1=0)
    high = thresholds(context, "h1_63", h1=measure.H1_CODES)
    return measure.h1_step(low, high)


def h1_sweep(context):
    """Step, threshold at code 0 and full scale of the h1 DAC for each sign, in mV."""
    runs = {(sign, code): thresholds(context, f"h1_s{sign}_{code}", h1=code, sign=sign)
            for sign in (0, 1) for code in (0, measure.H1_CODES)}
    return measure.h1_table(runs)


def h1_code(h1_mv, step_mv):
    """h1 code and sign nearest to the channel's first post-cursor. After trim a latch sits at
    sign times code times step, so the DAC's own threshold at code 0 is not taken off."""
    h1_mv, step_mv = float(h1_mv), float(step_mv)
    if not math.isfinite(h1_mv) or not math.isfinite(step_mv):
        raise ValueError("the cursor and the h1 step must be finite")
    if step_mv <= 0:
        raise ValueError("the h1 step must be positive")
    code = int(min(measure.H1_CODES, round(abs(h1_mv) / step_mv)))
    return code, int(h1_mv < 0 and code > 0)


def _code_sources(name, code, width):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if level else 0}"
                     for bit, level in enumerate(lanedeck.bits_of(code, width, name)))


class PathFault(spice.SimulationError):
    def __init__(self, message, error=float("inf")):
        super().__init__(message)
        self.error = error


PERIOD_TOLERANCE = 0.02

# At slow with Q selected the first dc iteration gives NaN in an npn13G2 and every dc
# method fails after it. Such a run starts again from a transient operating point, whose
# devices start cold, so it runs longer before the path is read.
TRANSIENT_OP = "optran 0 0 0 2p 4n 0"
TRANSIENT_OP_STOP_NS = 6.0

# A noiseless run holds the ring at its balanced point for ever, so it starts from its
# loads set apart by .ic. After a dc operating point .ic holds them through it, and a stage
# held off balance latches the other, whose devices then start at a latched temperature:
# with only the first pair set apart the ring read 9.9877 GHz over 2 to 4 ns against
# 9.9922 GHz with all four loads at the balance of the same bench (band 70, tt, runs
# ic-2 and ic-3). Block runs therefore set all four at their balanced level and the first
# pair 1 mV apart.
RING_IMBALANCE_V = 1e-3


def ring_balance(context, control_v=0.0):
    """The level of the ring's loads at its balanced operating point, from the retiming
    path's bench at a control voltage (the band does not move it)."""
    cache = context.__dict__.setdefault("ring_balance", {})
    if control_v not in cache:
        body = "\n".join([lanedeck.supplies(), _retiming_path(control_v), _code_sources("band", 0, 7),
                          _code_sources("quad", 0, 2), _code_sources("delay", 0, 5), ".control", "op",
                          'echo "balance_v = $&v(xring.a_p)"', ".endc"])
        log, _ = context.run(f"balance_{control_v * 1e3:+.0f}mv", "ring at its balanced point", body)
        cache[control_v] = _printed(log, ["balance_v"])["balance_v"]
    return cache[control_v]


def ring_start(level, ring="xring", imbalance=RING_IMBALANCE_V):
    """.ic of the ring's loads at a level, the first pair set apart by imbalance."""
    values = {"a_p": level + imbalance / 2, "a_n": level - imbalance / 2, "b_p": level, "b_n": level}
    return ".ic " + " ".join(f"v({ring}.{net})={value:.6g}" for net, value in values.items())


# rt loaded as in lane_core: four clock buffers, the latches behind two of them
RETIMING_LOADS = """
xbuf rt_p rt_n clk_p clk_n vbn vcc 0 clock_buffer
xbuf_b rt_p rt_n ckb_p ckb_n vbn vcc 0 clock_buffer
xbuf_f rt_p rt_n ckf_p ckf_n vbn vcc 0 clock_buffer
xbuf_div rt_p rt_n ckd_p ckd_n vbn vcc 0 clock_buffer
xload d_p d_n clk_p clk_n thr_p thr_n latch_p latch_n vbn vcc 0 dfe_latch
xload_b d_p d_n ckb_p ckb_n thrb_p thrb_n latchb_p latchb_n vbn vcc 0 dfe_latch
vd_p d_p 0 {vcc-0.15}
vd_n d_n 0 {vcc-0.15}
cw_clk_p clk_p 0 5f
cw_clk_n clk_n 0 5f
cw_ckb_p ckb_p 0 5f
cw_ckb_n ckb_n 0 5f
cw_ckf_p ckf_p 0 15f
cw_ckf_n ckf_n 0 15f
cw_ckd_p ckd_p 0 10f
cw_ckd_n ckd_n 0 10f
cw_rt_p rt_p 0 25f
cw_rt_n rt_n 0 25f
"""


def _retiming_path(control_v):
    """Ring, level shifter and retiming path with their wire loads."""
    return "\n".join([
        "xbias iref 0 vbn vcc vdd 0 bias",
        f"vctl_p ctl_p 0 {{vdd/2{control_v / 2:+.6g}}}",
        f"vctl_n ctl_n 0 {{vdd/2{-control_v / 2:+.6g}}}",
        "xring ctl_p ctl_n band0 band1 band2 band3 band4 band5 band6 i_p i_n q_p q_n vbn vcc vdd 0 ring_vco",
        "xshift i_p i_n lo_p lo_n vbn vcc vdd 0 vco_level_shift",
        "xquad i_p i_n q_p q_n quad0 quad1 sel_p sel_n vbn vcc vdd 0 quadrant_select",
        "xdelay sel_p sel_n delay0 delay1 delay2 delay3 delay4 rt_p rt_n vbn vcc vdd 0 delay_line",
        "cw_i_p i_p 0 20f", "cw_i_n i_n 0 20f", "cw_q_p q_p 0 15f", "cw_q_n q_n 0 15f",
        "cw_lo_p lo_p 0 10f", "cw_lo_n lo_n 0 10f", RETIMING_LOADS])


def interval_error(edges, ring, start, stop):
    """Largest relative deviation of the intervals between the latch clock's rising edges
    from the ring's interval at the same time, from start to stop. A gap at either end of
    the window counts once it is longer than the ring's interval there, so a clock that
    starts late or stops early shows its gap."""
    edges, ring = np.asarray(edges, float), np.asarray(ring, float)
    for name, times in (("edges", edges), ("ring edges", ring)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} must be finite rising times in order")
    ring = ring[(ring >= start) & (ring <= stop)]
    if len(ring) < 3 or not stop - start > 2 * np.max(np.diff(ring)):
        raise ValueError("the ring must give three edges or more in a window longer than two of its periods")
    # the ring's local interval, not its mean, because low bands at slow still drift here
    middles, periods = (ring[1:] + ring[:-1]) / 2, np.diff(ring)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        return float("inf")
    errors = np.abs(np.diff(edges) / np.interp((edges[1:] + edges[:-1]) / 2, middles, periods) - 1)
    ends = np.array([edges[0] - start, stop - edges[-1]]) / np.interp([start, stop], middles, periods) - 1
    return float(max(errors.max(), ends.max(), 0.0))


def worst_path(errors):
    """The (quadrant, delay) pair whose interval error is largest, and that error."""
    if not errors:
        raise ValueError("no paths to compare")
    pair = max(errors, key=lambda key: errors[key])
    return pair, errors[pair]


def path_figures(time, ring, clock, start, check_start):
    """The ring's mean period after start, the lag of the latch clock's rising crossings
    behind the ring's modulo that period, the latch clock's interval error after
    check_start and its rising crossings there, from the differential ring and latch clock
    waveforms."""
    ring = waves.crossings(time, ring, 0.0, "rise")
    clock = waves.crossings(time, clock, 0.0, "rise")
    ring, clock = ring[ring > start], clock[clock > check_start]
    if len(ring) < 5:
        raise spice.SimulationError(f"the ring gives {len(ring)} rising crossings after {start * 1e9:.2f} ns")
    period = float(np.mean(np.diff(ring)))
    error = interval_error(clock, ring, check_start, time[-1])
    lag = waves.phase_error(clock, ring[0], period) % period if len(clock) else float("nan")
    return period, lag, error, clock


def clock_run(context, name, band, quadrant=0, delay=0, stop_ns=3.0, control_v=0.0, check=True, start=False):
    """The ring at a band and a differential control voltage about mid-scale, through the
    retiming path. Returns the ring's frequency, the delay from the rising I crossing to the
    latch clock's rising crossing, and the latch clock's interval error. With check, a latch
    clock whose period is not the ring's raises PathFault. The band and gain runs read the
    ring alone and leave the check to the path table: in their 4 ns a ring far from its
    band's rate at slow still drifts by several percent. With start the ring is started as in
    the lane."""
    parts = [lanedeck.supplies(), _retiming_path(control_v), _code_sources("band", band, 7),
             _code_sources("quad", quadrant, 2), _code_sources("delay", delay, 5),
             ring_start(ring_balance(context, control_v)) if start else "", ".control"]
    steps = ["save v(i_p) v(i_n) v(clk_p) v(clk_n)", f"tran 3p {stop_ns}n", "write clock.raw", ".endc"]
    try:
        _, folder = context.run(name, "ring and retiming path", "\n".join(parts + steps))
    except spice.SimulationError as failure:
        if "operating point could not be simulated" not in str(failure):
            raise
        stop_ns = max(stop_ns, TRANSIENT_OP_STOP_NS)
        steps[1] = f"tran 3p {stop_ns}n"
        _, folder = context.run(f"{name}_transient_op", "ring and retiming path", "\n".join(parts + [TRANSIENT_OP] + steps))
        context.transient_ops.append(name)
    data = raw.read(folder / "clock.raw")
    try:
        # the latch clock is checked over the last 3/8 of the run, after the path's own start
        period, lag, error, edges = path_figures(data["time"], data["v(i_p)"] - data["v(i_n)"],
                                                 data["v(clk_p)"] - data["v(clk_n)"], stop_ns * 0.5e-9,
                                                 stop_ns * 0.625e-9)
    except spice.SimulationError as failure:
        raise spice.SimulationError(f"band {band}: {failure}") from None
    if check and error > PERIOD_TOLERANCE:
        intervals = ", ".join(f"{value * 1e12:.1f}" for value in np.diff(edges)[:4]) or "none"
        raise PathFault(f"the latch clock's period is not the ring's {period * 1e12:.2f} ps at band {band}, "
                        f"quadrant {quadrant}, delay code {delay} ({len(edges)} rising edges, intervals {intervals} ps)", error)
    return 1 / period, lag, error


# Band and gain runs start the ring as the lane does and read it over the second half of
# a 4 ns run. In 2 ns runs that left the ring to start by itself, at slow it was still
# starting at 1.3 ns (97.2 ps, then 102.9 ps at band 112), so the search read 10 GHz at a
# band that runs at 9.71 GHz in the lane (run band3-1); at tt band 70 read 9.9977 GHz over
# 1.5 to 3 ns of such a run and settled at 9.9927 GHz from 3.5 ns, or from 2.5 ns when
# kicked (run dclong-1).
RING_STOP_NS = 4.0


def band_frequency(context, band):
    """The ring's settled frequency at a band and mid-scale control."""
    return clock_run(context, f"band{band}", band, stop_ns=RING_STOP_NS, check=False, start=True)[0]


def band_search(context, target=10e9):
    """Binary search of the band for the target at mid-scale control, then the nearer of the two
    bracketing bands. Returns the band, its frequency and every band measured."""
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = band_frequency(context, band)
        return measured[band]

    band = 0
    for bit in range(6, -1, -1):
        trial = band | 1 << bit
        if frequency(trial) <= target:
            band = trial
    if frequency(band) > target:
        raise spice.SimulationError(f"the lowest band runs at {frequency(band) / 1e9:.3f} GHz, above the target")
    if band < 127 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band, frequency(band), measured


def ring_gain(context, band, step_v=0.1):
    """The ring's gain in Hz/V at a band, from control voltages step_v either side of mid-scale."""
    high = clock_run(context, f"gain_b{band}_up", band, stop_ns=RING_STOP_NS, control_v=step_v, check=False, start=True)[0]
    low = clock_run(context, f"gain_b{band}_down", band, stop_ns=RING_STOP_NS, control_v=-step_v, check=False, start=True)[0]
    gain = (high - low) / (2 * step_v)
    if not gain > 0:
        raise spice.SimulationError(f"the ring runs at {low / 1e9:.4f} GHz below and {high / 1e9:.4f} GHz above mid-scale")
    return gain


def path_runs(context, band, delays=range(32), mapper=map):
    """Every quadrant at each delay code given: {(quadrant, delay): (delay in ps modulo the
    ring period, interval error)}, or the PathFault of a path that fails."""
    pairs = [(quadrant, delay) for quadrant in range(4) for delay in delays]

    def one(pair):
        quadrant, delay = pair
        try:
            _, lag, error = clock_run(context, f"path_q{quadrant}_d{delay}", band, quadrant, delay)
        except PathFault as fault:
            return fault
        return lag * 1e12, error
    return dict(zip(pairs, mapper(one, pairs)))


def path_table(context, band, delays=range(32), mapper=map):
    """Delay from the ring's I crossing to the latch clock, in ps modulo the ring period, for
    every quadrant at each of the delay codes given. Any path whose latch clock does not run
    at the ring's period fails the table. mapper runs the clock runs (map, or a pool's map)."""
    runs = path_runs(context, band, delays, mapper)
    faults = [result for result in runs.values() if isinstance(result, PathFault)]
    if faults:
        errors = {pair: result.error if isinstance(result, PathFault) else result[1] for pair, result in runs.items()}
        (quadrant, delay), error = worst_path(errors)
        raise PathFault(f"{len(faults)} of {len(runs)} retiming paths fail, the worst at quadrant {quadrant}, "
                        f"delay code {delay} ({error:.0%} off the ring's period): {'; '.join(map(str, faults))}", error)
    return {pair: lag for pair, (lag, _) in runs.items()}


def path_summary(band, runs, period_ps):
    """Lines of a path sweep: every path, then for each quadrant how many codes run at the
    ring's period, the delay at its lowest and highest code, its largest step between
    adjacent codes and its worst interval error. Delays are unwrapped along the codes."""
    if not runs or not period_ps > 0:
        raise ValueError("a summary needs paths and a positive ring period")
    lines = [f"band {band}", "quadrant code delay_ps interval_error"]
    for (quadrant, delay), result in sorted(runs.items()):
        if isinstance(result, PathFault):
            lines.append(f"{quadrant} {delay} fails: {result}")
        else:
            lines.append(f"{quadrant} {delay} {result[0]:.2f} {result[1]:.4f}")
    lines.append("quadrant passing lowest_ps highest_ps step_max_ps error_max")
    for quadrant in sorted({pair[0] for pair in runs}):
        own = {delay: result for (number, delay), result in runs.items() if number == quadrant}
        good = {delay: result[0] for delay, result in own.items() if not isinstance(result, PathFault)}
        errors = {(quadrant, delay): result.error if isinstance(result, PathFault) else result[1]
                  for delay, result in own.items()}
        worst = worst_path(errors)[1]
        if len(good) < 2:
            lines.append(f"{quadrant} {len(good)}/{len(own)} - - - {worst:.4f}")
            continue
        delays = np.unwrap([good[code] for code in sorted(good)], period=period_ps)
        lines.append(f"{quadrant} {len(good)}/{len(own)} {delays[0]:.2f} {delays[-1]:.2f} "
                     f"{np.diff(delays).max():.2f} {worst:.4f}")
    return "\n".join(lines)


CARRY_STEPS = (31, 63, 95)


def band_span(context, measured):
    """Span of the bands (highest over lowest frequency) and the largest step among the carry
    steps k to k + 1 of CARRY_STEPS, where a binary bank steps the most."""
    for band in (0, 127, *CARRY_STEPS, *(band + 1 for band in CARRY_STEPS)):
        if band not in measured:
            measured[band] = band_frequency(context, band)
    return measure.band_figures(measured, CARRY_STEPS)


VI_IMPEDANCE = """
* filter impedance: v/i enabled at zero input, a differential ac current into the filter,
* its dc voltage held at zero through an inductor that is open at the frequencies read
xvi_ac ac_in ac_in vi_on gain0 gain1 0 0 ac_p ac_n vbn vdd 0 vi_stage
xfilter_ac ac_p ac_n preset_low vdd 0 loop_filter
Vac_in ac_in 0 {cm_in}
Vvi_on vi_on 0 {vdd}
Cw_ac_p ac_p 0 10f
Cw_ac_n ac_n 0 10f
Vac_hold ac_p ac_hold 0
Lac_hold ac_hold ac_n 1k
Iac_p 0 ac_p dc 0 ac 0.5
Iac_n ac_n 0 dc 0 ac 0.5
"""

VI_GAINS = """
.control
foreach code 0 1 2 3
  alterparam code = $code
  reset
  dc Vin_p 0.59 0.61 0.0005
  let gm = deriv(i(vf))
  meas dc gm_at_zero find gm at=0.6
  let gm_us = gm_at_zero * 1e6
  echo gm_code{$code}_us = $&gm_us
end
alterparam en = 0
alterparam up = 1
reset
op
let full_scale_ua = i(vf) * 1e6
echo full_scale_ua = $&full_scale_ua
alterparam en = 1
alterparam up = 0
reset
ac dec 1 1e6 1e8
let z = v(ac_p) - v(ac_n)
let y = 1 / z
let y_low_real = real(y[0])
let y_low_imag = imag(y[0])
let y_high_real = real(y[2])
let y_high_imag = imag(y[2])
echo y_low_real = $&y_low_real
echo y_low_imag = $&y_low_imag
echo y_high_real = $&y_high_real
echo y_high_imag = $&y_high_imag
.endc
"""


def vi_gains(context):
    """V/I transconductance at each gain code and full scale, and one filter half's R, C1 and
    C2 (the V/I's output and wiring included), from a short run of the V/I bench's circuit."""
    circuit = _bench("benches/vi_stage.sp").split("\n.control")[0]
    log, _ = context.run("vi_gains", "v/i gains and filter", circuit + VI_IMPEDANCE + VI_GAINS)
    names = [f"gm_code{code}_us" for code in range(4)] + ["full_scale_ua"]
    printed = _printed(log, names + ["y_low_real", "y_low_imag", "y_high_real", "y_high_imag"])
    resistance, c1, c2 = loop.filter_elements((1e6, complex(printed["y_low_real"], printed["y_low_imag"])),
                                              (1e8, complex(printed["y_high_real"], printed["y_high_imag"])))
    figures = {name: printed[name] for name in names}
    if not all(figures[name] > 0 for name in names):
        raise spice.SimulationError(f"the v/i run printed {figures}")
    return figures | {"filter_r_ohm": resistance, "filter_c1_f": c1, "filter_c2_f": c2}


# frequencies (MHz) at which the loop path's phase is read
PATH_MHZ = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)

LOOP_PATH = """
* the detector's output node and the v/i in the lane's order: a differential ac current into
* the detector's outputs stands for its pair, the v/i drives the filter with its difference
* held at zero, and the phase of the current through that hold is read against 1 MHz
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd power_down 0 0
xbias iref power_down vbn vcc vdd 0 bias
* the ring's I phase at its mean level, the data input static
Vclk clk 0 {vcc-0.15}
xshift clk clk lo_p lo_n vbn vcc vdd 0 vco_level_shift
Cw_lo_p lo_p 0 10f
Cw_lo_n lo_n 0 10f
Vd_p d_p 0 {vdd}
Vd_n d_n 0 0
xpd d_p d_n lo_p lo_n pdo_p pdo_n vbn vdd 0 phase_detector
Iac_p 0 pdo_p dc 0 ac 0.5
Iac_n pdo_n 0 dc 0 ac 0.5
.param code=3
Vgain0 gain0 0 {(code-2*floor(code/2))*vdd}
Vgain1 gain1 0 {floor(code/2)*vdd}
Venable enable 0 {vdd}
Vpreset preset 0 0
xvi pdo_p pdo_n enable gain0 gain1 0 0 lf_p lf_n vbn vdd 0 vi_stage
xfilter lf_p lf_n preset vdd 0 loop_filter
Cw_lf_p lf_p 0 10f
Cw_lf_n lf_n 0 10f
Vf lf_p lf_n 0
.control
foreach code 3 2 1 0
  alterparam code = $code
  reset
  ac dec 20 1e6 2e9
  let phase = 180 / pi * cph(i(vf))
""" + "".join(f"  meas ac at_{mhz} find phase at={mhz}e6\n  echo path_code{{$code}}_{mhz}mhz = $&at_{mhz}\n"
              for mhz in PATH_MHZ) + """end
.endc
"""


def loop_path(context):
    """Phase tables (Hz, degrees against 1 MHz) of the detector's output node and the V/I at
    each gain code, from an ac run of the two cells with the filter: path_phase_code{N}."""
    log, _ = context.run("loop_path", "detector output and v/i phase", LOOP_PATH, klu=False)
    tables = {}
    for code in range(4):
        printed = _printed(log, [f"path_code{code}_{mhz}mhz" for mhz in PATH_MHZ])
        tables[f"path_phase_code{code}"] = phase_table(PATH_MHZ, [printed[f"path_code{code}_{mhz}mhz"]
                                                                  for mhz in PATH_MHZ])
    return tables


def phase_table(frequencies_mhz, phases_deg):
    """(Hz, degrees) pairs of a phase read at rising frequencies, unwrapped and taken against
    the first, so the table starts at zero whatever the sign of the path."""
    if len(frequencies_mhz) != len(phases_deg) or len(phases_deg) < 2:
        raise spice.SimulationError("a phase table needs one phase at each of at least two frequencies")
    if not all(math.isfinite(phase) for phase in phases_deg):
        raise spice.SimulationError(f"the path's phases are not all finite: {phases_deg}")
    table, previous = [], phases_deg[0]
    for mhz, phase in zip(frequencies_mhz, phases_deg):
        phase -= 360 * round((phase - previous) / 360)
        table.append((mhz * 1e6, phase - phases_deg[0]))
        previous = phase
    return table
