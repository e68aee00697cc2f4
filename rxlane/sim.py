"""Run a plain bench deck at one corner outside signoff: python3 -m rxlane.sim DECK --corner tt --dir build/work/NAME"""
import argparse
import sys
from pathlib import Path

from rxlane import spice


def compose(deck_text, corner, mismatch=False):
    """Title line, corner header, every leaf cell's netlist, then the deck's body."""
    title, _, body = deck_text.partition("\n")
    return f"{title}\n{spice.header(corner, mismatch)}{spice.cell_includes()}{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder of this worker")
    parser.add_argument("--seed", type=int, help="mismatch sample (statistical models)")
    args = parser.parse_args(argv)
    text = Path(args.deck).read_text()
    if args.seed is not None:
        text = text.replace("\n", f"\n.option seed={args.seed}\n", 1)
    try:
        log = spice.run(compose(text, args.corner, args.seed is not None), args.dir, Path(args.deck).stem)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, numbers in spice.values(log).items():
        print(f"{name} = {' '.join(f'{number:.6g}' for number in numbers)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
