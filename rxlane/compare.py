"""Bit error count of a received stream against the sent PRBS7."""
from dataclasses import dataclass

from rxlane import prbs
from rxlane.waveform import MeasureError

MINIMUM_BITS = 127


@dataclass(frozen=True)
class Comparison:
    errors: int
    compared: int
    offset: int
    error_positions: tuple


def align(received, sent, minimum_bits=MINIMUM_BITS):
    """Find where `received` sits in `sent` and count the bits that differ there.

    Every offset of received inside sent is tried and the one with the fewest errors
    is kept (the first on a tie). The polarity is fixed, so an inverted stream shows
    up as errors (at least 63 in 127 bits of PRBS7). Raises MeasureError for fewer than
    minimum_bits received bits, a sent stream shorter than the received one, or any
    value other than 0 and 1.
    """
    received = prbs.check_bits(received, "received")
    sent = prbs.check_bits(sent, "sent")
    if len(received) < minimum_bits:
        raise MeasureError(f"{len(received)} bits received, at least {minimum_bits} are needed")
    if len(sent) < len(received):
        raise MeasureError(f"{len(sent)} bits sent is fewer than the {len(received)} received")

    best = None
    for offset in range(len(sent) - len(received) + 1):
        positions = [index for index, bit in enumerate(received) if bit != sent[offset + index]]
        if best is None or len(positions) < len(best[1]):
            best = (offset, positions)
        if not positions:
            break
    offset, positions = best
    return Comparison(len(positions), len(received), offset, tuple(positions))


def align_prbs7(received, seed=0x7F, minimum_bits=MINIMUM_BITS):
    """align() against the endless PRBS7 of `seed`; the offset is the phase in its cycle."""
    count = len(prbs.check_bits(received, "received"))
    return align(received, prbs.prbs7(count + prbs.PERIOD - 1, seed), minimum_bits)
