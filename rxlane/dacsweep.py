"""Static sweep of the h1 DAC: python3 -m rxlane.dacsweep --corner tt [--corner slow ...]

Both latches are held in track on the DACs with equal trims, and each dc sweep reads their
input thresholds at one h1 code and sign. Half the difference of A and B is the h1 applied.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rxlane import blocks, spice
from rxlane.context import Context
from rxlane.waveform import MeasureError


def sweep(corner, folder):
    return blocks.h1_sweep(Context(corner, folder / corner))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner to run, once for each (tt by default)")
    parser.add_argument("--dir", help="run folder, build/work/h1_dac by default")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt"]
    folder = Path(args.dir).resolve() if args.dir else spice.ROOT / "build" / "work" / "h1_dac"
    failed = 0
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {corner: pool.submit(sweep, corner, folder) for corner in corners}
        for corner, future in futures.items():
            try:
                table = future.result()
            except (spice.SimulationError, MeasureError, ValueError) as error:
                print(f"{corner}: h1 sweep failed: {error}", file=sys.stderr)
                failed += 1
                continue
            for name, value in table.items():
                print(f"{corner} {name} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
