"""PRBS7 patterns and PWL source text for the bench transmitter.

The bench transmitter is an ideal source per side behind 50 ohm, with 200 fF of pad
at its output (spice/transmitter.sp). To launch 800 mVppd into a 100 ohm
differential load, each side's open-circuit source swings 0.8 Vpp, so the two
sources together swing 1.6 Vppd around the common mode that the bench gives them.

Edge times are 10-90 % times. A PWL ramp is linear, so it is drawn from 0 to 100 %
over edge_ps / 0.8 (31.25 ps for 25 ps edges), centred on the bit boundary.
"""

import operator

import numpy

from rxlane.waveform import MeasureError

PERIOD = 127
LAUNCH_VPPD = 0.8
RAMP_PER_EDGE = 1 / 0.8


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as a list of 0 and 1.

    The 7-bit register starts at `seed` (1 to 127). Each step shifts the register
    left by one and feeds in bit 6 XOR bit 5, and that new bit is the output.
    Any seed gives the same 127-bit cycle, started at another place.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= 127:
        raise MeasureError(f"PRBS7 seed must be an integer from 1 to 127, not {seed!r}")
    if isinstance(count, bool) or not isinstance(count, (int, numpy.integer)) or count < 0:
        raise MeasureError(f"bit count must be a non-negative integer, not {count!r}")
    register = seed
    bits = []
    for _ in range(count):
        new = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | new) & 0x7F
        bits.append(new)
    return bits


def check_bits(bits, name="bits"):
    """Return `bits` as a list of 0 and 1, or raise MeasureError for anything else."""
    try:
        values = list(bits)
    except TypeError:
        raise MeasureError(f"{name} must be a sequence of 0 and 1, not {bits!r}") from None
    checked = []
    for index, bit in enumerate(values):
        try:
            value = int(bit) if isinstance(bit, numpy.bool_) else operator.index(bit)
        except TypeError:
            value = None
        if value not in (0, 1):
            raise MeasureError(f"{name}[{index}] is {bit!r}, not 0 or 1")
        checked.append(value)
    return checked


def pwl(bits, start_ns, ui_ps=100.0, edge_ps=25.0, vhigh=LAUNCH_VPPD / 2, vlow=-LAUNCH_VPPD / 2, vidle=None):
    """Return ngspice PWL text for one side of the transmitter.

    bits      sequence of 0 and 1, the first one starting at start_ns
    start_ns  time of the first bit's leading edge (its 50 % point)
    ui_ps     unit interval (100 ps at 10 Gb/s)
    edge_ps   10-90 % edge time, drawn as a linear ramp of edge_ps / 0.8
    vhigh     source voltage for a 1 (open circuit, behind 50 ohm)
    vlow      source voltage for a 0
    vidle     level held before start_ns, by default the mid level

    The source holds the last bit after the pattern ends. Holding the mid level
    before the start keeps the mean of a balanced pattern unchanged. The text
    can be used as it is, e.g. f"vtx_p drive_p 0 {pwl(bits, 2.0)}".
    """
    bits = check_bits(bits)
    if not bits:
        raise MeasureError("no bits to send")
    ramp = edge_ps * RAMP_PER_EDGE
    if not 0 < ramp < ui_ps:
        raise MeasureError(f"a {edge_ps} ps edge does not fit a {ui_ps} ps unit interval")
    start_ps = start_ns * 1000.0
    if start_ps - ramp / 2 <= 0:
        raise MeasureError(f"start_ns must leave room for the first ramp ({ramp / 2:g} ps)")
    levels = (vlow, vhigh)
    previous = (vhigh + vlow) / 2 if vidle is None else vidle

    points = [(0.0, previous)]
    for index, bit in enumerate(bits):
        level = levels[bit]
        if level != previous:
            boundary = start_ps + index * ui_ps
            points.append((boundary - ramp / 2, previous))
            points.append((boundary + ramp / 2, level))
            previous = level

    words = [f"{time:.4f}p {value:.6g}" for time, value in points]
    lines = [" ".join(words[index:index + 8]) for index in range(0, len(words), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def pwl_pair(bits, start_ns, ui_ps=100.0, edge_ps=25.0, launch_vppd=LAUNCH_VPPD, common_v=0.0, previous=None):
    """Return (p, n) PWL texts that launch `launch_vppd` into a matched 100 ohm load.

    Each side swings common_v +- launch_vppd / 2 open circuit, and the n side is the
    complement of the p side. With `previous` (0 or 1) the sources hold that bit's level
    before start_ns instead of the mid level, to continue a pattern sent by an earlier run.
    """
    half = launch_vppd / 2
    idle_p = idle_n = None
    if previous is not None:
        idle_p = common_v + (half if check_bits([previous])[0] else -half)
        idle_n = 2 * common_v - idle_p
    positive = pwl(bits, start_ns, ui_ps, edge_ps, common_v + half, common_v - half, idle_p)
    negative = pwl(bits, start_ns, ui_ps, edge_ps, common_v - half, common_v + half, idle_n)
    return positive, negative
