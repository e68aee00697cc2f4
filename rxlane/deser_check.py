"""Compare the 32-bit bus of the deser testbench with the PRBS7 that was sent.

usage: python3 -m rxlane.deser_check RUN_DIR --start 12e-9 --cpu-seconds 700
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from rxlane import bus, compare

UI = 100e-12
WIDTH = 32

# bus n carries the nth received bit of its word
ORDER = list(range(WIDTH))


class CheckError(RuntimeError):
    pass


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform file {path}")
    try:
        data = np.genfromtxt(path, names=True, invalid_raise=True)
    except ValueError as error:
        raise CheckError(f"{path} is not a wrdata table: {error}") from error
    names = data.dtype.names or ()
    needed = ["time", "vclk4"] + [f"vbus{n}" for n in range(WIDTH)]
    missing = [name for name in needed if name not in names]
    if missing or data.size < 2:
        raise CheckError(f"{path} lacks {', '.join(missing) or 'samples'}")
    if not np.all(np.isfinite(data["time"])) or np.any(np.diff(data["time"]) <= 0):
        raise CheckError(f"{path} has a garbled time column")
    return data


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.where(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(data, start, vdd):
    """bus bits at every falling clk4 edge after start, with the rising edge that loaded them"""
    time = data["time"]
    half = vdd / 2
    falls = crossings(time, data["vclk4"], half, rising=False)
    rises = crossings(time, data["vclk4"], half, rising=True)
    words = []
    for fall in falls[falls > start]:
        loaded = rises[rises < fall]
        if not loaded.size:
            continue
        bits = [int(np.interp(fall, time, data[f"vbus{n}"]) > half) for n in range(WIDTH)]
        words.append((loaded[-1], fall, bits))
    return words


def check(data, start, vdd, first_edge):
    words = sample_words(data, start, vdd)
    if not words:
        raise CheckError(f"no clk4 cycle after {start:g} s to compare")
    gaps = np.diff([load for load, _, _ in words])
    if gaps.size and np.max(np.abs(gaps - np.median(gaps))) > 2 * UI:
        raise CheckError("clk4 period is irregular in the compared window")
    stream = bus.words_to_bits([bits for _, _, bits in words], ORDER)
    try:
        comparison = compare.align_prbs7(stream)
    except ValueError as error:
        raise CheckError(str(error)) from error
    offset, errors = comparison.offset, comparison.errors

    # bit n of the source crosses at first_edge + n UI; take the latest such bit before the load edge
    load = words[0][0]
    index = offset + 127 * int((load - first_edge - offset * UI) // (127 * UI))
    latency_first = (load - (first_edge + index * UI)) / UI
    return {
        "deser_words": len(words),
        "deser_bits_compared": len(stream),
        "deser_bit_errors": errors,
        "deser_latency_bus0_ui": latency_first,
        "deser_latency_bus31_ui": latency_first - (WIDTH - 1),
        "deser_clk4_period_ns": float(np.median(gaps)) * 1e9 if gaps.size else float("nan"),
    }


def bus_margins(data, start, vdd):
    """least time from the last change of any bus line to a falling clk4 edge after start, and
    from that edge to the next change"""
    time = data["time"]
    half = vdd / 2
    falls = crossings(time, data["vclk4"], half, rising=False)
    falls = falls[falls > start]
    changes = np.sort(np.concatenate([crossings(time, data[f"vbus{n}"], half, rising=edge)
                                      for n in range(WIDTH) for edge in (True, False)]))
    setup, hold = _around(falls, changes)
    if not setup:
        raise CheckError(f"no falling clk4 edge between two bus changes after {start:g} s")
    return {"bus_setup_ps": 1e12 * min(setup), "bus_hold_ps": 1e12 * min(hold)}


def _around(events, changes):
    """For each event with a change on both sides, the time since the last change and the
    time to the next one."""
    since, until = [], []
    for event in events:
        earlier = changes[changes <= event]
        later = changes[changes > event]
        if earlier.size and later.size:
            since.append(event - earlier[-1])
            until.append(later[0] - event)
    return since, until


def capture_margins(data, start, vdd):
    """least time from the closing of a capture window back to the last change of a latch input
    that it samples, and on to that input's next change, over every closing after start"""
    time = data["time"]
    half = vdd / 2
    after, before = [], []
    for window in range(4):
        # windows 0 and 1 sample d_p, windows 2 and 3 sample d_n
        side = "p" if window < 2 else "n"
        key = f"vxd32window{window}"
        inputs = [f"vxd32xdm4_{stream}d_{side}" for stream in range(8)]
        missing = [name for name in [key] + inputs if name not in (data.dtype.names or ())]
        if missing:
            raise CheckError(f"no capture waveform {', '.join(missing)}")
        closes = crossings(time, data[key], half, rising=False)
        closes = closes[closes > start]
        for name in inputs:
            changes = np.sort(np.concatenate([crossings(time, data[name], half, rising=True),
                                              crossings(time, data[name], half, rising=False)]))
            since, until = _around(closes, changes)
            after += since
            before += until
    if not after:
        raise CheckError(f"no capture window closes between two data changes after {start:g} s")
    return {"capture_after_change_ps": 1e12 * min(after), "capture_before_change_ps": 1e12 * min(before)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run_dir")
    parser.add_argument("--start", type=float, required=True, help="compare clk4 cycles that end after this time (s)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--first-edge", type=float, default=30e-12, help="crossing time of the first source bit (s)")
    parser.add_argument("--cpu-seconds", type=float, required=True, help="cpu time of the ngspice run (s)")
    args = parser.parse_args(argv)
    folder = Path(args.run_dir)
    try:
        data = read_waves(folder / "deser_bus.txt")
        result = check(data, args.start, args.vdd, args.first_edge)
        result.update(bus_margins(data, args.start, args.vdd))
        result.update(capture_margins(data, args.start, args.vdd))
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not args.cpu_seconds > 0:
        print("error: --cpu-seconds must be positive", file=sys.stderr)
        return 1
    result["cpu_s_per_bit"] = args.cpu_seconds / (data["time"][-1] / UI)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0 if result["deser_bit_errors"] == 0 else 2


if __name__ == "__main__":
    sys.exit(main())
