"""Print the cursor tables of a parameter file from the cursors at the pulse peak.

The pulse between two peak samples follows a raised cosine, so cursor k at phase
point j (of n across one UI from the bit's start at the latch inputs) is the pulse
at k + j/n - 1/2 UI from its peak.
"""

import argparse
import math

FIRST = -2
LAST = 9


def pulse(peaks, position):
    below = math.floor(position)
    fraction = position - below
    weight = (1 - math.cos(math.pi * fraction)) / 2
    return peaks.get(below, 0.0) * (1 - weight) + peaks.get(below + 1, 0.0) * weight


def table(peaks, phases):
    lines = []
    for k in range(FIRST, LAST + 1):
        name = f"cursor_m{-k}" if k < 0 else f"cursor_{k}"
        for j in range(phases):
            lines.append(f"{name} {j} {pulse(peaks, k + j / phases - 0.5):.6f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--phases", type=int, default=8)
    parser.add_argument("peaks", nargs="+", help="k=volts, for example 0=0.1585 1=0.00895 m1=0.012")
    arguments = parser.parse_args()
    peaks = {}
    for item in arguments.peaks:
        key, value = item.split("=")
        peaks[-int(key[1:]) if key.startswith("m") else int(key)] = float(value)
    print("\n".join(table(peaks, arguments.phases)))


if __name__ == "__main__":
    main()
