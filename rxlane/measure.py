"""Figures of the block runs, from the waveforms and values that ngspice gives."""
import math

import numpy as np

from rxlane.waveform import MeasureError, checked

UI = 100e-12
H1_CODES = 63
CARRY_STEPS = (31, 63, 95)


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def pulse_cursors(time, wave, bit_time, ui=UI, posts=4):
    """Cursors of a single-bit response for +-A signalling, in mV.

    wave is the differential response to one 1 sent at bit_time (the 50 % point of its
    leading edge) between long runs of zeros. The all-zero level is read 5 UI before the
    bit and the main cursor at the response's peak within 30 UI after it. A single one
    swings 2 A against the zeros around it, so each cursor is half of the response less
    the all-zero level. Returns main_mv, pre_mv, h1_mv, post_mv (an array from h2 on,
    `posts` of them) and main_delay_ps, the peak's delay after bit_time.
    """
    time, wave = checked(time, wave)
    bit_time, ui = _number(bit_time, "bit_time"), _number(ui, "ui")
    if wave.ndim != 1 or ui <= 0:
        raise MeasureError("the pulse must be one waveform and the bit time positive")
    if not time[0] <= bit_time - 5 * ui or bit_time + 30 * ui > time[-1]:
        raise MeasureError("the response must run from 5 UI before the bit to 30 UI after it")

    base = np.interp(bit_time - 5 * ui, time, wave)
    window = (time > bit_time) & (time < bit_time + 30 * ui)
    if window.sum() < 2:
        raise MeasureError("too few points after the bit")
    rise = wave[window] - base
    if not rise.max() > -rise.min():
        raise MeasureError("the response of a one dips further than it rises; check its polarity")
    peak = time[window][np.argmax(rise)]
    if peak + (posts + 1) * ui > time[-1]:
        raise MeasureError("the response ends before its last post-cursor")
    cursors = (np.interp(peak + ui * np.arange(-1, posts + 2), time, wave) - base) / 2
    return {"main_mv": cursors[1] * 1e3, "pre_mv": cursors[0] * 1e3, "h1_mv": cursors[2] * 1e3,
            "post_mv": cursors[3:] * 1e3, "main_delay_ps": (peak - bit_time) * 1e12}


def h1_step(threshold_low_v, threshold_high_v, codes=H1_CODES):
    """Step of the h1 DAC and its threshold at code 0, both in mV at the latch input.

    threshold_low_v and threshold_high_v are the latch's differential input thresholds (V)
    at codes 0 and `codes`. A threshold that falls as the code rises fails, because the
    unrolled DFE takes h1 as a positive offset.
    """
    low = _number(threshold_low_v, "the threshold at code 0")
    high = _number(threshold_high_v, f"the threshold at code {codes}")
    if isinstance(codes, bool) or not isinstance(codes, int) or codes < 1:
        raise MeasureError("codes must be a positive integer")
    step = (high - low) / codes
    if not step > 0:
        raise MeasureError(f"h1 codes 0 and {codes} give thresholds {low:.4g} and {high:.4g} V")
    return step * 1e3, low * 1e3


def h1_volts(code, step_mv, zero_mv=0.0):
    """Differential h1 feedback (V) at the latch input for a DAC code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= H1_CODES:
        raise MeasureError(f"h1 code {code!r} is not one of 0 to {H1_CODES}")
    step_mv, zero_mv = _number(step_mv, "the h1 step"), _number(zero_mv, "the h1 zero")
    if step_mv <= 0:
        raise MeasureError("the h1 step must be positive")
    return (int(code) * step_mv + zero_mv) * 1e-3


def band_figures(measured, carry_steps=CARRY_STEPS, lowest=0, highest=127):
    """Span of the ring's bands and its steps at the carries of the binary bank.

    measured maps a band code to the ring's frequency there (Hz). A step is the change from
    band k to k + 1 in percent, positive when the frequency rises with the code as the band
    search expects, so a bank that steps back shows as a negative smallest step.
    """
    needed = {lowest, highest, *carry_steps, *(band + 1 for band in carry_steps)}
    missing = sorted(band for band in needed if band not in measured)
    if missing:
        raise MeasureError(f"no frequency for band {', '.join(map(str, missing))}")
    frequency = {band: _number(measured[band], f"the frequency of band {band}") for band in needed}
    if min(frequency.values()) <= 0:
        raise MeasureError("a band has no positive frequency")
    if not carry_steps:
        raise MeasureError("no carry step named")
    steps = [100 * (frequency[band + 1] / frequency[band] - 1) for band in carry_steps]
    return {"band_span": frequency[highest] / frequency[lowest], "band_carry_step_max_pct": max(steps),
            "band_carry_step_min_pct": min(steps), "band_low_ghz": frequency[lowest] / 1e9,
            "band_high_ghz": frequency[highest] / 1e9}

