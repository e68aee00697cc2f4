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


def pair_mv(threshold_a_v, threshold_b_v):
    """Thresholds of latches A and B from volts to mV, each checked as a number."""
    return (_number(threshold_a_v, "the threshold of latch A") * 1e3,
            _number(threshold_b_v, "the threshold of latch B") * 1e3)


def _pair(pair, name):
    try:
        a, b = pair
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be the thresholds of latches A and B") from None
    return _number(a, f"{name} of latch A"), _number(b, f"{name} of latch B")


def _applied(pair, name):
    """Half the difference of A and B: the h1 that the DAC applies, free of the offset that
    equal trims give both latches."""
    a, b = _pair(pair, name)
    return (a - b) / 2


def h1_step(low, high, codes=H1_CODES):
    """Step of the h1 DAC and its own threshold at code 0, both in mV at the latch input.

    low and high are the thresholds (mV) of latches A and B at codes 0 and `codes` with the
    sign at 0 and equal trims. The DAC's threshold goes into A and its opposite into B, so
    half their difference is the h1 applied. A step that is not positive fails, because
    with sign 0 the DAC raises A.
    """
    if isinstance(codes, bool) or not isinstance(codes, int) or codes < 1:
        raise MeasureError("codes must be a positive integer")
    zero = _applied(low, "the threshold at code 0")
    step = (_applied(high, f"the threshold at code {codes}") - zero) / codes
    if not step > 0:
        raise MeasureError(f"h1 codes 0 and {codes} give {zero:.4g} and {zero + step * codes:.4g} mV")
    return step, zero


def h1_table(runs, codes=H1_CODES):
    """Step, threshold at code 0 and full scale of the h1 DAC for each sign (mV).

    runs maps (sign, code) to the thresholds (mV) of latches A and B, for signs 0 and 1 and
    codes 0 and `codes`, all at equal trims. Sign 1 must move A down as sign 0 moves it up.
    """
    missing = [key for key in ((0, 0), (0, codes), (1, 0), (1, codes)) if key not in runs]
    if missing:
        raise MeasureError(f"no thresholds for sign and code {', '.join(map(str, missing))}")
    table = {}
    for sign in (0, 1):
        zero = _applied(runs[(sign, 0)], f"the threshold at sign {sign}, code 0")
        full = _applied(runs[(sign, codes)], f"the threshold at sign {sign}, code {codes}")
        step = (full - zero) / codes
        if not (step > 0 if sign == 0 else step < 0):
            raise MeasureError(f"sign {sign} moves latch A from {zero:.4g} to {full:.4g} mV")
        table |= {f"h1_zero_s{sign}_mv": zero, f"h1_full_s{sign}_mv": full, f"h1_step_s{sign}_mv": abs(step)}
    return table


def h1_volts(code, sign, step_mv):
    """h1 at the latch input (V) after trim: sign times code times step. The trims were found
    with the DAC at code 0, so its own threshold there is already cancelled."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= H1_CODES:
        raise MeasureError(f"h1 code {code!r} is not one of 0 to {H1_CODES}")
    if isinstance(sign, bool) or sign not in (0, 1):
        raise MeasureError(f"h1 sign {sign!r} is not 0 or 1")
    step_mv = _number(step_mv, "the h1 step")
    if step_mv <= 0:
        raise MeasureError("the h1 step must be positive")
    return (-1) ** int(sign) * int(code) * step_mv * 1e-3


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

