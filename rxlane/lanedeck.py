"""Testbench text around the lane: supplies, logic codes, transmitter, channel and loads."""
import math
import os

from rxlane import netlist, prbs, spice

UI_PS = 100.0
CODES = ([f"trim_a{bit}" for bit in range(6)] + [f"trim_b{bit}" for bit in range(6)]
         + [f"h1_{bit}" for bit in range(6)] + ["h1_sign"] + [f"band{bit}" for bit in range(7)]
         + ["vi_enable", "vi_gain0", "vi_gain1", "pump_up", "pump_down", "preset", "quad0", "quad1"]
         + [f"delay{bit}" for bit in range(5)])
CONTROLS = ["pd", "cal_zero", "cal_a", "cal_b"]

# channels that a lane run can take from LANE_CHANNEL: the bench channel, or a case whose
# subcircuit is built from the bench channel's sections
CHANNELS = {"bench": ("channel", ()), "short": ("channel_short", ("tests/cases/channel_short.sp",))}
BUS = [f"bus{bit}" for bit in range(32)]
PORTS = (["rx_p", "rx_n", "iref", "pd", "cal_zero", "cal_a", "cal_b"] + CODES + BUS
         + ["clk4", "gray0", "gray1", "vcc", "vdd", "0"])


def bits_of(value, width, name):
    if not isinstance(value, int) or not 0 <= value < 1 << width:
        raise ValueError(f"{name} must be an integer code of {width} bits, not {value!r}")
    return [(value >> bit) & 1 for bit in range(width)]


def code_levels(trim_a, trim_b, h1, band, quadrant, delay, vi_gain=0, vi_enable=1, preset=0,
                pd=0, cal_zero=0, cal_a=0, cal_b=0, pump_up=0, pump_down=0, h1_sign=0):
    """{port: 0 or 1} for every logic input of the lane."""
    levels = {}
    for name, value, width in (("trim_a", trim_a, 6), ("trim_b", trim_b, 6), ("h1_", h1, 6), ("band", band, 7),
                               ("quad", quadrant, 2), ("delay", delay, 5), ("vi_gain", vi_gain, 2)):
        for bit, level in enumerate(bits_of(value, width, name.rstrip("_"))):
            levels[f"{name}{bit}"] = level
    for name, value in (("h1_sign", h1_sign), ("vi_enable", vi_enable), ("pump_up", pump_up), ("pump_down", pump_down),
                        ("preset", preset), ("pd", pd), ("cal_zero", cal_zero),
                        ("cal_a", cal_a), ("cal_b", cal_b)):
        levels[name] = bits_of(value, 1, name)[0]
    return levels


def supplies():
    """Bench supplies with a little board resistance, decoupled at the lane's pins."""
    return "\n".join([
        "vvcc vcc_board 0 {vcc}",
        "rvcc vcc_board vcc 0.05",
        "cvcc vcc 0 2n",
        "vvdd vdd_board 0 {vdd}",
        "rvdd vdd_board vdd 0.05",
        "cvdd vdd 0 2n",
        "iiref vdd iref 50u",
    ])


def logic(levels):
    """The logic's register outputs, as sources at vdd or ground (or a source's own text)."""
    missing = [name for name in CODES + CONTROLS if name not in levels]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    def source(level):
        if isinstance(level, str):
            return level
        return "{vdd}" if level else "0"
    return "\n".join(f"vlogic_{name} {name} 0 {source(levels[name])}" for name in CODES + CONTROLS)


def channel_name():
    """The channel of this run, from LANE_CHANNEL (the bench channel when unset)."""
    name = os.environ.get("LANE_CHANNEL") or "bench"
    if name not in CHANNELS:
        raise spice.SimulationError(f"LANE_CHANNEL is {name!r}, not one of {', '.join(CHANNELS)}")
    return name


def channel_includes():
    """.include lines of the bench channel and of the case that the run takes."""
    return "\n".join(f".include {path}" for path in ("spice/channel.sp", *CHANNELS[channel_name()][1]))


def transmitter(bits, start_ns, previous=None):
    """PRBS source, transmitter and channel. The line is DC coupled: the transmitter's common
    mode sits at the termination's centre-tap voltage (0.8 vcc)."""
    positive, negative = prbs.pwl_pair(bits, start_ns, UI_PS, previous=previous)
    return "\n".join([
        "vtx_cm tx_cm 0 {0.8*vcc}",
        f"vtx_p drive_p tx_cm {positive}",
        f"vtx_n drive_n tx_cm {negative}",
        "xtx drive_p drive_n tx_p tx_n 0 transmitter",
        f"xchannel tx_p tx_n rx_p rx_n 0 {CHANNELS[channel_name()][0]}",
    ])


def lane(loads_ff=5.0):
    """The lane with its bus loaded like the logic's input flip-flops."""
    lines = [f"xlane {' '.join(PORTS)} lane"]
    lines += [f"cload_{name} {name} 0 {loads_ff}f" for name in BUS + ["clk4", "gray0", "gray1"]]
    return "\n".join(lines)


def initial(voltages):
    """.ic lines for {node: volts}."""
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted(voltages.items()))


def includes(lane_file="spice/lane.sp"):
    return "\n".join([f".include {lane_file}", channel_includes(), ".include spice/transmitter.sp"])


def deck_nets(text, body):
    """Nets of a deck body's top-level lines and every net below their instances (as
    INSTANCE.NET), the thermal net (DEVICE.t) of each npn13G2 included, and the npn13G2
    devices by name. text holds the subcircuits that the body uses."""
    table = netlist.subcircuits(text)
    nets, devices = set(), []

    def walk(words, prefix):
        plain = [word.lower() for word in words[1:] if "=" not in word]
        name = prefix + words[0].lower()
        if words[0][0].lower() != "x" or not plain:
            return
        model = plain[-1]
        if model == "npn13g2":
            devices.append(name)
            nets.add(f"{name}.t")
        elif model in table:
            for element in table[model][1]:
                walk(element, f"{name}.")

    for line in body.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x":
            nets.update(plain[:-1])
            if plain[-1] in table:
                nets.update(f"{words[0].lower()}.{net}" for net in netlist.internal_nets(text, plain[-1]))
        else:
            nets.update(plain[:2])
        walk(words, "")
    nets.discard("0")
    return nets, devices


def held_start(values, nets):
    """Bench sources switched onto nets through the transient operating point and let go
    at t = 0, so each net starts at its value. Independent sources keep their t = 0 value
    through ngspice's transient operating point, so the switches stay closed there."""
    if not values:
        raise spice.SimulationError("no nets to hold")
    missing = sorted(set(values) - set(nets))
    if missing:
        raise spice.SimulationError(f"no net {', '.join(missing)} in the deck to hold")
    lines = ["vhold hold 0 pwl(0 1 10p 0)", ".model start_hold sw vt=0.5 vh=0 ron=1 roff=1e12"]
    for index, (net, value) in enumerate(sorted(values.items())):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise spice.SimulationError(f"the start of {net} is {value!r}, not a number")
        lines += [f"vstart{index} start{index} 0 {value:.6g}", f"shold{index} start{index} {net} hold 0 start_hold"]
    return "\n".join(lines)
