"""Command of bench lane: block runs at the corner, then, with --whole, the loop-open and
ring-and-detector runs and the whole transistor lane.

These cost more CPU time than CI allows (doc/design_notes.rst), so signoff runs this bench
without --whole and the rows that need the whole lane stay in signoff/pending. make lane-tt
runs it with --whole at the typical corner.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import lanerun  # noqa: E402

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", help="also run the loop-open and ring-and-detector runs and the whole lane")
    args = parser.parse_args()
    for name, value in lanerun.main(whole=args.whole).items():
        print(f"{name} = {value:.6g}")
