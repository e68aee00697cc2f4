"""Short block runs that set the lane's codes at a corner before the whole lane runs."""
import numpy as np

from rxlane import lanedeck, raw, spice, waves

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


def bias_voltage(context):
    """vbn at the corner, for runs that start from zero."""
    body = "\n".join([lanedeck.supplies(), "xbias iref 0 vbn vcc vdd 0 bias",
                      "xunit unit vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2", "vunit unit 0 0.5",
                      ".control", "op", 'echo "vbn_v = $&v(vbn)"', 'echo "unit_a = $&i(vunit)"', ".endc"])
    log, _ = context.run("bias", "bias voltage", body)
    return _printed(log, ["vbn_v"])["vbn_v"]


def ring_band(context):
    """Every band at mid-scale control, the band for 10 GHz, span and steps (benches/ring.sp)."""
    log, _ = context.run("ring", "ring band table", _bench("benches/ring.sp"))
    figures = _printed(log, ["band_span", "band_step_max_pct", "band_step_min_pct", "band_chosen",
                             "band_residual_pct", "kvco_ghz_per_v", "f_low_ghz", "f_high_ghz"])
    figures["band_chosen"] = int(round(figures["band_chosen"]))
    return figures


def trims(context):
    """Offset trim codes of latches A and B, searched through the mux and decision flip-flop."""
    log, _ = context.run("trim", "latch trim search", _bench("benches/latch.sp"))
    figures = _printed(log, ["code_a", "code_b", "residual_offset_mv"])
    return int(round(figures["code_a"])), int(round(figures["code_b"])), figures["residual_offset_mv"]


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


def dacs(trim_a=32, trim_b=32, h1=0):
    """Trim and h1 DACs on the latch loads, with their codes as sources."""
    lines = []
    for name, code, width in (("ta", trim_a, 6), ("tb", trim_b, 6), ("h", h1, 6)):
        for bit, level in enumerate(lanedeck.bits_of(code, width, name)):
            lines.append(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if level else 0}")
    lines += ["xtrim_a ta0 ta1 ta2 ta3 ta4 ta5 thra_p thra_n vbn vcc vdd 0 trim_dac",
              "xtrim_b tb0 tb1 tb2 tb3 tb4 tb5 thrb_p thrb_n vbn vcc vdd 0 trim_dac",
              "xh1 h0 h1 h2 h3 h4 h5 thra_p thra_n thrb_p thrb_n vbn vcc vdd 0 h1_dac"]
    return "\n".join(lines)


def pulse(context, lead=40, tail=30):
    """Single-bit response at the latch inputs, on the +-A scale of NRZ.

    A one between long runs of zeros is sent through transmitter, channel, pads,
    termination and CTLE loaded by the latches and the detector's converter. The
    response less the all-zero level, halved, gives each cursor for +-A signalling.
    """
    bits = [0] * lead + [1] + [0] * tail
    start_ns = 0.5
    body = "\n".join([
        ".include spice/channel.sp", ".include spice/transmitter.sp", lanedeck.supplies(),
        lanedeck.transmitter(bits, start_ns), FRONT_END, LATCH_LOADS, dacs(),
        ".control", "save v(fe_p) v(fe_n)", f"tran 1p {start_ns + (lead + tail) * 0.1:.3f}n", "write pulse.raw", ".endc"])
    _, folder = context.run("pulse", "single-bit response at the latch inputs", body)
    data = raw.read(folder / "pulse.raw")
    time, wave = data["time"], data["v(fe_p)"] - data["v(fe_n)"]
    bit_time = (start_ns * 1e-9) + lead * UI
    base = waves.sample(time, wave, [bit_time - 5 * UI])[0]
    window = (time > bit_time) & (time < bit_time + 30 * UI)
    peak = time[window][np.argmax(wave[window])]
    cursors = (waves.sample(time, wave, peak + UI * np.arange(-1, 6)) - base) / 2
    return {"main_mv": cursors[1] * 1e3, "pre_mv": cursors[0] * 1e3, "h1_mv": cursors[2] * 1e3,
            "post_mv": cursors[3:] * 1e3, "main_delay_ps": (peak - bit_time) * 1e12}


def h1_step(context):
    """Step of the h1 DAC at the latch input and its zero, in mV, from dc sweeps of latch A in track."""
    threshold = {}
    for code in (0, 63):
        body = "\n".join([
            lanedeck.supplies(), "xbias iref 0 vbn vcc vdd 0 bias",
            "vmid vmid 0 {vcc-0.15}", "vin_p fe_p vmid dc 0", "vin_n fe_n vmid dc 0",
            LATCH_LOADS, dacs(h1=code),
            ".control", "dc vin_p -0.2 0.2 0.002", "let out = v(thra_p) - v(thra_n)",
            "meas dc threshold when out=0", 'echo "threshold_v = $&threshold"', ".endc"])
        log, _ = context.run(f"h1_{code}", "h1 threshold of latch a", body)
        threshold[code] = _printed(log, ["threshold_v"])["threshold_v"]
    step = (threshold[63] - threshold[0]) / 63
    if not step > 0:
        raise spice.SimulationError(f"h1 codes 0 and 63 give thresholds {threshold[0]:.4g} and {threshold[63]:.4g} V")
    return step * 1e3, threshold[0] * 1e3


def h1_code(h1_mv, step_mv, offset_mv=0.0):
    """The h1 code nearest to the channel's first post-cursor."""
    if step_mv <= 0:
        raise ValueError("the h1 step must be positive")
    return int(min(63, max(0, round((h1_mv - offset_mv) / step_mv))))


def codes_line(figures):
    return ", ".join(f"{name}={value}" for name, value in figures.items())



RING = """
xbias iref 0 vbn vcc vdd 0 bias
vctl_p ctl_p 0 {{vdd/2{up}}}
vctl_n ctl_n 0 {{vdd/2{down}}}
xring ctl_p ctl_n band0 band1 band2 band3 band4 band5 band6 i_p i_n q_p q_n vbn vcc vdd 0 ring_vco
xshift i_p i_n lo_p lo_n vbn vcc vdd 0 vco_level_shift
xquad i_p i_n q_p q_n quad0 quad1 sel_p sel_n vbn vcc vdd 0 quadrant_select
xdelay sel_p sel_n delay0 delay1 delay2 delay3 delay4 rt_p rt_n vbn vcc vdd 0 delay_line
xbuf rt_p rt_n clk_p clk_n vbn vcc 0 clock_buffer
xload d_p d_n clk_p clk_n thr_p thr_n q_p q_n vbn vcc 0 dfe_latch
vd_p d_p 0 {{vcc-0.15}}
vd_n d_n 0 {{vcc-0.15}}
cw_i_p i_p 0 20f
cw_i_n i_n 0 20f
cw_q_p q_p 0 15f
cw_q_n q_n 0 15f
cw_rt_p rt_p 0 25f
cw_rt_n rt_n 0 25f
"""


def _code_sources(name, code, width):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if level else 0}"
                     for bit, level in enumerate(lanedeck.bits_of(code, width, name)))


class DeadPath(spice.SimulationError):
    pass


def clock_run(context, name, band, quadrant=0, delay=0, stop_ns=3.0, control_v=0.0):
    """The ring at a band and a differential control voltage about mid-scale, through the
    retiming path: returns the ring's frequency and the delay from the rising I crossing to
    the latch clock's rising crossing."""
    body = "\n".join([lanedeck.supplies(), RING.format(up=f"{control_v / 2:+.6g}", down=f"{-control_v / 2:+.6g}"), _code_sources("band", band, 7),
                      _code_sources("quad", quadrant, 2), _code_sources("delay", delay, 5),
                      ".control", "save v(i_p) v(i_n) v(clk_p) v(clk_n)", f"tran 1p {stop_ns}n", "write clock.raw", ".endc"])
    _, folder = context.run(name, "ring and retiming path", body)
    data = raw.read(folder / "clock.raw")
    time = data["time"]
    ring = waves.crossings(time, data["v(i_p)"] - data["v(i_n)"], 0.0, "rise")
    clock = waves.crossings(time, data["v(clk_p)"] - data["v(clk_n)"], 0.0, "rise")
    ring, clock = ring[ring > stop_ns * 0.5e-9], clock[clock > stop_ns * 0.5e-9]
    if len(ring) < 5:
        raise spice.SimulationError(f"the ring does not run at band {band}")
    if len(clock) < 5:
        raise DeadPath(f"the latch clock does not toggle at quadrant {quadrant}, delay code {delay}")
    period = float(np.mean(np.diff(ring)))
    return 1 / period, waves.phase_error(clock, ring[0], period) % period


def band_search(context, target=10e9):
    """Binary search of the band for the target at mid-scale control, then the nearer of the two
    bracketing bands. Returns the band, its frequency and every band measured."""
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = clock_run(context, f"band{band}", band, stop_ns=2.0)[0]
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
    high = clock_run(context, f"gain_b{band}_up", band, stop_ns=2.0, control_v=step_v)[0]
    low = clock_run(context, f"gain_b{band}_down", band, stop_ns=2.0, control_v=-step_v)[0]
    gain = (high - low) / (2 * step_v)
    if not gain > 0:
        raise spice.SimulationError(f"the ring runs at {low / 1e9:.4f} GHz below and {high / 1e9:.4f} GHz above mid-scale")
    return gain


def path_table(context, band, delays=(0, 10, 20, 31), mapper=map):
    """Delay from the ring's I crossing to the latch clock, in ps modulo the ring period, for
    every quadrant at each of the delay codes given. Pairs whose clock does not toggle are
    left out and listed apart. mapper runs the clock runs (map, or a pool's map)."""
    pairs = [(quadrant, delay) for quadrant in range(4) for delay in delays]

    def delay_of(pair):
        quadrant, delay = pair
        try:
            return clock_run(context, f"path_q{quadrant}_d{delay}", band, quadrant, delay)[1] * 1e12
        except DeadPath:
            return None
    table, dead = {}, []
    for pair, value in zip(pairs, mapper(delay_of, pairs)):
        if value is None:
            dead.append(pair)
        else:
            table[pair] = value
    if not table:
        raise spice.SimulationError("the latch clock toggles at no quadrant and delay code")
    return table, dead


CARRY_STEPS = (31, 63, 95)


def band_span(context, measured):
    """Span of the bands (highest over lowest frequency) and the largest step among the carry
    steps k to k + 1 of CARRY_STEPS, where a binary bank steps the most."""
    for band in (0, 127, *CARRY_STEPS, *(band + 1 for band in CARRY_STEPS)):
        if band not in measured:
            measured[band] = clock_run(context, f"band{band}", band, stop_ns=2.0)[0]
    steps = [100 * (measured[band + 1] / measured[band] - 1) for band in CARRY_STEPS]
    return {"band_span": measured[127] / measured[0], "band_carry_step_max_pct": max(steps),
            "band_carry_step_min_pct": min(steps), "band_low_ghz": measured[0] / 1e9, "band_high_ghz": measured[127] / 1e9}
